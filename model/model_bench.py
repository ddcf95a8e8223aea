"""Model bench: block runs at one corner, the model's parameters, the model's trips in Icarus,
and a falling-trip sweep of the transistor path to compare them with, untrimmed and at the two
ends of the trim range."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import (MeasureError, crossing, delay_fit, falling_trip, longest, quadratic, read_printed, read_table,
                     tap_step, value_at, worst_difference)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
TEMPERATURES = (-40.0, 27.0, 125.0)
SPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                          r"transient op|unable to open|undefined parameter|too (few|many) parameters|"
                          r"warning from checkvalid|ic on non-existent node")


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model bench: ${name} is not set; the bench runs under signoff")
    return value


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.work = Path(environment("SIGNOFF_DIR"))
        # the supply at the other end of the range, for the supply coefficients
        self.vdd_other = 2.7 if self.vdd > 3.15 else 3.6


def simulate(corner, name, deck, celsius, supply, fills=None):
    """Run one deck at the given temperature and supply, and return its log."""
    text = (DECKS / deck).read_text().replace("$ROOT", str(ROOT))
    fills = {"CELSIUS": f"{celsius:g}", "SUPPLY": f"{supply:g}", **(fills or {})}
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    if unfilled := re.search(r"@\w+@", text):
        raise MeasureError(f"{deck} has an unfilled field {unfilled[0]}")
    title, body = text.split("\n", 1)

    # the header is the corner's, with this run's temperature and supply
    header = re.sub(r"(?m)^\.temp .*$", f".temp {celsius:g}", corner.header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={supply:g}", header)
    # as in the trip bench, a tighter tolerance keeps the extracted core's npn13G2 out of
    # 'timestep too small' on the slow rail sweeps
    lines = [title, header, ".option reltol=1e-4 chgtol=1e-16", f".include {corner.netlist}",
             f".include {ROOT}/analog/sentry_bandgap.sp", body]
    path = corner.work / f"{name}.sp"
    path.write_text("\n".join(lines))
    log = corner.work / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.work, capture_output=True, text=True, timeout=1200)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with code {done.returncode} in {name}; see {log}")
    if found := SPICE_ERRORS.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice in {name}: '{found[0].strip()}'; see {log}")
    return done.stdout


def bandgap(corner):
    """vref against temperature at the corner's supply, and against supply at its temperature."""
    results = {}
    for celsius, supply in [(celsius, corner.vdd) for celsius in TEMPERATURES] + [(corner.temp, corner.vdd_other)]:
        log = simulate(corner, f"bandgap_{celsius:g}_{supply:g}", "bandgap_op.sp", celsius, supply)
        values = read_printed(log, ["v(vref)", "v(vbg)", "v(bgok)", "v(vx)", "v(vy)"])
        # a loop parked off its balance point gives no reference
        if values["v(bgok)"] < 0.5 * supply or abs(values["v(vx)"] - values["v(vy)"]) > 1e-3:
            raise MeasureError(f"bandgap at {celsius:g} C and {supply:g} V is not at its working point: {values}")
        results[celsius, supply] = values["v(vref)"]
    vref0, slope, curve = quadratic([(celsius, results[celsius, corner.vdd]) for celsius in TEMPERATURES], corner.temp)
    psrr = (results[corner.temp, corner.vdd_other] - vref0) / (corner.vdd_other - corner.vdd)
    return {"vref0": vref0, "vref_a1": slope / vref0, "vref_a2": curve / vref0, "vref_psrr": psrr}, results


