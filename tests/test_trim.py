import math
from types import SimpleNamespace

import numpy as np
import pytest

from eadc import measure, pins, trim

STEP_MV = 0.36
# The specification's limit on offset after trim
OFFSET_LIMIT_MV = 2.0


class Converter:
    """A behavioural converter: offset trimmed in steps of (2 code + 1) half-units and moved by each GTRIM
    code away from 7, gain 3 % of 0.8 uA a GTRIM code, FC phase a quarter period further each conversion
    from a start phase, the count shifted by half an FC period, and an equal word for edges closer than the
    detector's resolution. Seeded noise, referred to the input, moves each conversion's comparator decision."""

    def __init__(self, offset_mv, gain_at_7=1.0, phase=0.0, resolution_ns=0.0, phase_step=0.25,
                 offset_per_gtrim_mv=0.0, noise_mv=0.0, seed=0):
        self.offset_mv, self.gain_at_7 = offset_mv, gain_at_7
        self.phase, self.resolution_ns, self.phase_step = phase, resolution_ns, phase_step
        self.offset_per_gtrim_mv, self.noise_mv = offset_per_gtrim_mv, noise_mv
        self.random = np.random.default_rng(seed)
        self.otrim, self.gtrim, self.conversions = 0, 7, []

    def set_trim(self, otrim, gtrim):
        self.otrim, self.gtrim = pins.check_codes(otrim, gtrim)

    def ns_per_mv(self, gtrim=None):
        code = self.gtrim if gtrim is None else gtrim
        return 2.0 * self.gain_at_7 * (0.80 + 0.03 * 7) / (0.80 + 0.03 * code)

    def residual_mv(self, otrim=None, gtrim=None):
        code = self.otrim if otrim is None else otrim
        gain_code = self.gtrim if gtrim is None else gtrim
        return self.offset_mv + self.offset_per_gtrim_mv * (gain_code - 7) - (2 * code + 1) * STEP_MV / 2

    def convert(self, vinp, vinm):
        noise = self.random.normal(0.0, self.noise_mv) if self.noise_mv else 0.0
        dt_ns = self.ns_per_mv() * ((vinp - vinm) * 1000 - self.residual_mv() + noise)
        phase = (self.phase + len(self.conversions) * self.phase_step) % 1
        count = min(max(math.floor(abs(dt_ns) / 5 + 0.5 - phase), 0), 31)
        if abs(dt_ns) < self.resolution_ns:
            sign = measure.SIGN_EQUAL
        else:
            sign = measure.SIGN_ABOVE if dt_ns > 0 else measure.SIGN_BELOW
        result = SimpleNamespace(sign=sign, magnitude=count >> 1, dt_s=dt_ns * 1e-9)
        self.conversions.append(result)
        return result


class Scripted:
    """Sign words at zero input from a script: each OTRIM code reads its listed sides in turn, then its last
    one for ever."""

    def __init__(self, sides):
        self.sides = {code: list(values) for code, values in sides.items()}
        self.otrim, self.conversions = None, []

    def set_trim(self, otrim, gtrim):
        self.otrim, _ = pins.check_codes(otrim, gtrim)

    def convert(self, vinp, vinm):
        queue = self.sides[self.otrim]
        side = queue.pop(0) if len(queue) > 1 else queue[0]
        self.conversions.append(self.otrim)
        return SimpleNamespace(sign={-1: measure.SIGN_BELOW, 0: measure.SIGN_EQUAL, 1: measure.SIGN_ABOVE}[side])


# Budget

def test_budget_stops_before_the_conversion_past_it():
    converter = Converter(0.0)
    counted = trim.Budget(converter)
    for _ in range(trim.CONVERSION_BUDGET):
        counted.convert(pins.VREF, pins.VREF)
    with pytest.raises(trim.TrimFailed, match="more than its 24 conversions"):
        counted.convert(pins.VREF, pins.VREF)
    assert trim.CONVERSION_BUDGET == 24
    assert counted.used == len(converter.conversions) == 24


