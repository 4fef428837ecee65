"""Production trim, run as a tester runs it at 27 C and 1.8 V within a budget of conversions: OTRIM on the
sign word at zero input, GTRIM at the code-15 transition at 75 mV over FC phases, then OTRIM again."""

import dataclasses

import numpy as np

from . import measure
from .pins import GTRIM_RANGE, OTRIM_RANGE, UNTRIMMED, VREF, check_code

CONVERSION_BUDGET = 24
GAIN_INPUT_MV = 75.0
GUIDE_INPUT_MV = 57.5
GUIDE_CONVERSIONS = 2
GUIDE_WIDTH_CODES = 2.5
OFFSET_STEP_MV = 20.0
PHASES = 4
# 75 mV is 30 FC periods of time difference at a 5 mV LSB
GAIN_INPUT_PERIODS = 30.0
RAMP_BASE_UA, RAMP_STEP_UA = 0.80, 0.03
SIDE = {measure.SIGN_BELOW: -1, measure.SIGN_EQUAL: 0, measure.SIGN_ABOVE: 1}


class TrimFailed(RuntimeError):
    pass


class Budget:
    """The converter as the trim drives it. A conversion past the budget is never started: the trim fails
    instead, as a tester would bin the part."""

    def __init__(self, converter):
        self.converter, self.used = converter, 0

    def set_trim(self, otrim, gtrim):
        self.converter.set_trim(otrim, gtrim)

    def convert(self, vinp, vinm):
        if self.used >= CONVERSION_BUDGET:
            raise TrimFailed(f"the trim needs more than its {CONVERSION_BUDGET} conversions")
        self.used += 1
        return self.converter.convert(vinp, vinm)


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

def read_side(converter, otrim, gtrim):
    """-1, 0 or +1 as the sign word at zero input reads below, equal or above."""
    converter.set_trim(otrim, gtrim)
    sign = converter.convert(VREF, VREF).sign
    if sign == measure.SIGN_OVERSPEED:
        raise TrimFailed(f"zero input gave the over-speed word at OTRIM {otrim}")
    return SIDE[sign]


def search_offset(converter, gtrim):
    """OTRIM by bisection of the whole range on the sign word at zero input. A higher code raises the VINP
    side's reading. The first code that reads equal is kept, and where none does, the highest code that
    reads below."""
    check_code("GTRIM", gtrim, GTRIM_RANGE)
    low, high = OTRIM_RANGE
    while low <= high:
        middle = (low + high) // 2
        side = read_side(converter, middle, gtrim)
        if side == 0:
            return _settle(middle)
        if side < 0:
            low = middle + 1
        else:
            high = middle - 1
    return _settle(low - 1)


def recheck_offset(converter, gtrim, start):
    """OTRIM again after the gain code has moved the offset. The start code is read, and the walk goes the
    way that reading points, one code at a time, until the sign changes or a code reads equal. The code that
    reads equal, or else the one of the last two that reads below, is read again, and a third time when the
    two readings disagree. Where the median of its readings points the other way, the walk resumes from it,
    so a wrong reading costs conversions rather than offset."""
    check_code("GTRIM", gtrim, GTRIM_RANGE)
    code = check_code("OTRIM", start, OTRIM_RANGE)
    side = read_side(converter, code, gtrim)
    while True:
        if side == 0:
            found, expected = code, 0
        else:
            following = _inside(code - side)
            reading = read_side(converter, following, gtrim)
            if reading == side:
                code = following
                continue
            found = following if reading == 0 else min(code, following)
            expected = 0 if reading == 0 else -1
        verdict = confirm_side(converter, found, gtrim, expected)
        if verdict in (expected, 0):
            return _settle(found)
        code, side = found, verdict


def confirm_side(converter, otrim, gtrim, first):
    """The median of a code's first reading and one or two more: a third only when the second disagrees."""
    reads = [first, read_side(converter, otrim, gtrim)]
    if reads[1] != first:
        reads.append(read_side(converter, otrim, gtrim))
    return sorted(reads)[1] if len(reads) == 3 else first


