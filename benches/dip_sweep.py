#!/usr/bin/env python3
"""Shortest rail dip that asserts the reset, found over separate runs of benches/dip_sweep.sp."""

import argparse
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "studies/dip_sweep.toml"
RANGES = {"h": 0, "l": 1}
DEFAULT_CASES = ["h:tt", "h:ss_hot", "h:ss_cold", "l:tt"]
PRINTED = re.compile(r"(?m)^(\w+) = (\S+)$")


class Case:
    def __init__(self, text, folder):
        self.range, self.corner = text.split(":")
        if self.range not in RANGES:
            raise SystemExit(f"dip sweep: unknown range '{self.range}' in {text}; the ranges are h and l")
        self.name = f"{self.range}_{self.corner}"
        self.folder = folder / self.name
        self.runs = {}
        self.seconds = 0.0
        self.broken = ""

    def asserting(self):
        return sorted(width for width, run in self.runs.items() if run["asserted"] == 1)

    def released(self):
        return sorted(width for width, run in self.runs.items() if run["asserted"] == 0)


def simulate(case, width_ns, slots):
    out = case.folder / f"w{width_ns:04d}"
    command = ["signoff", "sim", CONFIG, "dip_sweep", "--corner", case.corner, "-j", "1", "--out", str(out),
               "--at", f"dip_width={width_ns * 1e-9:.6g}", "--at", f"range_select={RANGES[case.range]}"]
    with slots:
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
    (case.folder / f"w{width_ns:04d}.log").write_text(done.stdout + done.stderr)
    logs = sorted(out.glob("spec/dip_sweep/*/run.log"))
    values = {}
    if logs:
        values = {name: float(value) for name, value in PRINTED.findall(logs[0].read_text())
                  if re.fullmatch(r"[-+0-9.eE]+", value)}
    if done.returncode or "pass" not in values:
        lines = [line for line in done.stdout.splitlines() if line.startswith("dip_sweep ")]
        raise RuntimeError(f"{case.name} at {width_ns} ns: " + (lines[0] if lines else done.stderr.strip()[-400:]))
    values["seconds"] = seconds
    return values


def record(case, width_ns, values):
    case.runs[width_ns] = values
    case.seconds += values["seconds"]
    print(f"{case.name:10s} {width_ns:5d} ns  asserted {values['asserted']:.0f}  cycles {values['cycles']:5.1f}  "
          f"pass {values['pass']:.0f}  ({values['seconds']:.0f} s)", flush=True)


def sweep(case, coarse, step, slots):
    case.folder.mkdir(parents=True, exist_ok=True)
    try:
        for width in coarse:
            record(case, width, simulate(case, width, slots))

        # bisection on the step grid between the last coarse release and the first coarse assertion
        if not case.asserting() or not case.released():
            return
        high = case.asserting()[0]
        below = [width for width in case.released() if width < high]
        if not below:
            return
        low = below[-1]
        while high - low > step:
            middle = low + (high - low) // (2 * step) * step
            values = simulate(case, middle, slots)
            record(case, middle, values)
            if values["asserted"] == 1:
                high = middle
            else:
                low = middle
    except RuntimeError as error:
        case.broken = str(error)


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (commit or "no commit") + " with uncommitted changes" * bool(dirty)


def report(cases, wall, commit):
    lines = [f"commit {commit}", "",
             "| range | corner | longest released | shortest asserting | asserting runs | whole count held | runs | run time |",
             "|---|---|---|---|---|---|---|---|"]
    failures = []
    for case in cases:
        released, asserting = case.released(), case.asserting()
        held = [width for width in asserting if case.runs[width]["pass"] == 1]
        failures += [f"{case.name} at {width} ns: pass = 0" for width, run in sorted(case.runs.items())
                     if run["pass"] != 1]
        if case.broken:
            failures.append(f"{case.name}: {case.broken}")
        if released and asserting and released[-1] > asserting[0]:
            failures.append(f"{case.name}: released at {released[-1]} ns but asserted at {asserting[0]} ns")
        cycles = [case.runs[width]["cycles"] for width in asserting]
        span = f" ({min(cycles):.1f} to {max(cycles):.1f} clocks)" if cycles else ""
        lines.append(f"| {case.range.upper()} | {case.corner} | "
                     f"{f'{released[-1]} ns' if released else 'none'} | {f'{asserting[0]} ns' if asserting else 'none'} | "
                     f"{len(asserting)} | {len(held)} of {len(asserting)}{span} | {len(case.runs)} | {case.seconds:.0f} s |")
    lines.append("")
    lines.append(f"wall time {wall:.0f} s")
    lines += failures or ["every run passed its checks"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", default=DEFAULT_CASES, help="RANGE:CORNER, for example h:tt or l:tt")
    parser.add_argument("--from-ns", type=int, default=100)
    parser.add_argument("--to-ns", type=int, default=1000)
    parser.add_argument("--coarse-ns", type=int, default=100)
    parser.add_argument("--step-ns", type=int, default=10)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/dip_sweep")
    args = parser.parse_args()

    folder = ROOT / args.out
    cases = [Case(text, folder) for text in args.cases]
    coarse = list(range(args.from_ns, args.to_ns + 1, args.coarse_ns))
    slots = threading.Semaphore(args.jobs)

    # one thread a case, and the slots hold the ngspice processes to --jobs
    commit = revision()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        for future in [pool.submit(sweep, case, coarse, args.step_ns, slots) for case in cases]:
            future.result()
    text = report(cases, time.monotonic() - start, commit)

    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "runs.csv", "w") as table:
        table.write("range,corner,width_ns,rail_start_v,rail_min_v,asserted,delay_ns,cycles,brown_max_v,pass,seconds\n")
        for case in cases:
            for width, run in sorted(case.runs.items()):
                table.write(f"{case.range},{case.corner},{width},{run['rail_start_v']:.3f},{run['rail_min_v']:.3f},"
                            f"{run['asserted']:.0f},{run['delay_ns']:.1f},"
                            f"{run['cycles']:.2f},{run['brown_max_v']:.3f},{run['pass']:.0f},{run['seconds']:.0f}\n")
    (folder / "summary.md").write_text(text + "\n")
    print(text)
    return 0 if text.endswith("every run passed its checks") else 1


if __name__ == "__main__":
    sys.exit(main())
