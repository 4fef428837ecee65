import io

import numpy as np
import pytest

from eadc.session import FAILURE, Session, SimulationError


@pytest.mark.parametrize("line", ["doAnalyses: Too many iterations without convergence", "Error: no such vector v(x)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07", "simulation(s) aborted"])
def test_failed_runs_are_caught(line):
    assert FAILURE.search(line)


@pytest.mark.parametrize("line", ["Warning: gmin stepping failed", "Note: Starting true gmin stepping",
                                  "Reference value :  1.00000e-07", "Total analysis time (seconds) = 4.2",
                                  "doAnalyses: pause requested"])
def test_progress_lines_pass(line):
    assert not FAILURE.search(line)


class Library:
    """Stands in for libngspice: each command prints its scripted lines through the session's callback."""

    def __init__(self, session, printed):
        self.session, self.printed = session, printed

    def ngSpice_Command(self, text):
        for line in self.printed.get(text.decode().split()[0], []):
            self.session._printed(f"stderr {line}".encode(), 0, None)
        return 0


def paused_session(printed, end_s):
    session = Session.__new__(Session)
    session.log = io.StringIO()
    session.failures, session.exited, session.stopped_at, session.status_logged = [], False, None, 0.0
    session.lib = Library(session, printed)
    session.end_s = end_s
    session.vector = lambda name: np.array([0.0, session.end_s])
    return session


def test_pause_with_a_stale_message_is_a_pause():
    # ngspice repeats the last rejected step's message when it pauses at the stop time
    session = paused_session({"tran": ["doAnalyses: Too many iterations without convergence"]}, 2.6e-6)
    session.run_until(2.5e-6)
    assert session.stopped_at == 2.6e-6
    assert session.failures == []
    session.lib.printed = {"resume": ["doAnalyses: Timestep too small; time = 4.1e-06"]}
    session.end_s = 4.6e-6
    session.run_until(4.5e-6, limit_s=1e-5)
    assert session.stopped_at == 4.6e-6


def test_pause_before_the_stop_time_fails():
    session = paused_session({"tran": ["doAnalyses: Too many iterations without convergence"]}, 1.9e-6)
    with pytest.raises(SimulationError, match="ended at"):
        session.run_until(2.5e-6)


def test_pause_beside_another_failure_fails():
    session = paused_session({"tran": ["doAnalyses: Too many iterations without convergence",
                                       "Error: no such vector v(x)"]}, 2.6e-6)
    with pytest.raises(SimulationError):
        session.run_until(2.5e-6)