def test_trim_past_its_budget_fails_without_a_25th_conversion():
    # 2 mV per gain code moves the crossing from OTRIM 10 to -7 between the searches, so the second offset
    # search walks past the budget inside the OTRIM range (it would take 44 conversions in all).
    converter = Converter(4.0, gain_at_7=0.86, offset_per_gtrim_mv=2.0)
    with pytest.raises(trim.TrimFailed, match="more than its 24 conversions"):
        trim.run(converter)
    assert len(converter.conversions) == trim.CONVERSION_BUDGET


# Offset

@pytest.mark.parametrize("offset_mv", [-7.3, -0.1, 0.2, 4.4, 9.9])
def test_offset_search_without_equal_word_keeps_the_highest_code_below(offset_mv):
    converter = Converter(offset_mv)
    code = trim.search_offset(converter, 7)
    assert 0 <= converter.residual_mv(code) < STEP_MV
    assert len(converter.conversions) == 6


@pytest.mark.parametrize("offset_mv", [-7.3, -0.1, 0.2, 4.4, 9.9])
def test_offset_search_keeps_the_first_equal_code(offset_mv):
    # 1 ns of resolution at 2 ns/mV is +/-0.5 mV, wider than a step
    converter = Converter(offset_mv, resolution_ns=1.0)
    code = trim.search_offset(converter, 7)
    assert abs(2 * converter.residual_mv(code)) < 1.0
    assert converter.conversions[-1].sign == measure.SIGN_EQUAL
    assert len(converter.conversions) <= 6


@pytest.mark.parametrize("start, offset_mv", [(5, 2.2), (5, 1.1), (5, 3.0), (-3, -3.1), (0, 0.3), (0, -0.3)])
def test_offset_recheck_keeps_the_highest_code_below(start, offset_mv):
    converter = Converter(offset_mv)
    code = trim.recheck_offset(converter, 7, start)
    assert 0 <= converter.residual_mv(code) < STEP_MV
    # the start, each code of the walk up to the change of sign, and the kept code a second time
    walked = code + 1 - start if converter.residual_mv(start) > 0 else start - code
    assert len(converter.conversions) == 1 + walked + 1


@pytest.mark.parametrize("start, offset_mv", [(5, 2.2), (5, 1.1), (-3, -3.1)])
def test_offset_recheck_keeps_a_code_that_reads_equal(start, offset_mv):
    converter = Converter(offset_mv, resolution_ns=1.0)
    code = trim.recheck_offset(converter, 7, start)
    assert abs(2 * converter.residual_mv(code)) < 1.0
    assert [result.sign for result in converter.conversions[-2:]] == [measure.SIGN_EQUAL] * 2


def test_offset_recheck_reads_the_kept_code_twice_when_both_agree():
    converter = Scripted({3: [-1], 4: [1]})
    assert trim.recheck_offset(converter, 7, 3) == 3
    assert converter.conversions == [3, 4, 3]


def test_offset_recheck_takes_the_majority_of_three_reads():
    # 3 reads above twice after its first reading below, so the walk turns back to 2
    converter = Scripted({3: [-1, 1, 1], 4: [1], 2: [-1]})
    assert trim.recheck_offset(converter, 7, 3) == 2
    assert converter.conversions == [3, 4, 3, 3, 2, 2]
    # 3 reads below, above, below: two of three confirm it
    converter = Scripted({3: [-1, 1, -1], 4: [1]})
    assert trim.recheck_offset(converter, 7, 3) == 3
    assert converter.conversions == [3, 4, 3, 3]


def test_offset_recheck_from_a_start_that_reads_equal():
    converter = Scripted({2: [0]})
    assert trim.recheck_offset(converter, 7, 2) == 2
    assert converter.conversions == [2, 2]
    # an equal read that the next two overrule starts the walk
    converter = Scripted({2: [0, 1, 1], 1: [-1]})
    assert trim.recheck_offset(converter, 7, 2) == 1
    assert converter.conversions == [2, 2, 2, 1, 1]


