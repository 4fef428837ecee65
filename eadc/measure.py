"""Edge times, time difference, offset, LSB, code words and supply current from simulated waveforms."""

import math

import numpy as np

LSB_MV = 5.0
NS_PER_LSB = 10.0
TOP_CODE = 15
SIGN_ABOVE, SIGN_BELOW, SIGN_EQUAL, SIGN_OVERSPEED = "01", "10", "11", "00"


def _waveform(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("a waveform needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time vector runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, value = _waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def first_crossing(time, value, level, after, before, rising=True):
    """The first crossing inside (after, before), or None where there is none."""
    found = [edge for edge in crossings(time, value, level, rising) if after < edge < before]
    return found[0] if found else None


def value_at(time, value, when):
    time, value = _waveform(time, value)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def time_difference(edge_plus, edge_minus):
    """dT of one conversion: the VINP edge less the VINM edge, positive when VINP lies above VINM."""
    if edge_plus is None or edge_minus is None:
        raise ValueError("dT needs both comparator edges")
    return edge_plus - edge_minus


def zero_crossing_mv(input_a_mv, dt_a, input_b_mv, dt_b):
    """The input at which dT is zero, from two conversions: -dT(0) over d(dT)/dVINP where input_a is 0."""
    if input_a_mv == input_b_mv or dt_a == dt_b:
        raise ValueError("the two conversions must differ in input and in dT")
    slope = (dt_b - dt_a) / (input_b_mv - input_a_mv)
    return input_a_mv - dt_a / slope


def lsb_mv(input_low_mv, dt_low, input_high_mv, dt_high):
    """10 ns times dV over d(dT): the input step that moves dT by one LSB's worth of count."""
    if input_high_mv <= input_low_mv:
        raise ValueError("the LSB needs a higher and a lower input, in that order")
    if dt_high <= dt_low:
        raise ValueError("dT did not grow with the input, so the converter has no gain to measure")
    return NS_PER_LSB * 1e-9 * (input_high_mv - input_low_mv) / (dt_high - dt_low)


def word_index(sign, magnitude):
    """A code word as a position on the transfer: +k is k + 0.5, -k is -(k + 0.5), 11 is 0, 00 is None."""
    if sign not in (SIGN_ABOVE, SIGN_BELOW, SIGN_EQUAL, SIGN_OVERSPEED) or not 0 <= magnitude <= TOP_CODE:
        raise ValueError(f"no such code word: SIGN {sign!r}, MAG {magnitude!r}")
    if sign == SIGN_OVERSPEED:
        return None
    if sign == SIGN_EQUAL:
        return 0.0
    return (magnitude + 0.5) * (1 if sign == SIGN_ABOVE else -1)


def ideal_word(difference_mv):
    """The ideal word for VINP - VINM, transitions at every multiple of 5 mV, saturating at 15."""
    if not math.isfinite(difference_mv):
        raise ValueError("the input is not a number")
    magnitude = min(int(abs(difference_mv) // LSB_MV), TOP_CODE)
    return (SIGN_ABOVE if difference_mv >= 0 else SIGN_BELOW), magnitude


def code_error(expected, sign, magnitude):
    """Whether a word is wrong: expected is a VINP - VINM in mV (one step of slack) or an exact (sign, magnitude)."""
    got = word_index(sign, magnitude)
    if isinstance(expected, tuple):
        return (sign, magnitude) != expected
    want_sign, want_magnitude = ideal_word(expected)
    if got is None or sign != want_sign:
        return True
    return abs(got - word_index(want_sign, want_magnitude)) > 1


def bits(levels, vdd):
    """A word from its bit voltages, most significant first, where every level must be a clean logic level."""
    word = ""
    for level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ValueError(f"{level:.3g} V is no logic level at VDD = {vdd:g} V")
        word += "1" if level > vdd / 2 else "0"
    return word


def transitions(inputs_mv, indices):
    """(input, from, to) midway between neighbouring inputs of a rising sweep whose words differ."""
    if len(inputs_mv) != len(indices) or len(inputs_mv) < 2:
        raise ValueError("a sweep needs as many words as inputs, two or more")
    if any(b <= a for a, b in zip(inputs_mv, inputs_mv[1:])):
        raise ValueError("the sweep's inputs must rise")
    return [((a + b) / 2, first, second) for a, b, first, second in zip(inputs_mv, inputs_mv[1:], indices, indices[1:])
            if first != second]


def average(time, value, start, stop):
    """The mean of value over [start, stop], by the trapezoid rule."""
    time, value = _waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))
