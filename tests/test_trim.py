import math
from types import SimpleNamespace

import pytest

from eadc import measure, trim

STEP_MV = 0.36


class Converter:
    """A behavioural converter: offset trimmed in steps of (2 code + 1) half-units, gain 3 % a GTRIM code,
    FC phase a quarter period further each conversion, the count shifted by half an FC period."""

    def __init__(self, offset_mv, gain_at_7=1.0):
        self.offset_mv, self.gain_at_7 = offset_mv, gain_at_7
        self.otrim, self.gtrim, self.conversions = 0, 7, []

    def set_trim(self, otrim, gtrim):
        self.otrim, self.gtrim = otrim, gtrim

    def convert(self, vinp, vinm):
        residual = self.offset_mv - (2 * self.otrim + 1) * STEP_MV / 2
        # the time per mV falls as GTRIM raises the ramp current
        ns_per_mv = 2.0 * self.gain_at_7 * (0.80 + 0.03 * 7) / (0.80 + 0.03 * self.gtrim)
        dt_ns = ns_per_mv * ((vinp - vinm) * 1000 - residual)
        phase = (len(self.conversions) % 4) / 4
        count = min(max(math.floor(abs(dt_ns) / 5 + 0.5 - phase) + 0, 0), 31)
        sign = measure.SIGN_ABOVE if dt_ns > 0 else measure.SIGN_BELOW
        result = SimpleNamespace(sign=sign, magnitude=count >> 1, dt_s=dt_ns * 1e-9)
        self.conversions.append(result)
        return result


@pytest.mark.parametrize("offset_mv", [-7.3, -0.1, 0.2, 4.4, 9.9])
def test_offset_search_leaves_at_most_one_step(offset_mv):
    converter = Converter(offset_mv)
    code = trim.search_offset(converter, 7)
    residual = offset_mv - (2 * code + 1) * STEP_MV / 2
    assert 0 <= residual < 2 * STEP_MV / 2 + 1e-9
    assert len(converter.conversions) == 6


def test_offset_search_fails_at_the_end_of_its_range():
    with pytest.raises(trim.TrimFailed):
        trim.search_offset(Converter(14.0), 7)
    with pytest.raises(trim.TrimFailed):
        trim.search_offset(Converter(-14.0), 7)


def test_measured_offset_has_the_converter_sign():
    assert trim.offset_mv(Converter(3.0)) == pytest.approx(3.0 - STEP_MV / 2, abs=1e-6)
    assert trim.offset_mv(Converter(-3.0)) == pytest.approx(-3.0 - STEP_MV / 2, abs=1e-6)


@pytest.mark.parametrize("gain_at_7, expected", [(1.0, 7), (1.09, 10), (0.91, 4)])
def test_gain_search_lands_on_the_code_that_makes_the_lsb(gain_at_7, expected):
    converter = Converter(STEP_MV / 2, gain_at_7)
    code, fraction = trim.search_gain(converter, 0)
    assert abs(code - expected) <= 1
    assert 0.25 <= fraction <= 0.75


def test_gain_search_fails_when_the_ramp_is_out_of_range():
    with pytest.raises(trim.TrimFailed):
        trim.search_gain(Converter(STEP_MV / 2, 1.4), 0)


def test_whole_procedure_counts_its_conversions():
    converter = Converter(2.2, 1.05)
    result = trim.run(converter)
    assert result.conversions == len(converter.conversions)
    assert 12 + 4 * trim.PHASES <= result.conversions <= 12 + 5 * trim.PHASES
    assert (converter.otrim, converter.gtrim) == (result.otrim, result.gtrim)
