"""Code widths, DNL and missing codes of a transfer swept in equal input steps at one FC phase."""

from .measure import TOP_CODE

ZERO_CODES = (-0.5, 0.5)
EQUAL = 0.0
# The signed words -14 to +14 as word_index positions, +0 and -0 included
WINDOW = [sign * (magnitude + 0.5) for sign in (-1, 1) for magnitude in range(TOP_CODE)]
# Words that a sweep across the window must produce, the saturated ones included
PRODUCED = [sign * (magnitude + 0.5) for sign in (-1, 1) for magnitude in range(TOP_CODE + 1)]


def code_widths(inputs_mv, indices):
    """Width of each word in mV by code density: the number of inputs that gave it times the step.
    A run of 11 words counts in the zero code that it borders, and half in each where it lies
    between -0 and +0. Words outside the transfer (None) are not counted."""
    if len(inputs_mv) != len(indices) or len(inputs_mv) < 3:
        raise ValueError("a sweep needs as many words as inputs, three or more")
    steps = [b - a for a, b in zip(inputs_mv, inputs_mv[1:])]
    step = (inputs_mv[-1] - inputs_mv[0]) / (len(inputs_mv) - 1)
    if step <= 0 or any(abs(gap - step) > 1e-6 * abs(step) + 1e-12 for gap in steps):
        raise ValueError("the sweep's inputs must rise in equal steps")
    widths = {}
    index = 0
    while index < len(indices):
        word = indices[index]
        if word != EQUAL:
            if word is not None:
                widths[word] = widths.get(word, 0.0) + step
            index += 1
            continue
        end = index
        while end < len(indices) and indices[end] == EQUAL:
            end += 1
        before = indices[index - 1] if index > 0 else None
        after = indices[end] if end < len(indices) else None
        span = (end - index) * step
        if before in ZERO_CODES and after in ZERO_CODES and before != after:
            widths[before] = widths.get(before, 0.0) + span / 2
            widths[after] = widths.get(after, 0.0) + span / 2
        elif before in ZERO_CODES or after in ZERO_CODES:
            zero = before if before in ZERO_CODES else after
            widths[zero] = widths.get(zero, 0.0) + span
        else:
            widths[EQUAL] = widths.get(EQUAL, 0.0) + span
        index = end
    return widths


def dnl(widths):
    """DNL of each word of the window against the window's mean width."""
    mean = sum(widths.get(word, 0.0) for word in WINDOW) / len(WINDOW)
    if mean <= 0:
        raise ValueError("the sweep produced no word of the window")
    return {word: widths.get(word, 0.0) / mean - 1 for word in WINDOW}


def worst(values):
    """The entry of largest magnitude, as (key, value)."""
    if not values:
        raise ValueError("nothing to pick from")
    return max(values.items(), key=lambda item: abs(item[1]))


def missing_codes(width_sets):
    """Words from -15 to +15 that no sweep produced."""
    return [word for word in PRODUCED if not any(widths.get(word, 0.0) > 0 for widths in width_sets)]
