"""The CI cost table: a command bench's printed CPU seconds win over its folder's wall time."""

import os

from eadc import ci_cost


def test_printed_cpu_seconds_are_taken(tmp_path):
    (tmp_path / "command.log").write_text("offset_mv = 0.1\ncpu_s = 123.5\n")
    assert ci_cost.run_seconds(tmp_path) == 123.5


def test_deck_run_falls_back_to_its_wall_time(tmp_path):
    first, last = tmp_path / "run.sp", tmp_path / "run.log"
    first.write_text("deck")
    last.write_text("log")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1090.0, 1090.0))
    assert ci_cost.run_seconds(tmp_path) == 90.0


def test_command_run_without_cpu_line_falls_back_to_wall_time(tmp_path):
    log, deck = tmp_path / "command.log", tmp_path / "core_0.sp"
    log.write_text("the production trim failed\n")
    deck.write_text("deck")
    os.utime(deck, (2000.0, 2000.0))
    os.utime(log, (2030.0, 2030.0))
    assert ci_cost.run_seconds(tmp_path) == 30.0
