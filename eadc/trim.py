"""Production trim, run as a tester runs it at 27 C and 1.8 V: OTRIM on the sign word at zero input, GTRIM
from the code-15 fraction at 75 mV weighed over FC phases, then OTRIM again from its first result."""

import dataclasses

import numpy as np

from . import measure
from .pins import GTRIM_RANGE, OTRIM_RANGE, UNTRIMMED, VREF, check_code

GAIN_INPUT_MV = 75.0
GUIDE_INPUT_MV = 57.5
OFFSET_STEP_MV = 20.0
PHASES = 4
# 75 mV is 30 FC periods of time difference at a 5 mV LSB
GAIN_INPUT_PERIODS = 30.0
RAMP_BASE_UA, RAMP_STEP_UA = 0.80, 0.03
SIDE = {measure.SIGN_BELOW: -1, measure.SIGN_EQUAL: 0, measure.SIGN_ABOVE: 1}


class TrimFailed(RuntimeError):
    pass


@dataclasses.dataclass
class Weight:
    magnitudes: list

    @property
    def fraction(self):
        return self.magnitudes.count(measure.TOP_CODE) / len(self.magnitudes)


@dataclasses.dataclass
class Trim:
    otrim: int
    gtrim: int
    conversions: int
    weights: dict
    guide: float


def at_range_end(code, code_range):
    return code in (code_range[0], code_range[1])


def offset_mv(converter):
    """VINP - VINM at which dT is zero, from a conversion at zero input and one 20 mV above."""
    zero = converter.convert(VREF, VREF)
    above = converter.convert(VREF + OFFSET_STEP_MV / 1000, VREF)
    return measure.zero_crossing_mv(0.0, zero.dt_s, OFFSET_STEP_MV, above.dt_s)


# Offset

