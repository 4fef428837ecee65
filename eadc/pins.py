"""Input levels and trim codes, shared by the tester, the trim procedure and the benches."""

VREF = 0.3
OTRIM_RANGE = (-32, 31)
GTRIM_RANGE = (0, 15)
UNTRIMMED = {"otrim": 0, "gtrim": 7}


def check_code(name, code, code_range):
    """A trim code must be a plain integer inside its range."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"{name} must be an integer, not {code!r}")
    if not code_range[0] <= code <= code_range[1]:
        raise ValueError(f"{name} {code} lies outside {code_range[0]} to {code_range[1]}")
    return code


def check_codes(otrim, gtrim):
    return check_code("OTRIM", otrim, OTRIM_RANGE), check_code("GTRIM", gtrim, GTRIM_RANGE)


def otrim_bits(otrim):
    """OT0 to OT5 of a two's complement OTRIM."""
    check_code("OTRIM", otrim, OTRIM_RANGE)
    return [(otrim & 63) >> bit & 1 for bit in range(6)]


def gtrim_bits(gtrim):
    """GT0 to GT3."""
    check_code("GTRIM", gtrim, GTRIM_RANGE)
    return [gtrim >> bit & 1 for bit in range(4)]
