import math

import numpy as np
import pytest

from eadc import measure

SLOPE_V_PER_S = 0.5e6
VDD = 1.8


def comparator_output(vin, slope=SLOPE_V_PER_S, delay=30e-9, points=20001, stop=1e-6):
    """An ideal ramp from 0 at t = 0 and a comparator that goes high delay after it crosses vin."""
    time = np.linspace(0, stop, points)
    trip = vin / slope + delay
    return time, np.where(time > trip, VDD, 0.0), trip


def edge(vin, **ramp):
    time, output, _ = comparator_output(vin, **ramp)
    return measure.first_crossing(time, output, VDD / 2, 0, 1e-6)


# Edges

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, [0.0, 1.0, 1.0], 0.25)[0] == pytest.approx(0.25)
    assert measure.crossings(time, [1.0, 0.0, 0.0], 0.25, rising=False)[0] == pytest.approx(0.75)
    assert len(measure.crossings(time, [1.0, 0.0, 0.0], 0.25)) == 0


def test_edge_of_known_ramp():
    time, output, trip = comparator_output(0.3)
    assert measure.first_crossing(time, output, VDD / 2, 0, 1e-6) == pytest.approx(trip, abs=1e-10)
    assert measure.first_crossing(time, output, VDD / 2, trip + 1e-9, 1e-6) is None


def test_value_between_and_at_samples():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    level = np.array([0.0, 1.8, 0.6, 0.6])
    assert measure.value_at(time, level, 0.5e-9) == pytest.approx(0.9)
    assert measure.value_at(time, level, 2.5e-9) == pytest.approx(0.9)
    assert measure.value_at(time, level, 1e-9) == pytest.approx(1.8)
    assert measure.value_at(time, level, 0.0) == 0.0 and measure.value_at(time, level, 4e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("when", [-1e-12, 4.001e-9, 1.0])
def test_value_outside_the_samples_fails(when):
    with pytest.raises(ValueError):
        measure.value_at([0.0, 1e-9, 3e-9, 4e-9], [0.0, 1.8, 0.6, 0.6], when)


@pytest.mark.parametrize("time, value", [([], []), ([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, float("nan")]),
                                         ([1.0, 0.0], [0.0, 1.0]), ("garbled", "input")])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


# Time difference, offset, LSB

def test_time_difference_sign_and_size():
    plus, minus = edge(0.305), edge(0.300)
    assert measure.time_difference(plus, minus) == pytest.approx(10e-9, rel=1e-3)
    assert measure.time_difference(minus, plus) == pytest.approx(-10e-9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.time_difference(None, minus)


def test_offset_of_shifted_comparator():
    # A VINP comparator that trips 3 mV late reads as +3 mV of offset: dT(0) = 6 ns at 2 ns/mV.
    late = 3e-3 / SLOPE_V_PER_S
    dt_zero = edge(0.300, delay=30e-9 + late) - edge(0.300)
    dt_step = edge(0.310, delay=30e-9 + late) - edge(0.300)
    assert measure.zero_crossing_mv(0.0, dt_zero, 10.0, dt_step) == pytest.approx(-3.0, abs=0.01)
    early = -late
    dt_zero = edge(0.300, delay=30e-9 + early) - edge(0.300)
    dt_step = edge(0.310, delay=30e-9 + early) - edge(0.300)
    assert measure.zero_crossing_mv(0.0, dt_zero, 10.0, dt_step) == pytest.approx(3.0, abs=0.01)


def test_offset_needs_two_distinct_points():
    with pytest.raises(ValueError):
        measure.zero_crossing_mv(0.0, 1e-9, 0.0, 2e-9)


def test_lsb_of_matched_and_fast_ramps():
    low, high = edge(0.230) - edge(0.300), edge(0.370) - edge(0.300)
    assert measure.lsb_mv(-70.0, low, 70.0, high) == pytest.approx(5.0, rel=1e-3)
    # Twice the slope halves dT per mV, so one LSB needs twice the input.
    fast = dict(slope=2 * SLOPE_V_PER_S)
    low, high = edge(0.230, **fast) - edge(0.300, **fast), edge(0.370, **fast) - edge(0.300, **fast)
    assert measure.lsb_mv(-70.0, low, 70.0, high) == pytest.approx(10.0, rel=1e-3)


def test_lsb_rejects_swapped_inputs_and_edges():
    low, high = edge(0.230) - edge(0.300), edge(0.370) - edge(0.300)
    with pytest.raises(ValueError):
        measure.lsb_mv(70.0, high, -70.0, low)
    with pytest.raises(ValueError):
        measure.lsb_mv(-70.0, high, 70.0, low)


# Code words

def test_word_index_and_ideal_word():
    assert measure.word_index("01", 3) == 3.5
    assert measure.word_index("10", 3) == -3.5
    assert measure.word_index("11", 0) == 0.0
    assert measure.word_index("00", 0) is None
    assert measure.ideal_word(7.5) == ("01", 1)
    assert measure.ideal_word(-7.5) == ("10", 1)
    assert measure.ideal_word(200.0) == ("01", 15)
    with pytest.raises(ValueError):
        measure.word_index("2", 0)
    with pytest.raises(ValueError):
        measure.word_index("01", 16)
    with pytest.raises(ValueError):
        measure.ideal_word(math.nan)


def test_code_error_counts_steps_and_signs():
    assert not measure.code_error(37.5, "01", 7)
    assert not measure.code_error(37.5, "01", 8)
    assert measure.code_error(37.5, "01", 9)
    assert measure.code_error(37.5, "10", 7)
    assert measure.code_error(2.5, "10", 0)
    assert measure.code_error(2.5, "00", 0)
    assert measure.code_error(2.5, "11", 0)
    assert not measure.code_error(("10", 15), "10", 15)
    assert measure.code_error(("10", 15), "01", 15)
    assert measure.code_error(("00", 0), "01", 8)


def test_bits_most_significant_first():
    assert measure.bits([1.8, 1.8, 0.0, 1.8], VDD) == "1101"
    assert measure.bits([1.8, 0.0, 1.8, 1.8], VDD) == "1011"
    assert int(measure.bits([0.0, 1.8, 1.8, 1.8, 0.0, 0.05], VDD)[2:], 2) == 12
    with pytest.raises(ValueError):
        measure.bits([1.8, 0.9], VDD)


def test_transitions_of_known_staircase():
    inputs = [0.0, 2.0, 4.0, 6.0, 8.0]
    assert measure.transitions(inputs, [0, 0, 1, 1, 2]) == [(3.0, 0, 1), (7.0, 1, 2)]
    with pytest.raises(ValueError):
        measure.transitions(inputs[::-1], [0, 0, 1, 1, 2])
    with pytest.raises(ValueError):
        measure.transitions(inputs, [0, 1])


# Supply current

def test_average_of_known_pulse_train():
    time = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 4.0])
    current = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    assert measure.average(time, current, 0.0, 4.0) == pytest.approx(1.5)
    assert measure.average(time, current, 1.2, 1.8) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        measure.average(time, current, 0.0, 5.0)