def ready(corner):
    """vdda-good thresholds and the time from a good supply, or from pd, to ready."""
    simulate(corner, "ramp", "bandgap_ramp.sp", corner.temp, corner.vdd)
    wave = read_table(corner.work / "ramp.txt", ["v(vdda)", "v(pd)", "v(vref)", "v(ready)", "v(vdda_low)"])
    times, vdda = wave["time"], wave["v(vdda)"]
    half = [0.5 * value for value in vdda]
    ramp_end = 10e-6
    down_at = 45e-6
    low_at = crossing(times, vdda, 1.81, "fall", start=down_at)
    up_at = crossing(times, vdda, 1.81, "rise", start=low_at)
    pd_at = crossing(times, wave["v(pd)"], 0.5 * corner.vdd, "rise")
    pd_end = crossing(times, wave["v(pd)"], 0.5 * corner.vdd, "fall", start=pd_at)

    # thresholds on the slow ramps, where the qualifier's output follows vdda
    good_fall = value_at(times, vdda, crossing(times, wave["v(vdda_low)"], half, "rise", start=down_at))
    good_rise = value_at(times, vdda, crossing(times, wave["v(vdda_low)"], half, "fall", start=low_at))

    # ready after the first ramp and after the return from 1.8 V, measured from vdda good
    first_good = crossing(times, vdda, good_rise, "rise")
    first_ready = crossing(times, wave["v(ready)"], half, "rise")
    return_good = crossing(times, vdda, good_rise, "rise", start=up_at)
    return_ready = crossing(times, wave["v(ready)"], half, "rise", start=up_at)
    pd_ready = crossing(times, wave["v(ready)"], half, "rise", start=pd_end)

    # reference within 1 % of its settled value, from the start of the first ramp
    settled = value_at(times, wave["v(vref)"], down_at - 1e-6)
    settle_at = 0.0
    for moment, value in zip(times, wave["v(vref)"]):
        if moment > down_at:
            break
        if abs(value - settled) > 0.01 * settled:
            settle_at = moment
    if not ramp_end < settle_at < down_at - 10e-6:
        raise MeasureError(f"the reference settles at {settle_at * 1e6:.1f} us, outside the first window")
    parameters = {"vdda_good_rise": good_rise, "vdda_good_fall": good_fall,
                  "ready_after_good": longest([first_ready - first_good, return_ready - return_good]),
                  "ready_after_pd": pd_ready - pd_end}
    facts = {"ready_first_us": first_ready * 1e6, "ready_return_us": (return_ready - return_good) * 1e6,
             "vref_settle_us": settle_at * 1e6}
    return parameters, facts


def rail(corner):
    log = simulate(corner, "rail", "rail.sp", corner.temp, corner.vdd)
    return read_printed(log, ["k_fall_h", "k_rise_h", "k_fall_l", "k_rise_l"])


def trim_taps(corner):
    log = simulate(corner, "ref_trim", "ref_trim.sp", corner.temp, corner.vdd)
    ratios = read_printed(log, ["ratio_m16", "ratio_0", "ratio_p15"])
    return {"trim_step": tap_step(ratios["ratio_m16"], ratios["ratio_0"], ratios["ratio_p15"])}


def comparator_run(corner, celsius, supply, vref):
    """Thresholds (vinp - vinm at the output's edges on the slow ramps) and the step delays."""
    name = f"comparator_{celsius:g}_{supply:g}"
    simulate(corner, name, "comparator.sp", celsius, supply, {"VREF": f"{vref:.6f}"})
    (corner.work / "comparator.txt").rename(corner.work / f"{name}.txt")
    wave = read_table(corner.work / f"{name}.txt", ["v(vinp)", "v(vinm)", "v(rail_ok)"])
    times, plus, minus, out = wave["time"], wave["v(vinp)"], wave["v(vinm)"], wave["v(rail_ok)"]
    half = 0.5 * supply
    rate = 0.6e3
    ramp_start = 30e-6
    ramp_fall_end = ramp_start + 40e-3 / rate
    ramp_rise_start = ramp_fall_end + 5e-6
    steps = ramp_rise_start + 40e-3 / rate + 5e-6
    difference = [p - m for p, m in zip(plus, minus)]

    fall_at = crossing(times, out, half, "fall", start=ramp_start, stop=ramp_fall_end)
    rise_at = crossing(times, out, half, "rise", start=ramp_rise_start, stop=steps)
    vos_fall = value_at(times, difference, fall_at)
    vos_rise = value_at(times, difference, rise_at)

    # step delays from the crossing of each threshold to the output's edge
    delays = {}
    for start, edge, overdrive in ((steps, "fall", 10e-3), (steps + 10e-6, "rise", 10e-3),
                                   (steps + 20e-6, "fall", 80e-3), (steps + 30e-6, "rise", 80e-3)):
        threshold = vos_fall if edge == "fall" else vos_rise
        level = [threshold] * len(times)
        crossed = crossing(times, difference, level, edge, start=start - 1e-6, stop=start + 1e-6)
        output = crossing(times, out, half, edge, start=crossed, stop=start + 9e-6)
        reached = value_at(times, difference, start + 5e-6)
        delays[edge, overdrive] = (output - crossed, abs(reached - threshold))
    return vos_fall, vos_rise, delays


