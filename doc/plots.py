#!/usr/bin/env python3
"""Write the datasheet's plots from a sign-off run folder (default build/signoff/sentry)."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "sf_hot", "ss_hot", "ss_cold", "ff_cold"]


def table(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = lines[0]
    return {name: [float(row[index]) for row in lines[1:]] for index, name in enumerate(header)}


def parameters(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines() if line.strip())}


def model_trip(values, low_range, falling, celsius):
    """The model's trip at the rail, as sentry_model.sv computes it, at the corner's supply."""
    dt = celsius - values["temp0"]
    vref = values["vref0"] * (1 + values["vref_a1"] * dt + values["vref_a2"] * dt * dt)
    offset = (values["vos_fall0"] if falling else values["vos_rise0"]) + values["vos_b1"] * dt + values["vos_b2"] * dt * dt
    tap = values[f"k_{'fall' if falling else 'rise'}_{'l' if low_range else 'h'}"]
    return (vref + offset) / tap


def trips(run):
    rows = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            rows[row["row"], row["where"]] = float(row["value"])
    temperatures = {"tt": 27, "sf_hot": 125, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    sweep = list(range(-40, 126, 5))
    for axis, low_range, row, nominal in ((axes[0], False, "trip_h", 1.080), (axes[1], True, "trip_l", 0.810)):
        for corner, colour in zip(CORNERS, ["k", "tab:purple", "tab:red", "tab:blue", "tab:green"]):
            values = parameters(run / "spec" / "model" / corner / "model_parameters.txt")
            axis.plot(sweep, [model_trip(values, low_range, True, celsius) for celsius in sweep], color=colour,
                      label=f"{corner} model")
            if (row, corner) in rows:
                axis.plot(temperatures[corner], rows[row, corner], "o", color=colour, label=f"{corner} transistors")
        axis.axhspan(nominal * 0.97, nominal * 1.03, color="0.92", zorder=0)
        axis.set_title(f"range {'L' if low_range else 'H'} falling trip")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("rail (V)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "trip_temperature.png", dpi=110)


def power_up(run):
    wave = table(run / "spec" / "startup" / "tt_vdd_2.7" / "startup_wave.txt")
    time = [moment * 1e6 for moment in wave["time"]]
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time, wave["v(vdda)"], label="VDDA")
    axes[0].set_ylabel("V")
    axes[1].plot(time, wave["v(xdut.vref)"], label="vref")
    axes[1].set_ylim(0.55, 0.62)
    axes[1].set_ylabel("V")
    axes[2].plot(time, wave["v(xdut.unready)"], label="unready")
    axes[2].plot(time, wave["v(rst_n)"], label="rst_n")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "power_up.png", dpi=110)


def loop_gain(run):
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner in CORNERS:
        wave = table(run / "spec" / "loop" / corner / "loop_gain.txt")
        axes[0].semilogx(wave["frequency"], wave["mag"], label=corner)
        axes[1].semilogx(wave["frequency"], wave["ph"], label=corner)
    axes[0].axhline(0, color="0.5", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "loop_gain.png", dpi=110)


def supply_rejection(run):
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for corner in CORNERS:
        wave = table(run / "spec" / "psrr" / corner / "psrr.txt")
        axes.semilogx(wave["frequency"], wave["rejection"], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vref rejection of VDDA (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "psrr.png", dpi=110)


def trim_transfer(run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        rows = [line.split() for line in (run / "spec" / "trim_transfer" / corner / "taps.txt").read_text().splitlines()]
        codes = [int(row[0]) for row in rows]
        levels = [float(row[1]) for row in rows]
        untrimmed = levels[codes.index(0)]
        axes[0].plot(codes, [100 * (level / untrimmed - 1) for level in levels], ".-", label=corner)
        steps = [(upper - lower) / (0.0025 * untrimmed) - 1 for lower, upper in zip(levels, levels[1:])]
        axes[1].plot(codes[1:], steps, ".-", label=corner)
    axes[0].set_xlabel("code (steps)")
    axes[0].set_ylabel("vref against code 00000 (%)")
    axes[1].set_xlabel("code (steps)")
    axes[1].set_ylabel("step error (LSB)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "trim_transfer.png", dpi=110)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "sentry"
    if not (run / "spec" / "values.csv").exists():
        sys.exit(f"error: {run} holds no sign-off run")
    trips(run)
    power_up(run)
    loop_gain(run)
    supply_rejection(run)
    trim_transfer(run)

    # the core's layout, through klayout's own python
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout" / "plot_bgr_core.py")], check=True)
    print("wrote doc/trip_temperature.png, doc/power_up.png, doc/loop_gain.png, doc/psrr.png and doc/trim_transfer.png")


if __name__ == "__main__":
    main()
