"""Measurements of the trim search: the code for a measured trip, the 32-tap transfer and its worst step."""

import math

STEP = 0.0025
TAPS = 32
UNTRIMMED_TAP = 16


class TrimError(Exception):
    pass


def pick_code(untrimmed, nominal, step=STEP):
    """Two's-complement code that brings a trip measured at code 00000 nearest the nominal."""
    if not (untrimmed > 0 and math.isfinite(untrimmed)):
        raise TrimError(f"untrimmed trip {untrimmed} is not a measured voltage")
    code = math.floor((nominal / untrimmed - 1) / step + 0.5)
    return max(-16, min(15, code))


def code_word(code):
    """The five pin levels, trim4 first, of a code from -16 to 15."""
    if not -16 <= code <= 15:
        raise TrimError(f"code {code} is outside -16 to 15")
    word = code & 0x1F
    return [(word >> bit) & 1 for bit in range(4, -1, -1)]


def worst_step(levels, step=STEP, reference=UNTRIMMED_TAP):
    """Largest distance of one tap step from its ideal size, in steps of step times the
    reference tap's level. A step that goes down counts as more than one."""
    if len(levels) <= reference or len(levels) < 2:
        raise TrimError(f"{len(levels)} taps, too few for reference tap {reference}")
    lsb = step * levels[reference]
    if not lsb > 0:
        raise TrimError(f"the reference tap reads {levels[reference]}")
    return max(abs((upper - lower) / lsb - 1) for lower, upper in zip(levels, levels[1:]))


def error_pct(trip, nominal):
    if not (trip > 0 and math.isfinite(trip)):
        raise TrimError(f"trip {trip} is not a measured voltage")
    return 100 * abs(trip / nominal - 1)