def test_offset_recheck_walking_down():
    converter = Scripted({3: [1], 2: [1], 1: [-1]})
    assert trim.recheck_offset(converter, 7, 3) == 1
    assert converter.conversions == [3, 2, 1, 1]


@pytest.mark.parametrize("offset_mv", [14.0, -14.0])
def test_offset_searches_fail_at_either_end_of_their_range(offset_mv):
    with pytest.raises(trim.TrimFailed):
        trim.search_offset(Converter(offset_mv), 7)
    with pytest.raises(trim.TrimFailed):
        trim.recheck_offset(Converter(offset_mv), 7, 0)


@pytest.mark.parametrize("start", [32, -33, 1.5, "3", True])
def test_offset_recheck_rejects_a_start_out_of_range_or_not_an_integer(start):
    with pytest.raises(ValueError):
        trim.recheck_offset(Converter(0.0), 7, start)


@pytest.mark.parametrize("gtrim", [16, -1, 7.0])
def test_searches_reject_a_gain_code_out_of_range_or_not_an_integer(gtrim):
    with pytest.raises(ValueError):
        trim.search_offset(Converter(0.0), gtrim)
    with pytest.raises(ValueError):
        trim.recheck_offset(Converter(0.0), gtrim, 0)
    with pytest.raises(ValueError):
        trim.search_gain(Converter(0.0), 0, start=gtrim)


def test_measured_offset_has_the_converter_sign():
    assert trim.offset_mv(Converter(3.0)) == pytest.approx(3.0 - STEP_MV / 2, abs=1e-6)
    assert trim.offset_mv(Converter(-3.0)) == pytest.approx(-3.0 - STEP_MV / 2, abs=1e-6)


# Gain

def lsb_error_pct(converter, gtrim):
    return 100 * (10 / converter.ns_per_mv(gtrim) / 5.0 - 1)


def periods_at_gain_input(converter, gtrim):
    return converter.ns_per_mv(gtrim) * (trim.GAIN_INPUT_MV - converter.residual_mv(0, gtrim)) / 5


@pytest.mark.parametrize("phase", [0.0, 0.125, 0.3, 0.8])
@pytest.mark.parametrize("gain_at_7", [0.84, 0.91, 0.97, 1.0, 1.04, 1.09, 1.15, 1.2])
def test_gain_search_puts_the_lsb_within_its_trim_budget(gain_at_7, phase):
    converter = Converter(STEP_MV / 2, gain_at_7, phase)
    code, weights, _ = trim.search_gain(converter, 0)
    assert abs(lsb_error_pct(converter, code)) <= 2.7
    assert code in weights
    assert len(converter.conversions) <= trim.GUIDE_CONVERSIONS + 3 * trim.PHASES
    if 0 < weights[code].fraction < 1:
        assert abs(periods_at_gain_input(converter, code) - 30) < 0.5


@pytest.mark.parametrize("phase_step", [0.25, -0.25])
def test_gain_search_holds_for_either_direction_of_the_phase_step(phase_step):
    for gain_at_7 in (0.86, 0.95, 1.03, 1.11):
        converter = Converter(STEP_MV / 2, gain_at_7, 0.4, phase_step=phase_step)
        code, _, _ = trim.search_gain(converter, 0)
        assert abs(lsb_error_pct(converter, code)) <= 2.7


def test_weighing_stops_once_it_reads_both_sides_of_the_transition():
    # 29.6 periods at 75 mV: phase 0 counts 30 and reads 15, phase 0.25 counts 29 and reads 14
    converter = Converter(STEP_MV / 2, gain_at_7=29.6 / 30, phase=0.0)
    weight = trim.weigh_gain(converter, 0, 7, enough=trim.mixed)
    assert weight.magnitudes == [15, 14] and weight.fraction == 0.5
    weight = trim.weigh_gain(converter, 0, 7)
    assert len(weight.magnitudes) == trim.PHASES
    # a saturated code is read at every phase
    converter = Converter(STEP_MV / 2, gain_at_7=1.1)
    assert trim.weigh_gain(converter, 0, 7, enough=trim.mixed).magnitudes == [15] * trim.PHASES