def _inside(code):
    if not OTRIM_RANGE[0] <= code <= OTRIM_RANGE[1]:
        raise TrimFailed(f"OTRIM walked past the end of its range ({code})")
    return code


def _settle(code):
    if code < OTRIM_RANGE[0] or at_range_end(code, OTRIM_RANGE):
        raise TrimFailed(f"OTRIM settled at the end of its range ({code})")
    return code


# Gain

def weigh_gain(converter, otrim, gtrim, input_mv=GAIN_INPUT_MV, phases=PHASES, enough=None):
    """The magnitudes of consecutive conversions at this input, each at another FC phase, up to phases of
    them or until enough(magnitudes) holds."""
    converter.set_trim(otrim, gtrim)
    magnitudes = []
    for _ in range(phases):
        result = converter.convert(VREF + input_mv / 1000, VREF)
        if result.sign != measure.SIGN_ABOVE:
            raise TrimFailed(f"+{input_mv:g} mV read the sign word {result.sign} at GTRIM {gtrim}")
        magnitudes.append(result.magnitude)
        if enough and enough(magnitudes):
            break
    return Weight(magnitudes)


def mixed(magnitudes):
    """Both +15 and a lower magnitude read, so the code lies inside the transition."""
    return 0 < magnitudes.count(measure.TOP_CODE) < len(magnitudes)


def periods_from_magnitudes(magnitudes, phases=PHASES):
    """The range of time differences, in FC periods, that give these magnitudes at consecutive conversions
    whose FC phase steps a quarter period each, in either direction. At phase p the counter reads
    floor(x + 1/2 - p) for a time difference of x periods, saturating at 31, and MAG drops its lowest bit,
    so MAG m < 15 puts x in [2m - 1/2 + p, 2m + 3/2 + p). Magnitudes that are all +15 set no upper end,
    which is returned as infinity."""
    read = np.asarray(magnitudes)
    steps = np.arange(len(read)) / phases
    firsts = np.arange(0.0, 1.0, 0.01)
    low, high = np.inf, -np.inf
    for direction in (1, -1):
        phase = (firsts[:, None] + direction * steps) % 1
        lows = np.where(read > 0, 2 * read - 0.5 + phase, 0.0)
        highs = np.where(read < measure.TOP_CODE, 2 * read + 1.5 + phase, np.inf)
        bottom, top = lows.max(axis=1), highs.min(axis=1)
        consistent = bottom < top
        if consistent.any():
            low, high = min(low, bottom[consistent].min()), max(high, top[consistent].max())
    if low > high:
        raise TrimFailed(f"no time difference gives the magnitudes {list(magnitudes)}")
    return float(low), float(high)


def needed_codes(code, magnitudes, input_mv):
    """The range of codes, as real numbers, whose ramp current puts 75 mV at the code-15 transition, from
    one code's magnitudes at an input. The time difference scales with the input and inversely with the
    ramp current."""
    low, high = periods_from_magnitudes(magnitudes)

    def needed(periods):
        current = (RAMP_BASE_UA + RAMP_STEP_UA * code) * periods * GAIN_INPUT_MV / input_mv / GAIN_INPUT_PERIODS
        return (current - RAMP_BASE_UA) / RAMP_STEP_UA

    return needed(low), needed(high)


def guided_code(code, magnitudes, input_mv=GUIDE_INPUT_MV):
    """The middle of needed_codes, from magnitudes at an input below saturation."""
    if all(magnitude == measure.TOP_CODE for magnitude in magnitudes):
        raise TrimFailed(f"the guide input of {input_mv:g} mV read +15 at every phase")
    return sum(needed_codes(code, magnitudes, input_mv)) / 2


