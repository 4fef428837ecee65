from pathlib import Path

import pytest

from eadc import agree_bench, model
from eadc.tester import Conversion

CASES = Path(__file__).parent / "cases" / "model"


# Block parameters

def test_parameters_of_a_block_run():
    text = (CASES / "blocks_tt.txt").read_text()
    nominal, parameters = model.parameters_from(text, (-32, 0, 31))
    assert nominal == 7
    assert parameters.release_delay_ns == pytest.approx(4.616, abs=0.01)
    assert len(parameters.slope_v_per_ns_plus) == 16 and len(parameters.otrim_offset_v) == 64
    # slopes rise with the gain code, and code 7 is the one nearest 0.5 V/us
    assert parameters.slope_v_per_ns_plus == sorted(parameters.slope_v_per_ns_plus)
    slopes = parameters.slope_v_per_ns_minus
    assert min(range(16), key=lambda code: abs(slopes[code] - 5e-4)) == 7
    # OTRIM offsets: code 0 is the reference, the ends as measured, linear between
    table = parameters.otrim_offset_v
    assert table[32] == 0.0
    assert table[0] == pytest.approx(0.28964 - 0.2996, abs=1e-9)
    assert table[63] == pytest.approx(0.30926 - 0.2996, abs=1e-9)
    assert table[16] == pytest.approx(table[0] / 2, abs=1e-9)
    # the delay at VREF holds the edge at VREF of the nominal code
    assert 40 < parameters.delay_ns[0] < 80 and parameters.delay_ns[0] == pytest.approx(parameters.delay_ns[1], abs=0.1)


