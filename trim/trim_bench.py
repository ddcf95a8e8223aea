"""Trim benches, one a mode.

search: the untrimmed range H trip at 27 C and 3.3 V, the code it asks for and the trimmed trips
at the corner's own temperature and supply, in one ngspice run so that a mismatch sample keeps
its draw throughout.
transfer: the 32-code transfer of the reference string alone.

The transfer is a bench of its own, so that its rows and the planted slip aimed at them do not
rerun the search, which takes more than nine tenths of the time (107 s against 8 s at tt in the
clean-clone run of 52a3bee)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError, read_printed  # noqa: E402
from trim_measure import STEP, TAPS, TrimError, code_word, error_pct, pick_code, worst_step  # noqa: E402

# ngspice's failures. where the search deck's guesses and gmin stepping fail, a run starts from
# the power-up that the deck sets after each reset (optran with a supply ramp), which ngspice
# notes as 'Transient op started' and then 'Ramptime enabled'. a transient operating point
# without the ramp would be ngspice's own fallback from a failed state, and fails the run.
SPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                          r"transient op failed|unable to open|undefined parameter|too (few|many) parameters|"
                          r"warning from checkvalid|ic on non-existent node")
TRANSIENT_OP = "Transient op started"
SET_POWER_UP = "Ramptime enabled"


def fallback_without_ramp(log):
    """True when a transient operating point in the log is not followed by the deck's ramp."""
    lines = log.splitlines()
    return any(TRANSIENT_OP in line and (index + 1 >= len(lines) or SET_POWER_UP not in lines[index + 1])
               for index, line in enumerate(lines))

NOMINAL_H = 1.080
NOMINAL_L = 0.810
# vref at the end of two start-up runs at 27 C and 3.3 V, one before and one after the runs at
# the corner's temperature. anything above solver noise means that the draw changed.
DRAW_LIMIT_UV = 10.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim bench: ${name} is not set; the bench runs under signoff")
    return value


def simulate(work, template, name, header, netlist, fills):
    """Fill one deck, run it in ngspice with the corner's header and netlist, return its output."""
    body = (ROOT / "trim" / template).read_text()
    for key, value in fills.items():
        body = body.replace(f"@{key}@", value)
    if unfilled := re.search(r"@\w+@", body):
        raise TrimError(f"{template} has an unfilled field {unfilled[0]}")
    title, rest = body.split("\n", 1)
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([title, header, f".include {netlist}", f".include {ROOT}/analog/sentry_bandgap.sp",
                               rest]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=1500)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice stopped with code {done.returncode} in {name}; see {work / name}.log")
    if found := SPICE_ERRORS.search(log):
        raise TrimError(f"ngspice in {name}: '{found[0].strip()}'; see {work / name}.log")
    if fallback_without_ramp(done.stderr):
        raise TrimError(f"ngspice in {name} reached an operating point by its own transient fallback, not by "
                        f"the deck's power-up; see {work / name}.log")
    return done.stdout


def search(work, header, netlist, fills):
    try:
        log = simulate(work, "trim_deck.sp", "trim", header, netlist, fills)
        printed = read_printed(log, ["untrimmed_h_v", "code", "trimmed_h_v", "trimmed_l_v",
                                     "vref_start_v", "vref_end_v", "pin_current_na"])
        code = pick_code(printed["untrimmed_h_v"], NOMINAL_H)
        if printed["code"] != code:
            raise TrimError(f"the deck loaded code {printed['code']:g}, not {code}")
        figures = {
            "code": code,
            "error_h_pct": error_pct(printed["trimmed_h_v"], NOMINAL_H),
            "error_l_pct": error_pct(printed["trimmed_l_v"], NOMINAL_L),
            "untrimmed_h_v": printed["untrimmed_h_v"],
            "trimmed_h_v": printed["trimmed_h_v"],
            "trimmed_l_v": printed["trimmed_l_v"],
            "draw_shift_uv": 1e6 * abs(printed["vref_end_v"] - printed["vref_start_v"]),
            "pin_current_na": printed["pin_current_na"],
        }
    except (MeasureError, TrimError, subprocess.TimeoutExpired) as error:
        sys.exit(f"trim bench: {error}")
    if figures["draw_shift_uv"] > DRAW_LIMIT_UV:
        sys.exit(f"trim bench: vref at the same point of the first and last run differs by "
                 f"{figures['draw_shift_uv']:.1f} uV, so the sample did not keep its draw")
    word = "".join(str(bit) for bit in code_word(code))
    print(f"code word {word}")
    return figures


def transfer(work, header, netlist, fills):
    try:
        log = simulate(work, "transfer_deck.sp", "transfer", header, netlist, fills)
        ratios = read_printed(log, [f"ratio_{index}" for index in range(TAPS)])
        taps = [ratios[f"ratio_{index}"] for index in range(TAPS)]
        figures = {
            "dnl_lsb": worst_step(taps),
            "tap_low_pct": 100 * (taps[0] / taps[16] - 1),
            "tap_high_pct": 100 * (taps[-1] / taps[16] - 1),
        }
    except (MeasureError, TrimError, subprocess.TimeoutExpired) as error:
        sys.exit(f"trim transfer bench: {error}")
    (work / "taps.txt").write_text("".join(f"{index - 16:+3d} {level:.7f}\n" for index, level in enumerate(taps)))
    return figures


def main():
    modes = {"search": search, "transfer": transfer}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit(f"usage: trim_bench.py {'|'.join(modes)}")
    vdd = float(environment("SIGNOFF_VDD"))
    celsius = float(environment("SIGNOFF_TEMP"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    work = Path(environment("SIGNOFF_DIR"))

    fills = {"SUPPLY": f"{vdd:g}", "ROOT": str(ROOT), "CELSIUS": f"{celsius:g}", "STEP": f"{STEP:g}"}
    figures = modes[sys.argv[1]](work, header, netlist, fills)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