def read_guide(converter, otrim, code, phases=PHASES):
    """Magnitudes at 57.5 mV, which never saturate over the corners: two conversions, and up to two more
    while those leave the needed code more than GUIDE_WIDTH_CODES uncertain. Two readings a quarter period
    apart that give the same magnitude leave about 3.5 codes open, and a third or fourth reading halves that."""

    def narrow(magnitudes):
        if len(magnitudes) < GUIDE_CONVERSIONS or all(value == measure.TOP_CODE for value in magnitudes):
            return False
        low, high = needed_codes(code, magnitudes, GUIDE_INPUT_MV)
        return high - low <= GUIDE_WIDTH_CODES

    return weigh_gain(converter, otrim, code, GUIDE_INPUT_MV, phases, narrow).magnitudes


def search_gain(converter, otrim, start=UNTRIMMED["gtrim"], phases=PHASES):
    """GTRIM whose code-15 fraction at 75 mV lies between 0 and 1, which puts the time difference at 75 mV
    within half an FC period of 30 periods. The guide at the start code picks the first code to weigh. A
    faster ramp (higher code) lowers the fraction, so the search then moves to the side of one half, as far
    as the guide and the magnitudes read so far point. Where two neighbouring codes read 0 and 1, the one
    nearer that estimate is kept."""
    check_code("GTRIM", start, GTRIM_RANGE)
    guide_magnitudes = read_guide(converter, otrim, start, phases)
    guide = guided_code(start, guide_magnitudes)
    low, high = needed_codes(start, guide_magnitudes, GUIDE_INPUT_MV)
    weights = {}
    code = _clamp(int(round(guide)))
    while True:
        weights[code] = weigh_gain(converter, otrim, code, GAIN_INPUT_MV, phases, mixed)
        fraction = weights[code].fraction
        if 0 < fraction < 1:
            best = code
            break

        # narrow the estimate
        try:
            weighed_low, weighed_high = needed_codes(code, weights[code].magnitudes, GAIN_INPUT_MV)
        except TrimFailed:
            weighed_low, weighed_high = -np.inf, np.inf
        if max(low, weighed_low) <= min(high, weighed_high):
            low, high = max(low, weighed_low), min(high, weighed_high)
        estimate = (low + high) / 2 if np.isfinite(high) else low

        slow = [known for known, value in weights.items() if value.fraction > 0.5]
        fast = [known for known, value in weights.items() if value.fraction < 0.5]
        if slow and fast and min(fast) == max(slow) + 1:
            best = nearer_half(max(slow), min(fast), weights, estimate)
            break

        # step towards one half, at least one code and never past a code weighed on the other side
        if fraction > 0.5:
            following = max(int(round(estimate)), code + 1)
            following = min([following, *[known - 1 for known in fast if known > code]])
        else:
            following = min(int(round(estimate)), code - 1)
            following = max([following, *[known + 1 for known in slow if known < code]])
        if not GTRIM_RANGE[0] <= following <= GTRIM_RANGE[1]:
            best = _clamp(following)
            break
        code = following
    if at_range_end(best, GTRIM_RANGE):
        raise TrimFailed(f"GTRIM settled at the end of its range ({best})")
    return best, weights, guide


def _clamp(code):
    return min(max(code, GTRIM_RANGE[0]), GTRIM_RANGE[1])


def nearer_half(slow, fast, weights, estimate):
    distance = {code: abs(weights[code].fraction - 0.5) for code in (slow, fast)}
    if distance[slow] != distance[fast]:
        return min(distance, key=distance.get)
    return slow if estimate < slow + 0.5 else fast


# Procedure

def run(converter):
    """The whole procedure on a converter already at 27 C and 1.8 V. Returns the codes and the conversions used."""
    counted = Budget(converter)
    otrim = search_offset(counted, UNTRIMMED["gtrim"])
    gtrim, weights, guide = search_gain(counted, otrim)
    otrim = recheck_offset(counted, gtrim, otrim)
    converter.set_trim(otrim, gtrim)
    return Trim(otrim, gtrim, counted.used, weights, guide)