def test_missing_block_figure_fails():
    text = (CASES / "blocks_tt.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("edge_m_high"))
    with pytest.raises(KeyError):
        model.parameters_from(cut, (-32, 0, 31))
    with pytest.raises(ValueError):
        model.parameters_from("garbled\n", (-32, 0, 31))


def test_parameter_file_lists_every_field():
    _, parameters = model.parameters_from((CASES / "blocks_tt.txt").read_text(), (-32, 0, 31))
    lines = parameters.text().splitlines()
    assert [line.split()[0] for line in lines] == [
        "release_delay_ns", "ramp_top_v", "pedestal_v", "offset_v", "delay_ns", "delay_ns_per_v",
        "slope_v_per_ns_plus", "slope_v_per_ns_minus", "otrim_offset_v"]
    assert len(lines[-1].split()) == 65


def test_line_fit_and_interpolation():
    value, slope = model.line_fit([(0.2, 1.0), (0.3, 2.0), (0.4, 3.0)], 0.3)
    assert (value, slope) == (pytest.approx(2.0), pytest.approx(10.0))
    value, slope = model.line_fit([(0.4, 3.0), (0.2, 1.0)], 0.0)
    assert (value, slope) == (pytest.approx(-1.0), pytest.approx(10.0))
    with pytest.raises(ValueError):
        model.line_fit([(0.3, 1.0)], 0.3)
    with pytest.raises(ValueError):
        model.line_fit([(0.3, 1.0), (0.3, 2.0)], 0.3)
    assert model.interpolate({-2: -4.0, 0: 0.0, 2: 2.0}, range(-2, 3)) == [-4.0, -2.0, 0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        model.interpolate({0: 0.0, 2: 2.0}, range(-1, 3))


# Stimulus

def test_stimulus_bits_and_change_times():
    plan = [(0.3, 0.3, 7, 0), (0.31, 0.29, 15, -1)]
    text = model.stimulus(plan, first_fs_s=3.25e-6)
    lines = [line.split() for line in text.splitlines()]
    assert all(len(line) == 1 + 2 + 4 + 6 + 32 for line in lines)
    # the second case arrives 250 ns before its release, at 3.25 + 2 * 2 - 0.25 us
    changed = [line for line in lines if line[3:7] == ["1s"] * 4]
    assert float(changed[0][0]) == pytest.approx(7.0e-6)
    # GTRIM 15, OTRIM -1 in two's complement, VINP 0.31 V as 15500 codes of 20 uV, most significant first
    first = changed[0]
    assert first[7:13] == ["1s"] * 6
    assert int("".join(level[0] for level in first[13:29]), 2) == 15500
    assert int("".join(level[0] for level in first[29:45]), 2) == 14500
    with pytest.raises(ValueError):
        model.stimulus([(1.4, 0.3, 7, 0)], first_fs_s=3.25e-6)


def test_stimulus_never_changes_on_a_fref_edge():
    with pytest.raises(ValueError):
        model.stimulus([(0.3, 0.3, 7, 0)], first_fs_s=3.5e-6)


# Model output

VCD = """$timescale 1 ps $end
$var wire 1 ! pulsep $end
$var wire 1 " pulsem $end
$var wire 1 # ramp_rst $end
$var wire 1 $ dv $end
$var wire 1 % sign1 $end
$var wire 1 & sign0 $end
$var wire 1 ' mag3 $end
$var wire 1 ( mag2 $end
$var wire 1 ) mag1 $end
$var wire 1 * mag0 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
0$
0%
0&
0'
0(
0)
0*
$end
#1000000
0#
#1700000
1!
#1712345
1"
#2000000
0!
0"
1#
#2500000
0%
1&
1)
#3000000
0#
1$
#3400000
1"
#3600000
1!
#4000000
0!
0"
1#
#4500000
1%
0&
0)
1*
#5000000
0#
#5500000
0$
"""


def test_fc_phase_reaches_the_oscillator_in_degrees():
    # d_osc reads init_phase in degrees, so a quarter period is 90 and not 0.25
    assert "init_phase=90 " in model.model_deck(1e-6, 200e6, fc_phase=0.25)
    assert "init_phase=270 " in model.model_deck(1e-6, 200e6, fc_phase=1.75)
    assert "init_phase=0 " in model.model_deck(1e-6, 200e6)


def test_conversions_from_the_model_output():
    changes = model.read_vcd(VCD)
    plan = [(0.31, 0.3, 7, 0), (0.29, 0.3, 7, 0)]
    first, second = model.conversions_from(changes, plan, lead_conversions=0)
    assert first.start_s == pytest.approx(1e-6)
    assert first.dt_s == pytest.approx(-12.345e-9)
    assert (first.sign, first.magnitude, first.data_valid) == ("01", 2, True)
    assert second.dt_s == pytest.approx(200e-9)
    assert (second.sign, second.magnitude) == ("10", 1)
    assert (second.vinp, second.vinm) == (0.29, 0.3)


def test_too_few_releases_fail():
    changes = model.read_vcd(VCD)
    with pytest.raises(ValueError):
        model.conversions_from(changes, [(0.3, 0.3, 7, 0)] * 3, lead_conversions=0)


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1 ps $end", ""),
    VCD.replace("#2500000", "#2500000\ngarbled"),
    VCD.replace("$enddefinitions $end", ""),
    "",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(ValueError):
        model.read_vcd(text)


def test_level_between_changes():
    changes = [(0.0, "0"), (1e-6, "1"), (2e-6, "x")]
    assert model.level_at(changes, 0.5e-6) == 0
    assert model.level_at(changes, 1e-6) == 1
    with pytest.raises(ValueError):
        model.level_at(changes, 3e-6)
    with pytest.raises(ValueError):
        model.level_at(changes, -1.0)


# Agreement

def conversion(vinp, dt_ns):
    return Conversion(vinp, 0.3, 0.0, 500e-9 + dt_ns * 1e-9, 500e-9, "01", 0)


def test_time_errors_are_model_less_transistor():
    circuit = [conversion(0.29, -20.0), conversion(0.31, 20.0)]
    core_model = [conversion(0.29, -21.5), conversion(0.31, 20.5)]
    assert agree_bench.time_errors(circuit, core_model) == [pytest.approx(-1.5), pytest.approx(0.5)]
    with pytest.raises(ValueError):
        agree_bench.time_errors(circuit, core_model[::-1])
    with pytest.raises(ValueError):
        agree_bench.time_errors(circuit, core_model[:1])


def test_only_a_one_to_zero_change_is_a_fall():
    # the dump's starting value of 0 is no ramp release
    assert model.falls([(0.0, "0"), (1e-8, "1"), (3e-6, "0"), (4e-6, "1"), (5e-6, "0")]) == [3e-6, 5e-6]
    assert model.falls([(0.0, "0")]) == []


def test_slopes_between_measured_gain_codes_are_linear():
    text = (CASES / "blocks_tt.txt").read_text()
    _, every = model.parameters_from(text, (-32, 0, 31))
    _, four = model.parameters_from(text, (-32, 0, 31), model.BENCH_GAIN_CODES)
    for code in range(16):
        assert four.slope_v_per_ns_plus[code] == pytest.approx(every.slope_v_per_ns_plus[code], rel=0.01)
    assert four.slope_v_per_ns_minus[12] != every.slope_v_per_ns_minus[12]
    assert four.slope_v_per_ns_minus[7] == every.slope_v_per_ns_minus[7]
    assert model.neighbours((0, 5, 10, 15), [0, 3, 15]) == [((0, 0), 0.0), ((0, 5), 0.6), ((15, 15), 0.0)]
