import math
from types import SimpleNamespace

import pytest

from eadc import measure, pins, trim

STEP_MV = 0.36


class Converter:
    """A behavioural converter: offset trimmed in steps of (2 code + 1) half-units, gain 3 % of 0.8 uA a
    GTRIM code, FC phase a quarter period further each conversion from a start phase, the count shifted by
    half an FC period, and an equal word for edges closer than the detector's resolution."""

    def __init__(self, offset_mv, gain_at_7=1.0, phase=0.0, resolution_ns=0.0, phase_step=0.25):
        self.offset_mv, self.gain_at_7 = offset_mv, gain_at_7
        self.phase, self.resolution_ns, self.phase_step = phase, resolution_ns, phase_step
        self.otrim, self.gtrim, self.conversions = 0, 7, []

    def set_trim(self, otrim, gtrim):
        self.otrim, self.gtrim = pins.check_codes(otrim, gtrim)

    def ns_per_mv(self, gtrim=None):
        code = self.gtrim if gtrim is None else gtrim
        return 2.0 * self.gain_at_7 * (0.80 + 0.03 * 7) / (0.80 + 0.03 * code)

    def residual_mv(self, otrim=None):
        code = self.otrim if otrim is None else otrim
        return self.offset_mv - (2 * code + 1) * STEP_MV / 2

    def convert(self, vinp, vinm):
        dt_ns = self.ns_per_mv() * ((vinp - vinm) * 1000 - self.residual_mv())
        phase = (self.phase + len(self.conversions) * self.phase_step) % 1
        count = min(max(math.floor(abs(dt_ns) / 5 + 0.5 - phase), 0), 31)
        if abs(dt_ns) < self.resolution_ns:
            sign = measure.SIGN_EQUAL
        else:
            sign = measure.SIGN_ABOVE if dt_ns > 0 else measure.SIGN_BELOW
        result = SimpleNamespace(sign=sign, magnitude=count >> 1, dt_s=dt_ns * 1e-9)
        self.conversions.append(result)
        return result


# Offset

@pytest.mark.parametrize("offset_mv", [-7.3, -0.1, 0.2, 4.4, 9.9])
def test_offset_search_without_equal_word_keeps_the_highest_code_below(offset_mv):
    converter = Converter(offset_mv)
    code = trim.search_offset(converter, 7)
    assert 0 <= converter.residual_mv(code) < STEP_MV
    assert len(converter.conversions) == 6


@pytest.mark.parametrize("offset_mv", [-7.3, -0.1, 0.2, 4.4, 9.9])
def test_offset_search_settles_in_the_middle_of_the_equal_band(offset_mv):
    # 1 ns of resolution at 2 ns/mV is +/-0.5 mV, wider than a step. The bisection keeps the first equal
    # code it meets, so the band's middle is the walking search's.
    converter = Converter(offset_mv, resolution_ns=1.0)
    code = trim.search_offset(converter, 7, start=0)
    equal = [other for other in range(-32, 32) if abs(2 * converter.residual_mv(other)) < 1.0]
    assert len(equal) >= 2
    assert code in equal and abs(code - (equal[0] + equal[-1]) / 2) <= 0.5
    assert abs(converter.residual_mv(code)) < STEP_MV


@pytest.mark.parametrize("start, offset_mv", [(5, 2.2), (5, 1.1), (5, 3.0), (-3, -3.1)])
def test_offset_search_from_a_start_walks_to_the_band(start, offset_mv):
    converter = Converter(offset_mv, resolution_ns=1.0)
    code = trim.search_offset(converter, 7, start=start)
    equal = [other for other in range(-32, 32) if abs(2 * converter.residual_mv(other)) < 1.0]
    assert code in equal and abs(code - (equal[0] + equal[-1]) / 2) <= 0.5
    assert len(converter.conversions) <= abs(code - start) + len(equal) + 2


def test_offset_search_from_a_start_without_equal_word():
    converter = Converter(2.0)
    code = trim.search_offset(converter, 7, start=0)
    assert 0 <= converter.residual_mv(code) < STEP_MV


@pytest.mark.parametrize("offset_mv", [14.0, -14.0])
def test_offset_search_fails_at_either_end_of_its_range(offset_mv):
    with pytest.raises(trim.TrimFailed):
        trim.search_offset(Converter(offset_mv), 7)
    with pytest.raises(trim.TrimFailed):
        trim.search_offset(Converter(offset_mv), 7, start=0)


@pytest.mark.parametrize("start", [32, -33, 1.5, "3", True])
def test_offset_search_rejects_a_start_out_of_range_or_not_an_integer(start):
    with pytest.raises(ValueError):
        trim.search_offset(Converter(0.0), 7, start=start)


@pytest.mark.parametrize("gtrim", [16, -1, 7.0])
def test_searches_reject_a_gain_code_out_of_range_or_not_an_integer(gtrim):
    with pytest.raises(ValueError):
        trim.search_offset(Converter(0.0), gtrim)
    with pytest.raises(ValueError):
        trim.search_gain(Converter(0.0), 0, start=gtrim)


