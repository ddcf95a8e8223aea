import json
import os
import re
import signal
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sentry_timer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sentry_timer" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sentry_timer" / "base"
MAPPED = ROOT / "rtl" / "sentry_timer_mapped.v"
SPICE = ROOT / "rtl" / "sentry_timer.spice"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FLOW_SECONDS = 480


class BenchError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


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

def verilog_cells(path):
    cells = {}
    for kind, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", read_text(path), re.M):
        cells[name.lstrip("\\")] = kind
    if not cells:
        raise BenchError(f"no sg13g2 cells found in {path}")
    return cells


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


def spice_instances(path):
    kinds = []
    nodes = []
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0].lower() != "x":
            raise BenchError(f"{path}: unexpected line '{line}'")
        kinds.append(words[-1])
        nodes.append(len(words) - 2)
    return kinds, nodes


def subcircuits(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            ports = [word for word in words[2:] if "=" not in word]
            found[words[1].lower()] = len(ports)
        elif keyword in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            found.update(subcircuits(target if target.is_absolute() else path.parent / target, seen))
    return found


def kit_subset(kinds, out_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("neither SIGNOFF_NETLIST nor PDK_ROOT is set")
    wanted = {kind.lower() for kind in kinds}
    lines = []
    keep = False
    for line in read_text(Path(pdk) / KIT_SPICE).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = len(words) > 1 and words[1].lower() in wanted
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    Path(out_path).write_text("\n".join(lines) + "\n")
    return out_path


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


def check_simulated(mapped, logic_kinds, netlist_path):
    errors = []
    spice_kinds, spice_nodes = spice_instances(SPICE)
    if Counter(spice_kinds) != Counter(mapped.values()):
        errors.append(f"{SPICE.name} and {MAPPED.name} differ in cell types or counts: "
                      f"{sorted((Counter(spice_kinds) - Counter(mapped.values())).items())} against "
                      f"{sorted((Counter(mapped.values()) - Counter(spice_kinds)).items())}")
    defined = subcircuits(netlist_path)
    for kind in sorted(set(spice_kinds) | logic_kinds):
        if kind.lower() not in defined:
            errors.append(f"{kind} has no .subckt in {netlist_path}")
    for kind, count in zip(spice_kinds, spice_nodes):
        ports = defined.get(kind.lower())
        if ports is not None and ports != count:
            errors.append(f"{SPICE.name} gives {kind} {count} nodes, its .subckt has {ports}")
            break
    return errors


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

        mapped = verilog_cells(MAPPED)
        routed = def_cells(RESULTS / "6_final.def")
        cell_errors, notes, logic_kinds = compare_cells(mapped, routed)
        errors += cell_errors
        for note in notes:
            print(f"flow: {note}")

        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            netlist = kit_subset(set(mapped.values()), WORK / "cells.spice")
            print(f"flow: SIGNOFF_NETLIST not set, using {netlist} from the kit")
        errors += check_simulated(mapped, logic_kinds, netlist)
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
