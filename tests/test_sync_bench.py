import math

import numpy as np
import pytest

from eadc import sync_bench
from eadc.sync_bench import Curve, Search

TAU_S = 50e-12


def exponential_curve(**handover):
    """A flop whose output comes tau ln(1e-10 / offset) after 100 ps."""
    offsets = (1e-10, 1e-11, 1e-12)
    times = tuple(100e-12 + TAU_S * math.log(1e-10 / offset) for offset in offsets)
    return Curve(offsets, times, (TAU_S,), **handover)


# Curves

def test_offset_inside_and_past_the_points():
    curve = exponential_curve()
    for when_s in (100e-12, 150e-12, 300e-12, 2e-9):
        assert curve.offset_at(when_s) == pytest.approx(1e-10 * math.exp(-(when_s - 100e-12) / TAU_S), rel=1e-9)
    assert curve.slope_at(2e-9) == pytest.approx(TAU_S)


def test_tail_takes_the_slower_of_slope_and_tau():
    slow = Curve(exponential_curve().offsets_s, exponential_curve().times_s, (2 * TAU_S,))
    last = slow.times_s[-1]
    assert slow.offset_at(last + 1e-9) == pytest.approx(1e-12 * math.exp(-1e-9 / (2 * TAU_S)), rel=1e-9)


def test_handover_gain_below_one_widens_only_past_the_handover():
    plain = exponential_curve()
    handed = exponential_curve(handover_s=1e-9, handover_gain=0.25)
    assert handed.offset_at(0.9e-9) == pytest.approx(plain.offset_at(0.9e-9))
    assert handed.offset_at(1.1e-9) == pytest.approx(4 * plain.offset_at(1.1e-9))
    assert exponential_curve(handover_s=1e-9, handover_gain=3.0).offset_at(1.1e-9) == pytest.approx(plain.offset_at(1.1e-9))


def test_offset_before_the_first_output_is_refused():
    with pytest.raises(ValueError):
        exponential_curve().offset_at(50e-12)


@pytest.mark.parametrize("offsets, times", [((1e-10,), (1e-10,)), ((1e-11, 1e-10), (1e-10, 2e-10)),
                                            ((1e-10, 1e-11), (2e-10, 1e-10)), ((1e-10, -1e-11), (1e-10, 2e-10))])
def test_curve_refuses_bad_points(offsets, times):
    with pytest.raises(ValueError):
        Curve(offsets, times, (TAU_S,))


def test_stage_window_known_answer():
    curve = exponential_curve()
    sample_s = 1e-9
    window = sync_bench.stage_window(curve, sample_s, 3e-15)
    assert window == pytest.approx(2 * curve.offset_at(sample_s) * 3e-15 / TAU_S, rel=1e-9)
    assert sync_bench.stage_window(curve, 2 * sample_s, 3e-15) < window


def test_mtbf_and_one_flop():
    assert sync_bench.mtbf_s(1e-20) == pytest.approx(1 / (1e-20 * 200e6 * 0.5e6))
    assert sync_bench.one_flop_mtbf_s(1e-10, 10.0) == pytest.approx(math.exp(10) / (1e-10 * 200e6 * 0.5e6))
    with pytest.raises(ValueError):
        sync_bench.mtbf_s(0.0)


# Search and outcome

@pytest.mark.parametrize("early_s, late_s", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_search_narrows_toward_the_balance(early_s, late_s):
    balance_s = 1.3e-9
    search = Search(early_s, late_s)
    for _ in range(40):
        beats = (search.middle_s < balance_s) == (early_s < late_s)
        search.record("early" if beats else "late")
    assert search.middle_s == pytest.approx(balance_s, abs=1e-18)
    assert (search.early_side(1e-12) < balance_s) == (early_s < late_s)
    width = search.width_s
    search.widen(1e-12)
    assert search.width_s == pytest.approx(width + 2e-12)


def test_outcome_levels():
    assert sync_bench.outcome(1.7, 1.8, "early") == "early"
    assert sync_bench.outcome(0.1, 1.8, "early") == "late"
    assert sync_bench.outcome(0.1, 1.8, "late") == "early"
    assert sync_bench.outcome(0.9, 1.8, "late") == "undecided"
    with pytest.raises(sync_bench.BenchError):
        sync_bench.outcome(float("nan"), 1.8, "early")


# Growth

def test_growth_tau_of_an_exponential():
    time_s = np.linspace(0, 2e-9, 4001)
    tau, decades, spread = sync_bench.growth_tau(time_s, 1e-7 * np.exp(time_s / 100e-12))
    assert tau == pytest.approx(100e-12, rel=1e-3)
    assert decades > 2 and spread < 1.01


def test_growth_tau_refuses_a_line():
    time_s = np.linspace(0, 2e-9, 4001)
    tau, _, _ = sync_bench.growth_tau(time_s, 1e-7 + 1e-2 * time_s / 1e-9)
    assert tau is None