def comparator(corner, vrefs):
    runs = {}
    for celsius, supply in [(celsius, corner.vdd) for celsius in TEMPERATURES] + [(corner.temp, corner.vdd_other)]:
        runs[celsius, supply] = comparator_run(corner, celsius, supply, vrefs[celsius, supply])
    own = runs[corner.temp, corner.vdd]
    vos_fall0, vos_rise0, delays = own
    parameters = {"vos_fall0": vos_fall0, "vos_rise0": vos_rise0}
    for edge in ("fall", "rise"):
        (small, small_od), (large, large_od) = delays[edge, 10e-3], delays[edge, 80e-3]
        parameters[f"{edge}_t_inf"], parameters[f"{edge}_q"] = delay_fit(small_od, small, large_od, large)

    # temperature and supply terms, the threshold's from the falling edge and the delay's
    # from the large falling step
    _, slope, curve = quadratic([(celsius, runs[celsius, corner.vdd][0]) for celsius in TEMPERATURES], corner.temp)
    parameters["vos_b1"], parameters["vos_b2"] = slope, curve
    parameters["vos_bv"] = (runs[corner.temp, corner.vdd_other][0] - vos_fall0) / (corner.vdd_other - corner.vdd)
    reference_delay = delays["fall", 80e-3][0]
    base, slope, curve = quadratic([(celsius, runs[celsius, corner.vdd][2]["fall", 80e-3][0]) for celsius in TEMPERATURES],
                                   corner.temp)
    parameters["delay_c1"], parameters["delay_c2"] = slope / base, curve / base
    parameters["delay_cv"] = (runs[corner.temp, corner.vdd_other][2]["fall", 80e-3][0] / reference_delay - 1) / \
                             (corner.vdd_other - corner.vdd)
    facts = {f"comparator_{edge}_{round(od * 1e3)}mv_ns": delays[edge, od][0] * 1e9 for edge, od in delays}
    return parameters, facts


def transistor_falls(corner, predicted):
    """Falling trips of the analog path, range H and L at code 00000, then range H at codes 01111
    and 10000, each in a window at 1 mV/us about the model's own trip. A transistor trip outside
    its window, 12 mV above to 8 mV below the model's, fails the bench."""
    windows = {"SLOW": 1e3, "HOLD": 15e-6}
    for window, trip in predicted.items():
        windows[f"{window}_HI"] = trip + 12e-3
        windows[f"{window}_LO"] = trip - 8e-3
    fills = {key: f"{value:.6g}" for key, value in windows.items()}
    simulate(corner, "fall", "fall.sp", corner.temp, corner.vdd, fills)
    wave = read_table(corner.work / "fall.txt", ["v(vdda)", "v(vrail)", "v(rail_ok)", "v(range_l)",
                                                 "v(vref)", "v(trim4)", "v(trim0)"])
    times, rail_v, out = wave["time"], wave["v(vrail)"], wave["v(rail_ok)"]
    half = 0.5 * corner.vdd

    # a reference still moving by 0.2 % before the sweep voids the run
    drift = value_at(times, wave["v(vref)"], 9.9e-6) - value_at(times, wave["v(vref)"], 4.9e-6)
    if abs(drift) > 0.002 * value_at(times, wave["v(vref)"], 9.9e-6):
        raise MeasureError(f"the reference moves by {drift * 1e3:.2f} mV before the sweep")

    # window starts, after the hold at the top of each range H window
    h_start = crossing(times, rail_v, windows["H_HI"] - 1e-4, "fall", start=10e-6)
    l_start = crossing(times, wave["v(range_l)"], half, "rise")
    p_code = crossing(times, wave["v(trim0)"], half, "rise")
    p_start = crossing(times, rail_v, windows["P_HI"] - 1e-4, "fall", start=p_code)
    m_code = crossing(times, wave["v(trim4)"], half, "rise")
    m_start = crossing(times, rail_v, windows["M_HI"] - 1e-4, "fall", start=m_code)
    falls = {}
    for window, start in (("H", h_start), ("L", l_start), ("P", p_start), ("M", m_start)):
        falls[window] = falling_trip(times, rail_v, out, half, start, windows[f"{window}_LO"], windows[f"{window}_HI"])
    return falls