def test_guide_reads_more_only_while_it_is_wide():
    # 23.6 periods at 57.5 mV read 12 and then 11, which pins the code within 1.5
    converter = Converter(STEP_MV / 2, gain_at_7=23.6 / 23, phase=0.0)
    assert trim.read_guide(converter, 0, 7) == [12, 11]
    # 23 periods read 11 at every phase, and two or three of them leave more than 2.5 codes open
    converter = Converter(STEP_MV / 2, gain_at_7=1.0, phase=0.0)
    assert trim.read_guide(converter, 0, 7) == [11] * 4
    low, high = trim.needed_codes(7, [11] * 4, trim.GUIDE_INPUT_MV)
    assert low < 7 < high


def weight(fraction):
    return trim.Weight([15] * round(4 * fraction) + [14] * (4 - round(4 * fraction)))


def test_gain_search_keeps_the_fraction_nearer_one_half_in_either_order():
    assert trim.nearer_half(4, 5, {4: weight(0.75), 5: weight(0.5)}, estimate=4.0) == 5
    assert trim.nearer_half(4, 5, {4: weight(0.5), 5: weight(0.25)}, estimate=5.0) == 4


def test_gain_search_settles_a_tie_on_the_code_nearer_the_estimate():
    for weights in ({4: weight(0.75), 5: weight(0.25)}, {4: weight(1.0), 5: weight(0.0)}):
        assert trim.nearer_half(4, 5, weights, estimate=4.3) == 4
        assert trim.nearer_half(4, 5, weights, estimate=4.7) == 5


@pytest.mark.parametrize("periods", [17.3, 20.0, 22.6, 23.1, 25.9])
@pytest.mark.parametrize("first", [0.0, 0.37, 0.8])
def test_periods_from_magnitudes_bracket_the_time_difference(periods, first):
    magnitudes = [math.floor(periods + 0.5 - (first + k / 4) % 1) >> 1 for k in range(4)]
    low, high = trim.periods_from_magnitudes(magnitudes)
    assert low - 0.02 <= periods <= high + 0.02
    assert high - low < 2.1


def test_saturated_magnitudes_set_no_upper_end():
    low, high = trim.periods_from_magnitudes([15, 15, 15, 15])
    assert 30.2 <= low <= 30.3 and high == math.inf
    assert trim.periods_from_magnitudes([15, 14, 15, 15])[1] < 31


def test_periods_from_magnitudes_fail_on_an_impossible_pattern():
    with pytest.raises(trim.TrimFailed):
        trim.periods_from_magnitudes([3, 9, 3, 9])


@pytest.mark.parametrize("conversions", [trim.GUIDE_CONVERSIONS, 4])
@pytest.mark.parametrize("gain_at_7", [0.86, 0.93, 1.0, 1.07, 1.16])
@pytest.mark.parametrize("first", [0.0, 0.3, 0.55, 0.9])
def test_needed_codes_hold_the_code_for_30_periods(conversions, gain_at_7, first):
    # the code whose ramp current is gain_at_7 times that of code 7 puts 75 mV at 30 periods
    needed = (gain_at_7 * (0.80 + 0.03 * 7) - 0.80) / 0.03
    periods = 2 * gain_at_7 * trim.GUIDE_INPUT_MV / 5
    magnitudes = [math.floor(periods + 0.5 - (first + k / 4) % 1) >> 1 for k in range(conversions)]
    low, high = trim.needed_codes(7, magnitudes, trim.GUIDE_INPUT_MV)
    assert low - 0.05 <= needed <= high + 0.05
    # two readings a quarter period apart pin the guide input's time difference within 2.5 periods, four
    # within 1.5, and a period there is 75 / 57.5 / 30 of the current at code 7, or 1.47 codes
    periods_wide = 2.5 if conversions == 2 else 1.5
    assert high - low < periods_wide * trim.GAIN_INPUT_MV / trim.GUIDE_INPUT_MV / 30 * (0.80 + 0.03 * 7) / 0.03
    assert trim.guided_code(7, magnitudes) == pytest.approx((low + high) / 2)


