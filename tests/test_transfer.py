import pytest

from eadc import transfer
from eadc.measure import word_index

STEP_MV = 0.1


def ideal_sweep(transitions_mv, start=-80.0, stop=80.0, equal_band=None):
    """Inputs in equal steps and the word of each: transitions at the given inputs, the word rising
    by one position of the transfer at each; an 11 band (low, high) in mV if asked for."""
    positions = sorted(transfer.PRODUCED)
    count = round((stop - start) / STEP_MV)
    inputs = [start + index * STEP_MV for index in range(count + 1)]
    words = []
    for value in inputs:
        rank = sum(1 for transition in transitions_mv if value >= transition)
        word = positions[min(rank, len(positions) - 1)]
        if equal_band and equal_band[0] <= value < equal_band[1]:
            word = transfer.EQUAL
        words.append(word)
    return inputs, words


def uniform_transitions(lsb_mv=5.0):
    """Transitions of a converter with every code one LSB wide and the zero codes centred on 0."""
    return [lsb_mv * (index - 15) + 0.05 for index in range(31)]


def test_uniform_transfer_has_no_dnl():
    inputs, words = ideal_sweep(uniform_transitions())
    widths = transfer.code_widths(inputs, words)
    assert widths[0.5] == pytest.approx(5.0)
    assert widths[-14.5] == pytest.approx(5.0)
    errors = transfer.dnl(widths)
    assert transfer.worst(errors)[1] == pytest.approx(0.0, abs=1e-9)


def test_mean_width_not_a_fixed_lsb():
    # every code 2.5 mV wide: DNL is judged against the measured mean, so still none
    inputs, words = ideal_sweep(uniform_transitions(2.5), start=-40, stop=40)
    widths = transfer.code_widths(inputs, words)
    assert widths[3.5] == pytest.approx(2.5)
    assert transfer.worst(transfer.dnl(widths))[1] == pytest.approx(0.0, abs=1e-9)


def test_wide_and_narrow_codes_in_both_orders():
    transitions = uniform_transitions()
    # +3 two steps wide at the expense of +4, then -6 narrow and -5 wide
    wide = list(transitions)
    wide[19] += 1.0
    inputs, words = ideal_sweep(wide)
    errors = transfer.dnl(transfer.code_widths(inputs, words))
    assert errors[3.5] == pytest.approx(0.2, abs=1e-6)
    assert errors[4.5] == pytest.approx(-0.2, abs=1e-6)
    narrow = list(transitions)
    narrow[9] -= 1.5
    inputs, words = ideal_sweep(narrow)
    errors = transfer.dnl(transfer.code_widths(inputs, words))
    assert errors[-5.5] == pytest.approx(0.3, abs=1e-6)
    assert errors[-6.5] == pytest.approx(-0.3, abs=1e-6)


def test_worst_takes_the_larger_magnitude_either_way():
    assert transfer.worst({1.5: 0.1, 2.5: -0.3}) == (2.5, -0.3)
    assert transfer.worst({1.5: -0.1, 2.5: 0.3}) == (2.5, 0.3)
    assert transfer.worst({1.5: -0.3, 2.5: 0.1}) == (1.5, -0.3)
    assert transfer.worst({1.5: 0.3, 2.5: -0.1}) == (1.5, 0.3)
    assert transfer.worst({-3.5: 0.05, 0.5: 0.4, 7.5: -0.2}) == (0.5, 0.4)
    with pytest.raises(ValueError):
        transfer.worst({})


def test_equal_band_is_split_between_the_zero_codes():
    inputs, words = ideal_sweep(uniform_transitions(), equal_band=(-0.4, 0.6))
    widths = transfer.code_widths(inputs, words)
    assert widths[-0.5] == pytest.approx(5.0)
    assert widths[0.5] == pytest.approx(5.0)
    assert transfer.EQUAL not in widths


def test_equal_band_beside_one_zero_code_counts_in_it():
    inputs, words = ideal_sweep(uniform_transitions(), equal_band=(1.0, 2.0))
    widths = transfer.code_widths(inputs, words)
    assert widths[0.5] == pytest.approx(5.0)


def test_equal_band_away_from_zero_is_its_own_word():
    inputs, words = ideal_sweep(uniform_transitions(), equal_band=(21.0, 22.0))
    widths = transfer.code_widths(inputs, words)
    assert widths[transfer.EQUAL] == pytest.approx(1.0)
    assert widths[4.5] == pytest.approx(4.0)


def test_missing_code_is_counted_only_if_no_phase_has_it():
    inputs, words = ideal_sweep(uniform_transitions())
    without = transfer.code_widths(inputs, [6.5 if word == 5.5 else word for word in words])
    assert transfer.missing_codes([without]) == [5.5]
    assert transfer.dnl(without)[5.5] == pytest.approx(-1.0)
    inputs, words = ideal_sweep(uniform_transitions())
    assert transfer.missing_codes([without, transfer.code_widths(inputs, words)]) == []


def test_words_from_the_pins():
    assert word_index("01", 0) == 0.5 and word_index("10", 0) == -0.5 and word_index("11", 0) == transfer.EQUAL


@pytest.mark.parametrize("inputs, words", [
    ([0.0, 0.1], [0.5, 0.5]),
    ([0.0, 0.1, 0.3], [0.5, 0.5, 1.5]),
    ([0.2, 0.1, 0.0], [0.5, 0.5, 1.5]),
    ([0.0, 0.1, 0.2], [0.5, 1.5]),
])
def test_bad_sweeps_fail(inputs, words):
    with pytest.raises(ValueError):
        transfer.code_widths(inputs, words)


def test_sweep_outside_the_window_fails():
    with pytest.raises(ValueError):
        transfer.dnl({15.5: 1.0, -15.5: 1.0})