def model_run(corner, parameters):
    """The model's trips, hysteresis and step delays at the corner, from Icarus."""
    path = corner.work / "model_parameters.txt"
    path.write_text("".join(f"{key} {value:.9g}\n" for key, value in parameters.items()))
    image = corner.work / "model_trip_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_trip_tb",
                            f"-Pmodel_trip_tb.PARAMETERS=\"{path}\"",
                            str(ROOT / "model" / "sentry_model.sv"), str(ROOT / "rtl" / "sentry_timer.sv"),
                            str(ROOT / "model" / "model_trip_tb.sv")], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), f"+temp={corner.temp:g}", f"+vdda={corner.vdd:g}"],
                         capture_output=True, text=True, timeout=300)
    (corner.work / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?i)fatal|error", run.stdout + run.stderr):
        raise MeasureError(f"the model run failed; see {corner.work / 'model.log'}")
    names = ["fall_h_v", "rise_h_v", "fall_l_v", "rise_l_v", "delay_h_us", "delay_l_us", "ready_us",
             "trim_p15_fall_h_v", "trim_m16_fall_h_v"]
    return read_printed(run.stdout, names)


def main():
    corner = Corner()

    # the ramp run is the long one, so it runs beside the block runs. the transistor sweep
    # follows the model, whose trips place its windows.
    with ThreadPoolExecutor(max_workers=2) as pool:
        ramp = pool.submit(ready, corner)
        try:
            reference, vrefs = bandgap(corner)
            taps = rail(corner)
            trim = trim_taps(corner)
            comparator_parameters, comparator_facts = comparator(corner, vrefs)
            ready_parameters, ready_facts = ramp.result()
            parameters = {"temp0": corner.temp, "vdda0": corner.vdd, **reference, **taps, **trim,
                          **comparator_parameters, **ready_parameters}
            model = model_run(corner, parameters)
            falls = transistor_falls(corner, {"H": model["fall_h_v"], "L": model["fall_l_v"],
                                              "P": model["trim_p15_fall_h_v"], "M": model["trim_m16_fall_h_v"]})
            fall_h, fall_l = falls["H"], falls["L"]
            trim_err = worst_difference({15: model["trim_p15_fall_h_v"], -16: model["trim_m16_fall_h_v"]},
                                        {15: falls["P"], -16: falls["M"]})
        except (MeasureError, subprocess.TimeoutExpired) as error:
            ramp.cancel()
            sys.exit(f"model bench: {error}")

    rows = [("range H falling trip", "V", model["fall_h_v"], fall_h),
            ("range L falling trip", "V", model["fall_l_v"], fall_l),
            ("range H falling trip, code 01111", "V", model["trim_p15_fall_h_v"], falls["P"]),
            ("range H falling trip, code 10000", "V", model["trim_m16_fall_h_v"], falls["M"]),
            ("range H rising trip", "V", model["rise_h_v"], None),
            ("range L rising trip", "V", model["rise_l_v"], None),
            ("range H comparator delay, 1.2 to 0.95 V", "us", model["delay_h_us"], None),
            ("range L comparator delay, 0.9 to 0.70 V", "us", model["delay_l_us"], None)]
    table = [f"corner {corner.name}: {corner.temp:g} C, VDDA {corner.vdd:g} V", f"{'':44s} {'model':>9s} {'transistors':>12s}"]
    for label, unit, mine, theirs in rows:
        theirs = "" if theirs is None else f"{theirs:.4f}"
        table.append(f"{label + ' (' + unit + ')':44s} {mine:9.4f} {theirs:>12s}")
    (corner.work / "table.txt").write_text("\n".join(table) + "\n")

    figures = {"fall_h_err_mv": abs(model["fall_h_v"] - fall_h) * 1e3, "fall_l_err_mv": abs(model["fall_l_v"] - fall_l) * 1e3,
               "fall_h_v": model["fall_h_v"], "fall_l_v": model["fall_l_v"],
               "hyst_h_mv": (model["rise_h_v"] - model["fall_h_v"]) * 1e3,
               "hyst_l_mv": (model["rise_l_v"] - model["fall_l_v"]) * 1e3,
               "delay_h_us": model["delay_h_us"], "delay_l_us": model["delay_l_us"],
               "transistor_fall_h_v": fall_h, "transistor_fall_l_v": fall_l,
               "trim_err_mv": trim_err * 1e3,
               "trim_p15_fall_h_v": model["trim_p15_fall_h_v"], "trim_m16_fall_h_v": model["trim_m16_fall_h_v"],
               "transistor_trim_p15_fall_h_v": falls["P"], "transistor_trim_m16_fall_h_v": falls["M"],
               "trim_step_pct": parameters["trim_step"] * 100,
               "vref0_v": parameters["vref0"], **ready_facts, **comparator_facts}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
