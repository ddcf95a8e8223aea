"""Measurements on the waveforms and printouts of the model's block runs."""

import math
import re


class MeasureError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())
    table = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        for name, index in columns.items():
            if not re.fullmatch(NUMBER, words[index]):
                raise MeasureError(f"{path} line {number}: '{words[index]}' is not a number")
            table[name].append(float(words[index]))
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def read_printed(text, names):
    """Values from ngspice 'print' lines such as 'v(vref) = 6.000e-01'."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise MeasureError(f"'{name}' is printed {len(matches)} times, not once")
        if not re.fullmatch(NUMBER, matches[0]):
            raise MeasureError(f"'{name}' reads '{matches[0]}', not a number")
        found[name] = float(matches[0])
    return found


def crossing(times, values, level, edge, start=None, stop=None):
    """Time of the first crossing of level on the given edge ('rise' or 'fall') within
    [start, stop], linearly interpolated. level may be one number or a list beside values."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    levels = level if isinstance(level, list) else [level] * len(values)
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(times)):
        if start is not None and times[index] < start:
            continue
        if stop is not None and times[index - 1] > stop:
            break
        before = sign * (values[index - 1] - levels[index - 1])
        after = sign * (values[index] - levels[index])
        if before < 0 <= after:
            share = -before / (after - before)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if (start is None or moment >= start) and (stop is None or moment <= stop):
                return moment
    raise MeasureError(f"no {edge} crossing of {level if not isinstance(level, list) else 'the level'}"
                       f" between {start} and {stop}")


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"time {moment} is outside the run ({times[0]} to {times[-1]})")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (moment - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def quadratic(points, centre):
    """Coefficients (c0, c1, c2) of c0 + c1 d + c2 d^2, d = x - centre, through three points."""
    if len(points) != 3 or len({x for x, _ in points}) != 3:
        raise MeasureError("a quadratic needs three points at distinct x")
    (x0, y0), (x1, y1), (x2, y2) = [(x - centre, y) for x, y in points]
    first = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    c2 = second
    c1 = first - second * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0 * x0
    return c0, c1, c2


def delay_fit(overdrive_small, delay_small, overdrive_large, delay_large):
    """t_inf and q of t = t_inf + q / overdrive through two measured delays."""
    if not 0 < overdrive_small < overdrive_large:
        raise MeasureError(f"overdrives {overdrive_small} and {overdrive_large} must be positive and rising")
    if delay_small <= 0 or delay_large <= 0:
        raise MeasureError("a delay is not positive")
    q = (delay_small - delay_large) / (1 / overdrive_small - 1 / overdrive_large)
    return delay_large - q / overdrive_large, q


def longest(delays):
    """The longest of several measured delays, so that the model never releases early."""
    if not delays or any(not math.isfinite(value) for value in delays):
        raise MeasureError("no delay, or one that is not a number")
    return max(delays)


def tap_step(ratio_low, ratio_untrimmed, ratio_high, codes=31):
    """Relative change of the reference tap for one code step, from its ratios at the lowest
    code, at code 0 and at the highest code, which lie codes steps apart."""
    ratios = (ratio_low, ratio_untrimmed, ratio_high)
    if any(not math.isfinite(ratio) for ratio in ratios):
        raise MeasureError(f"tap ratios {ratios} are not all numbers")
    if not 0 < ratio_low < ratio_untrimmed < ratio_high:
        raise MeasureError(f"tap ratios {ratios} do not rise with the code")
    return (ratio_high - ratio_low) / (codes * ratio_untrimmed)


def worst_difference(model, transistors):
    """Largest distance between the model's and the transistors' values of the same keys."""
    if not model or set(model) != set(transistors):
        raise MeasureError(f"the model has {sorted(model)} and the transistors {sorted(transistors)}")
    values = [*model.values(), *transistors.values()]
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(abs(model[key] - transistors[key]) for key in model)


def falling_trip(times, rail, output, level, start, low, high):
    """Rail level at the first falling edge of output after start. The output must be high at
    start, and the level must lie inside the swept window (low to high)."""
    if value_at(times, output, start) < level:
        raise MeasureError(f"the comparator output is low at {start * 1e6:.2f} us, where its window starts")
    trip = value_at(times, rail, crossing(times, output, level, "fall", start=start))
    if not low <= trip <= high:
        raise MeasureError(f"trip at {trip:.4f} V, outside its window of {low:.4f} to {high:.4f} V")
    return trip
