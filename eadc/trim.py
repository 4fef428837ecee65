"""Production trim: OTRIM by binary search on the sign word at zero input, GTRIM from the code-15 fraction
at 75 mV with the FC phase stepped, then the offset search once more. Codes are set at 27 C and 1.8 V."""

import dataclasses

from . import measure

VREF = 0.3
GAIN_INPUT_MV = 75.0
OFFSET_STEP_MV = 20.0
PHASES = 4
UNTRIMMED = {"otrim": 0, "gtrim": 7}
OTRIM_RANGE = (-32, 31)
GTRIM_RANGE = (0, 15)


class TrimFailed(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    otrim: int
    gtrim: int
    conversions: int
    code15_fraction: float


def offset_mv(converter):
    """VINP - VINM at which dT is zero, from a conversion at zero input and one 20 mV above."""
    zero = converter.convert(VREF, VREF)
    above = converter.convert(VREF + OFFSET_STEP_MV / 1000, VREF)
    return measure.zero_crossing_mv(0.0, zero.dt_s, OFFSET_STEP_MV, above.dt_s)


def search_offset(converter, gtrim):
    """The highest OTRIM at which zero input still reads below VINM; raising OTRIM lifts the VINP side's reading."""
    low, high = OTRIM_RANGE[0], OTRIM_RANGE[1] + 1
    while high - low > 1:
        middle = (low + high) // 2
        converter.set_trim(middle, gtrim)
        result = converter.convert(VREF, VREF)
        if result.sign == measure.SIGN_OVERSPEED:
            raise TrimFailed(f"zero input gave the over-speed word at OTRIM {middle}")
        if result.sign == measure.SIGN_BELOW:
            low = middle
        else:
            high = middle
    if low in OTRIM_RANGE:
        raise TrimFailed(f"OTRIM stuck at the end of its range ({low})")
    return low


def code15_fraction(converter, otrim, gtrim, phases=PHASES):
    """Share of conversions at +75 mV that read +15, over consecutive conversions, each at another FC phase."""
    converter.set_trim(otrim, gtrim)
    top = sum((result.sign, result.magnitude) == (measure.SIGN_ABOVE, measure.TOP_CODE)
              for result in (converter.convert(VREF + GAIN_INPUT_MV / 1000, VREF) for _ in range(phases)))
    return top / phases


def search_gain(converter, otrim, phases=PHASES):
    """The GTRIM around the code-15 crossing whose fraction is nearer one half. A faster ramp (higher code)
    lowers the fraction."""
    fractions = {}

    def fraction(code):
        if code not in fractions:
            fractions[code] = code15_fraction(converter, otrim, code, phases)
        return fractions[code]

    low, high = GTRIM_RANGE[0], GTRIM_RANGE[1] + 1
    while high - low > 1:
        middle = (low + high) // 2
        if fraction(middle) >= 0.5:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, low + 1) if code <= GTRIM_RANGE[1]]
    best = min(candidates, key=lambda code: (abs(fraction(code) - 0.5), code))
    if best in GTRIM_RANGE:
        raise TrimFailed(f"GTRIM stuck at the end of its range ({best})")
    return best, fractions[best]


def run(converter):
    """The whole procedure on a converter already at 27 C and 1.8 V. Returns the codes and the conversions used."""
    used = len(converter.conversions)
    otrim = search_offset(converter, UNTRIMMED["gtrim"])
    gtrim, fraction = search_gain(converter, otrim)
    otrim = search_offset(converter, gtrim)
    converter.set_trim(otrim, gtrim)
    return Trim(otrim, gtrim, len(converter.conversions) - used, fraction)
