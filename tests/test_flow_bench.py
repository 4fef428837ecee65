"""Figures of the flow bench, read from the stock flow's logs and reports."""

from pathlib import Path

import pytest

from eadc import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# Detailed routing

def test_clean_route():
    assert flow_bench.route_violations(read("route_clean.log"), read("route_clean.rpt")) == 0


def test_route_takes_the_last_iteration():
    # The log counts 14, 1 and then 2, and the report lists the 2 that are left
    assert flow_bench.route_violations(read("route_left.log"), read("route_left.rpt")) == 2


@pytest.mark.parametrize("log, report", [
    ("route_left.log", "route_left_one.rpt"),
    ("route_left.log", "route_clean.rpt"),
    ("route_clean.log", "route_left.rpt"),
    ("route_clean.log", "route_other_format.rpt"),
    ("route_cut.log", "route_clean.rpt"),
])
def test_route_log_and_report_must_agree(log, report):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.route_violations(read(log), read(report))


# Antenna check

def test_clean_antennas():
    assert flow_bench.antenna_violations(read("route_clean.log")) == 0


def test_antennas_take_the_last_check():
    assert flow_bench.antenna_violations(read("route_left.log")) == 1


def test_antennas_missing_check():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.antenna_violations(read("route_cut.log"))


# KLayout DRC

def test_clean_drc():
    assert flow_bench.drc_violations(read("drc_clean.lyrdb")) == 0


def test_drc_counts_markers_not_categories():
    assert flow_bench.drc_violations(read("drc_markers.lyrdb")) == 3


@pytest.mark.parametrize("name", ["drc_cut.lyrdb", "drc_unsupported.lyrdb"])
def test_unread_drc_fails(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.drc_violations(read(name))


def test_empty_drc_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.drc_violations("")


# Slack

def test_slacks():
    assert flow_bench.slacks(read("sta_slow.log")) == {"setup": 0.8046, "hold": 0.1688}


def test_negative_slack_is_kept():
    assert flow_bench.slacks(read("sta_negative.log")) == {"setup": -0.0312, "hold": 0.0057}


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_cut.log"])
def test_unread_slack_fails(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.slacks(read(name))


# Missing files

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read(tmp_path / "5_route_drc.rpt")


# DRC deck

def test_deck_turns_front_end_rules_on(tmp_path):
    stock = tmp_path / "stock.lydrc"
    stock.write_text("FEOL    = false # front-end-of-line checks\nBEOL    = true\nthreads(4)\n")
    flow_bench.write_drc_deck(stock, tmp_path / "deck.lydrc")
    deck = (tmp_path / "deck.lydrc").read_text()
    assert deck == "FEOL = true # front-end-of-line checks\nBEOL    = true\nthreads(2)\n"


def test_deck_without_the_switch_fails(tmp_path):
    stock = tmp_path / "stock.lydrc"
    stock.write_text("BEOL    = true\nthreads(4)\n")
    with pytest.raises(SystemExit):
        flow_bench.write_drc_deck(stock, tmp_path / "deck.lydrc")
