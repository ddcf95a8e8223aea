import json
import os
import re
import signal
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

from timer_netlists import (MAPPED, BenchError, cell_netlist, check_netlists, read_text,  # noqa: E402
                            subcircuits, verilog_instances)

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sentry_timer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sentry_timer" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sentry_timer" / "base"
FLOW_SECONDS = 480


def run_flow(log_path):
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"the flow ran over {FLOW_SECONDS} s, see {log_path}")
    if code != 0:
        raise BenchError(f"the flow failed with exit code {code}, see {log_path}")


# netlists

def def_cells(path):
    text = read_text(path)
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BenchError(f"no COMPONENTS section in {path}")
    cells = {}
    for name, kind in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M):
        cells[name.replace("\\", "")] = kind
    if len(cells) != int(section.group(1)):
        raise BenchError(f"{path} declares {section.group(1)} components, {len(cells)} were read")
    return cells


# added cells

def added_class(name, kind):
    if re.match(r"sg13g2_(fill|decap)_", kind):
        return "filler"
    if kind == "sg13g2_antennanp":
        return "antenna diode"
    if kind in ("sg13g2_tiehi", "sg13g2_tielo"):
        return "tie"
    if re.match(r"sg13g2_(buf_|dlygate)", kind):
        return "clock tree" if name.startswith(("clkbuf", "clkload")) else "repair"
    return None


def compare_cells(mapped, routed):
    errors = []
    notes = []
    kept = [name for name in mapped if routed.get(name) == mapped[name]]
    for name in mapped:
        if name in routed and routed[name] != mapped[name]:
            errors.append(f"{name} is {routed[name]} in the routed netlist, {mapped[name]} in the mapped one")
    missing = Counter(mapped[name] for name in mapped if name not in routed)
    extra = sorted((name, kind) for name, kind in routed.items() if name not in mapped)

    # renamed cells pair up by type
    renamed = Counter()
    added = {}
    for name, kind in extra:
        if missing[kind] > renamed[kind]:
            renamed[kind] += 1
            continue
        group = added_class(name, kind)
        if group is None:
            errors.append(f"unexpected cell {name} ({kind})")
        else:
            added.setdefault(group, Counter())[kind] += 1
    for kind in sorted(missing):
        lost = missing[kind] - renamed[kind]
        if lost > 0:
            errors.append(f"{lost} {kind} of the mapped netlist missing")

    logic = Counter(mapped.values())
    logic_kinds = {routed[name] for name in mapped if name in routed} | set(renamed)
    notes.append(f"logic cells: {sum(logic.values())} in {len(logic)} types, "
                 f"{len(kept)} under their own names, {sum(renamed.values())} renamed"
                 + "".join(f" ({count} {kind})" for kind, count in sorted(renamed.items())))
    for group in ("clock tree", "repair", "tie", "antenna diode", "filler"):
        if group in added:
            listed = ", ".join(f"{count} {kind}" for kind, count in sorted(added[group].items()))
            notes.append(f"added cells ({group}): {listed}")
    return errors, notes, logic_kinds


# reports

def drc_count(path):
    text = read_text(path)
    return len(re.findall(r"^\s*violation type:", text, re.M))


def metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (json.JSONDecodeError, KeyError):
        raise BenchError(f"no {key} in {path}")
    if not isinstance(value, (int, float)):
        raise BenchError(f"{key} in {path} is not a number")
    return value


def labelled(path, label):
    found = re.findall(rf"^{label} (-?\d+(?:\.\d+)?)\s*$", read_text(path), re.M)
    if len(found) != 1:
        raise BenchError(f"no single '{label}' value in {path}")
    return float(found[0])


def main():
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    out_dir.mkdir(parents=True, exist_ok=True)
    errors = []
    figures = {}
    try:
        run_flow(out_dir / "flow_run.log")

        drc = drc_count(REPORTS / "5_route_drc.rpt")
        drc_metric = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna_metric = metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets")
        route_check = WORK / "route_check.rpt"
        unrouted = labelled(route_check, "unrouted_nets")
        opened = labelled(route_check, "open_nets")
        antenna = labelled(route_check, "antenna_nets")
        figures["violations"] = int(max(drc, drc_metric) + max(antenna, antenna_metric) + unrouted + opened)
        print(f"flow: drc {drc} (metrics {drc_metric}), antenna nets {antenna:.0f} "
              f"(metrics {antenna_metric}), unrouted nets {unrouted:.0f}, open nets {opened:.0f}")

        for corner in ("slow", "fast"):
            report = WORK / f"timing_{corner}.rpt"
            figures[f"setup_slack_{corner}_ns"] = labelled(report, "setup_slack_ns")
            figures[f"hold_slack_{corner}_ns"] = labelled(report, "hold_slack_ns")
        own_setup = metric(LOGS / "6_report.json", "finish__timing__setup__ws")
        own_hold = metric(LOGS / "6_report.json", "finish__timing__hold__ws")
        print(f"flow: the flow's own worst slack over both corners, setup {own_setup:.4f} ns, hold {own_hold:.4f} ns")

        mapped = {name: kind for name, (kind, _) in verilog_instances(MAPPED).items()}
        routed = def_cells(RESULTS / "6_final.def")
        cell_errors, notes, logic_kinds = compare_cells(mapped, routed)
        errors += cell_errors
        for note in notes:
            print(f"flow: {note}")

        # the routed logic cells are those of the netlist that the monitor simulates, and each one
        # has its transistor netlist in the cells that the sign-off gives the benches
        netlist = cell_netlist(WORK, "flow")
        defined = subcircuits(netlist)
        netlist_errors, _ = check_netlists(defined)
        errors += netlist_errors
        errors += [f"{kind} has no .subckt in {netlist}" for kind in sorted(logic_kinds) if kind.lower() not in defined]
    except BenchError as error:
        errors.append(str(error))

    if errors:
        for error in errors:
            print(f"flow: error: {error}")
        for name, value in figures.items():
            print(f"flow: read {name} {value}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
