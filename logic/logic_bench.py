import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

from timer_netlists import MAPPED, SPICE, BenchError, cell_netlist, check_netlists, kit_root, subcircuits  # noqa: E402

RUN_SECONDS = 120

# the kit's cell models use edge-sensitive ifnone paths, which Icarus skips with this note
KIT_NOTE = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
RUN_LINE = re.compile(r"^(FAIL .+|case .+|(reset_)?checks = \d+|(reset_)?failures = \d+)$")


# simulations

def run_step(command, log_path, what):
    try:
        done = subprocess.run(command, cwd=log_path.parent, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran over {RUN_SECONDS} s")
    except OSError as error:
        raise BenchError(f"{what} did not start: {error.strerror}")
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} stopped with exit code {done.returncode}, see {log_path}")
    return done


def simulate(name, sources, work, prefix):
    image = work / f"{name}.vvp"
    compiled = run_step(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                        work / f"{name}_compile.log", f"iverilog on {name}")
    notes = 0
    for line in (compiled.stdout + compiled.stderr).splitlines():
        if KIT_NOTE.match(line.strip()):
            notes += 1
        elif line.strip():
            raise BenchError(f"iverilog on {name}: '{line.strip()}', see {work / f'{name}_compile.log'}")

    ran = run_step(["vvp", "-n", str(image)], work / f"{name}.log", f"vvp on {name}")
    if ran.stderr.strip():
        raise BenchError(f"vvp on {name} wrote to stderr, see {work / f'{name}.log'}")
    lines = ran.stdout.splitlines()
    for line in lines:
        if not RUN_LINE.match(line):
            raise BenchError(f"{name}: unexpected output '{line}', see {work / f'{name}.log'}")

    summary = {}
    for key in ("checks", "failures"):
        found = [int(line.split("=")[1]) for line in lines if line.startswith(f"{prefix}{key} = ")]
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} '{prefix}{key}' lines, expected one")
        summary[key] = found[0]
    reported = [line for line in lines if line.startswith("FAIL ")]
    if summary["checks"] == 0 or summary["failures"] > summary["checks"]:
        raise BenchError(f"{name}: {summary['failures']} failures out of {summary['checks']} checks")
    if (summary["failures"] == 0) != (not reported):
        raise BenchError(f"{name}: {summary['failures']} failures with {len(reported)} FAIL lines")

    print(f"logic: {name}: {summary['checks']} checks, {summary['failures']} failed")
    for line in reported[:20]:
        print(f"logic: {name}: {line}")
    for line in lines:
        if line.startswith("case "):
            print(f"logic: {name}: {line[5:]}")
    return summary["failures"], notes


def main():
    given = os.environ.get("SIGNOFF_DIR")
    work = Path(given) if given else Path(tempfile.mkdtemp(prefix="logic_bench."))
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        netlist = cell_netlist(work, "logic")
        defined = subcircuits(netlist)
        errors, mapped = check_netlists(defined)
        if errors:
            raise BenchError("; ".join(errors))
        kinds = {kind.lower() for kind, _ in mapped.values()}
        print(f"logic: {MAPPED.name} and {SPICE.name} hold the same {len(mapped)} instances in "
              f"{len(kinds)} cell types, pins as in {netlist}")
        unused = sorted(set(defined) - kinds)
        if unused:
            print(f"logic: the cell netlist also defines {', '.join(unused)}, which the timer does not use")

        figures["failures"], _ = simulate(
            "logic_tb", [ROOT / "rtl" / "sentry_timer.sv", ROOT / "model" / "sentry_model.sv",
                         ROOT / "logic" / "logic_tb.sv"], work, "")

        models = kit_root() / "verilog"
        sources = [ROOT / "rtl" / "cosim_timescale.v", MAPPED, models / "sg13g2_stdcell.v"]
        if (models / "sg13g2_udp.v").exists():
            sources.append(models / "sg13g2_udp.v")
        figures["reset_failures"], notes = simulate("reset_tb", sources + [ROOT / "logic" / "reset_tb.sv"],
                                                    work, "reset_")
        if notes:
            print(f"logic: iverilog skipped {notes} ifnone timing paths of the kit's cell models, all of zero delay")
    except BenchError as error:
        print(f"logic: error: {error}")
        if not given:
            print(f"logic: work files kept in {work}")
        return 1

    if not given:
        shutil.rmtree(work, ignore_errors=True)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