def test_guide_moves_the_right_way():
    # more time difference than 30 FC periods at 75 mV is a slow ramp, which needs a higher code
    nominal = 30 * trim.GUIDE_INPUT_MV / trim.GAIN_INPUT_MV
    def magnitudes(periods):
        return [math.floor(periods + 0.5 - k / 4) >> 1 for k in range(trim.GUIDE_CONVERSIONS)]
    assert trim.guided_code(7, magnitudes(nominal * 1.12)) > 8
    assert trim.guided_code(7, magnitudes(nominal * 0.88)) < 6


def test_guide_fails_when_its_input_saturates():
    with pytest.raises(trim.TrimFailed):
        trim.guided_code(7, [15, 15])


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
    assert abs(converter.residual_mv()) <= max(STEP_MV, resolution_ns / 2)
    assert abs(lsb_error_pct(converter, result.gtrim)) <= 2.7


@pytest.mark.parametrize("offset_per_gtrim_mv", [-0.1, 0.1])
@pytest.mark.parametrize("gain_at_7", [0.86, 1.16])
def test_whole_procedure_follows_the_offset_that_the_gain_code_moves(offset_per_gtrim_mv, gain_at_7):
    converter = Converter(1.3, gain_at_7, phase=0.6, offset_per_gtrim_mv=offset_per_gtrim_mv)
    result = trim.run(converter)
    assert abs(result.gtrim - 7) >= 4
    assert abs(converter.residual_mv()) < STEP_MV
    assert result.conversions <= 24


def population(count, noise_mv, seed):
    """Seeded parts: untrimmed offset 2.5 mV sigma, gain spread over most of the GTRIM range, FC phase
    uniform, and 0.05 mV sigma of offset moved per gain code."""
    random = np.random.default_rng(seed)
    for index in range(count):
        yield Converter(random.normal(0.0, 2.5), random.uniform(0.86, 1.16), random.uniform(0.0, 1.0),
                        offset_per_gtrim_mv=random.normal(0.0, 0.05), noise_mv=noise_mv, seed=seed + index)


def trim_population(noise_mv, count=1000, seed=20):
    offsets, conversions, failures = [], [], []
    for converter in population(count, noise_mv, seed):
        try:
            result = trim.run(converter)
        except trim.TrimFailed as failure:
            failures.append(str(failure))
            continue
        offsets.append(converter.residual_mv())
        conversions.append(result.conversions)
    return offsets, conversions, failures


def test_every_part_of_a_quiet_population_trims_inside_the_budget(record_property):
    offsets, conversions, failures = trim_population(0.0)
    record_property("figure", f"noiseless: conversions {min(conversions)} to {max(conversions)}, "
                              f"mean {np.mean(conversions):.1f}, worst trimmed offset {max(map(abs, offsets)):.3f} mV")
    assert failures == []
    assert max(conversions) <= trim.CONVERSION_BUDGET
    assert max(map(abs, offsets)) < STEP_MV


@pytest.mark.parametrize("noise_mv", [
    0.2,
    0.5,
    pytest.param(1.0, marks=pytest.mark.xfail(strict=False, reason=(
        "at 1 mV rms of decision noise, nearly three OTRIM steps, a misled bisection and one wrong reading "
        "of the second search's start code send its walk away from the crossing, and the confirmed code then "
        "lies more than 2 mV from it"))),
])
def test_trimmed_offset_with_decision_noise(noise_mv, record_property):
    offsets, conversions, failures = trim_population(noise_mv)
    assert offsets, "no part of the population finished its trim"
    worst = max(map(abs, offsets))
    record_property("figure", f"{noise_mv:g} mV rms: worst trimmed offset {worst:.3f} mV over {len(offsets)} "
                              f"trimmed parts, {len(failures)} of {len(offsets) + len(failures)} failed their trim, "
                              f"conversions up to {max(conversions)}")
    assert worst <= OFFSET_LIMIT_MV