def search_offset(converter, gtrim, start=None):
    """OTRIM in the middle of the codes that read the equal word at zero input. A higher code raises the
    VINP side's reading. Without a start the whole range is bisected, and the first code that reads equal is
    kept; from a start the search walks to the nearest equal word or sign change and settles in the middle
    of the equal band. Where no code reads equal, the highest code that reads below wins."""
    check_code("GTRIM", gtrim, GTRIM_RANGE)
    words = {}

    def side(code):
        if code not in words:
            converter.set_trim(code, gtrim)
            sign = converter.convert(VREF, VREF).sign
            if sign == measure.SIGN_OVERSPEED:
                raise TrimFailed(f"zero input gave the over-speed word at OTRIM {code}")
            words[code] = SIDE[sign]
        return words[code]

    if start is None:
        low, high = OTRIM_RANGE
        while low <= high:
            middle = (low + high) // 2
            if side(middle) == 0:
                return _settle(middle)
            if side(middle) < 0:
                low = middle + 1
            else:
                high = middle - 1
        return _settle(low - 1)

    found = check_code("OTRIM", start, OTRIM_RANGE)
    while side(found) != 0:
        following = found - side(found)
        if not OTRIM_RANGE[0] <= following <= OTRIM_RANGE[1]:
            raise TrimFailed(f"OTRIM walked to the end of its range ({found})")
        if side(following) == -side(found):
            return _settle(min(found, following))
        found = following

    bottom, top = found, found
    while bottom > OTRIM_RANGE[0] and side(bottom - 1) == 0:
        bottom -= 1
    while top < OTRIM_RANGE[1] and side(top + 1) == 0:
        top += 1
    return _settle((bottom + top) // 2)


def _settle(code):
    if code < OTRIM_RANGE[0] or at_range_end(code, OTRIM_RANGE):
        raise TrimFailed(f"OTRIM settled at the end of its range ({code})")
    return code


# Gain

def weigh_gain(converter, otrim, gtrim, input_mv=GAIN_INPUT_MV, phases=PHASES):
    """The magnitudes of consecutive conversions at this input, each at another FC phase."""
    converter.set_trim(otrim, gtrim)
    results = [converter.convert(VREF + input_mv / 1000, VREF) for _ in range(phases)]
    signs = {result.sign for result in results}
    if signs != {measure.SIGN_ABOVE}:
        raise TrimFailed(f"+{input_mv:g} mV read the sign words {sorted(signs)} at GTRIM {gtrim}")
    return Weight([result.magnitude for result in results])


def periods_from_magnitudes(magnitudes, phases=PHASES):
    """The range of time differences, in FC periods, that give these magnitudes at consecutive conversions
    whose FC phase steps a quarter period each, in either direction. At phase p the counter reads
    floor(x + 1/2 - p) for a time difference of x periods, and MAG drops its lowest bit."""
    periods = np.arange(0.0, 32.0, 0.01)
    consistent = np.zeros(len(periods), bool)
    for direction in (1, -1):
        for first in np.arange(0.0, 1.0, 0.02):
            phase = (first + direction * np.arange(len(magnitudes)) / phases) % 1
            counts = np.clip(np.floor(periods[:, None] + 0.5 - phase), 0, 31).astype(int)
            consistent |= np.all(counts >> 1 == np.asarray(magnitudes), axis=1)
    if not consistent.any():
        raise TrimFailed(f"no time difference gives the magnitudes {list(magnitudes)}")
    return periods[consistent].min(), periods[consistent].max()


def guided_code(code, magnitudes, input_mv=GUIDE_INPUT_MV):
    """The code, as a real number, whose ramp current puts 75 mV at the code-15 transition, from one code's
    magnitudes at an input below saturation. The time difference scales with the input and inversely with
    the ramp current."""
    if all(magnitude == measure.TOP_CODE for magnitude in magnitudes):
        raise TrimFailed(f"the guide input of {input_mv:g} mV read +15 at every phase")
    low, high = periods_from_magnitudes(magnitudes)
    periods = (low + high) / 2 * GAIN_INPUT_MV / input_mv
    current = (RAMP_BASE_UA + RAMP_STEP_UA * code) * periods / GAIN_INPUT_PERIODS
    return (current - RAMP_BASE_UA) / RAMP_STEP_UA


def search_gain(converter, otrim, start=UNTRIMMED["gtrim"], phases=PHASES):
    """GTRIM whose code-15 fraction at 75 mV is nearest one half. The magnitudes at 57.5 mV, which never
    saturate over the corners, guide the first code to weigh, and the search then steps to the neighbour
    on the side of one half until two neighbouring codes bracket it. A faster ramp (higher code) lowers the
    fraction. A tie goes to the code nearer the guide."""
    check_code("GTRIM", start, GTRIM_RANGE)
    guide = guided_code(start, weigh_gain(converter, otrim, start, GUIDE_INPUT_MV, phases).magnitudes)
    weights = {}
    code = min(max(int(round(guide)), GTRIM_RANGE[0]), GTRIM_RANGE[1])
    while True:
        weights[code] = weigh_gain(converter, otrim, code, GAIN_INPUT_MV, phases)
        if weights[code].fraction == 0.5:
            best = code
            break
        slow = [known for known, value in weights.items() if value.fraction > 0.5]
        fast = [known for known, value in weights.items() if value.fraction < 0.5]
        if slow and fast and min(fast) == max(slow) + 1:
            best = nearer_half(max(slow), min(fast), weights, guide)
            break
        code = code + 1 if weights[code].fraction > 0.5 else code - 1
        if not GTRIM_RANGE[0] <= code <= GTRIM_RANGE[1]:
            best = code - 1 if code > GTRIM_RANGE[1] else code + 1
            break
    if at_range_end(best, GTRIM_RANGE):
        raise TrimFailed(f"GTRIM settled at the end of its range ({best})")
    return best, weights, guide


def nearer_half(slow, fast, weights, guide):
    distance = {code: abs(weights[code].fraction - 0.5) for code in (slow, fast)}
    if distance[slow] != distance[fast]:
        return min(distance, key=distance.get)
    return slow if guide < slow + 0.5 else fast


# Procedure

def run(converter):
    """The whole procedure on a converter already at 27 C and 1.8 V. Returns the codes and the conversions used."""
    used = len(converter.conversions)
    otrim = search_offset(converter, UNTRIMMED["gtrim"])
    gtrim, weights, guide = search_gain(converter, otrim)
    otrim = search_offset(converter, gtrim, start=otrim)
    converter.set_trim(otrim, gtrim)
    return Trim(otrim, gtrim, len(converter.conversions) - used, weights, guide)