def test_measured_offset_has_the_converter_sign():
    assert trim.offset_mv(Converter(3.0)) == pytest.approx(3.0 - STEP_MV / 2, abs=1e-6)
    assert trim.offset_mv(Converter(-3.0)) == pytest.approx(-3.0 - STEP_MV / 2, abs=1e-6)


# Gain

def lsb_error_pct(converter, gtrim):
    return 100 * (10 / converter.ns_per_mv(gtrim) / 5.0 - 1)


@pytest.mark.parametrize("phase", [0.0, 0.125, 0.3, 0.8])
@pytest.mark.parametrize("gain_at_7", [0.84, 0.91, 0.97, 1.0, 1.04, 1.09, 1.15, 1.2])
def test_gain_search_puts_the_lsb_within_its_trim_budget(gain_at_7, phase):
    converter = Converter(STEP_MV / 2, gain_at_7, phase)
    code, weights, _ = trim.search_gain(converter, 0)
    assert abs(lsb_error_pct(converter, code)) <= 2.7
    assert code in weights
    assert len(converter.conversions) <= 3 * trim.PHASES


@pytest.mark.parametrize("phase_step", [0.25, -0.25])
def test_gain_search_holds_for_either_direction_of_the_phase_step(phase_step):
    for gain_at_7 in (0.86, 0.95, 1.03, 1.11):
        converter = Converter(STEP_MV / 2, gain_at_7, 0.4, phase_step=phase_step)
        code, _, _ = trim.search_gain(converter, 0)
        assert abs(lsb_error_pct(converter, code)) <= 2.7


def weight(fraction):
    return trim.Weight([15] * round(4 * fraction) + [14] * (4 - round(4 * fraction)))


def test_gain_search_keeps_the_fraction_nearer_one_half_in_either_order():
    assert trim.nearer_half(4, 5, {4: weight(0.75), 5: weight(0.5)}, guide=4.0) == 5
    assert trim.nearer_half(4, 5, {4: weight(0.5), 5: weight(0.25)}, guide=5.0) == 4


def test_gain_search_settles_a_tie_on_the_code_nearer_the_guide():
    weights = {4: weight(0.75), 5: weight(0.25)}
    assert trim.nearer_half(4, 5, weights, guide=4.3) == 4
    assert trim.nearer_half(4, 5, weights, guide=4.7) == 5


@pytest.mark.parametrize("periods", [17.3, 20.0, 22.6, 23.1, 25.9])
@pytest.mark.parametrize("first", [0.0, 0.37, 0.8])
def test_periods_from_magnitudes_bracket_the_time_difference(periods, first):
    magnitudes = [math.floor(periods + 0.5 - (first + k / 4) % 1) >> 1 for k in range(4)]
    low, high = trim.periods_from_magnitudes(magnitudes)
    assert low - 0.02 <= periods <= high + 0.02
    assert high - low < 2.1


def test_periods_from_magnitudes_fail_on_an_impossible_pattern():
    with pytest.raises(trim.TrimFailed):
        trim.periods_from_magnitudes([3, 9, 3, 9])


def test_guide_moves_the_right_way():
    # more time difference than 30 FC periods at 75 mV is a slow ramp, which needs a higher code
    nominal = 30 * trim.GUIDE_INPUT_MV / trim.GAIN_INPUT_MV
    def magnitudes(periods):
        return [math.floor(periods + 0.5 - k / 4) >> 1 for k in range(4)]
    assert abs(trim.guided_code(7, magnitudes(nominal)) - 7) < 0.7
    assert trim.guided_code(7, magnitudes(nominal * 1.09)) > 8
    assert trim.guided_code(7, magnitudes(nominal * 0.91)) < 6


def test_guide_fails_when_its_input_saturates():
    with pytest.raises(trim.TrimFailed):
        trim.guided_code(7, [15, 15, 15, 15])


@pytest.mark.parametrize("gain_at_7", [1.45, 0.7])
def test_gain_search_fails_when_the_ramp_is_out_of_range(gain_at_7):
    with pytest.raises(trim.TrimFailed):
        trim.search_gain(Converter(STEP_MV / 2, gain_at_7), 0)


def test_gain_search_fails_on_a_wrong_sign():
    with pytest.raises(trim.TrimFailed):
        trim.search_gain(Converter(200.0), 0)


# Procedure

@pytest.mark.parametrize("offset_mv", [-9.0, -2.1, 0.0, 1.3, 6.8])
@pytest.mark.parametrize("gain_at_7", [0.88, 1.0, 1.12])
@pytest.mark.parametrize("resolution_ns", [0.0, 0.3, 1.0])
def test_whole_procedure_within_24_conversions(offset_mv, gain_at_7, resolution_ns):
    converter = Converter(offset_mv, gain_at_7, phase=0.2, resolution_ns=resolution_ns)
    result = trim.run(converter)
    assert result.conversions == len(converter.conversions) <= 24
    assert (converter.otrim, converter.gtrim) == (result.otrim, result.gtrim)
    assert abs(converter.residual_mv()) <= STEP_MV
    assert abs(lsb_error_pct(converter, result.gtrim)) <= 2.7
