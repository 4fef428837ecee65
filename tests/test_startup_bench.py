import re

import pytest

from eadc import startup_bench, tester
from eadc.tester import FREF_HALF_S, PowerUp, fref_edges


def test_release_falls_just_before_an_fref_edge_after_the_wait():
    release = startup_bench.release_time(1e-6, 1e-6)
    edge = release + startup_bench.RELEASE_LEAD_S
    assert any(abs(edge - known) < 1e-15 for known in fref_edges(20))
    assert 2e-6 <= edge < 2e-6 + FREF_HALF_S


def test_settled_from_takes_the_trailing_run():
    assert startup_bench.settled_from([False, True, False, True, True]) == 3
    assert startup_bench.settled_from([True, True]) == 0
    assert startup_bench.settled_from([True, False]) is None


@pytest.mark.parametrize("power_up", [None, PowerUp(1e-6, 2.2e-6)])
def test_every_pin_that_the_tester_alters_is_a_source(power_up):
    deck = tester.sources(12, power_up=power_up)
    names = set(re.findall(r"^(\S+)", deck, re.M))
    assert {f"v{pin}" for pin in tester.TRIM_PINS} <= names
    assert {"vvinp", "vvinm", "vfselect", "vrstn"} <= names


def test_power_up_starts_unpowered_and_releases_late():
    deck = tester.sources(12, power_up=PowerUp(1e-6, 2.2e-6))
    assert re.search(r"^vsupply VDD 0 pwl\(0 0 1e-06 \{supply\}\)$", deck, re.M)
    # the sink draws nothing from a pin at 0 V
    assert re.search(r"^biref IREF 0 i = .*max\(v\(IREF\), 0\)", deck, re.M)
    assert not re.search(r"^iref ", deck, re.M)
    assert "pwl(0 0 2.2e-06 0 2.201e-06 {supply})" in deck
    assert "bot0 ot0 0 v = v(ot0_level) * v(VDD) / {supply}" in deck
