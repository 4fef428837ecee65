import pytest

from eadc.session import FAILURE


@pytest.mark.parametrize("line", ["doAnalyses: Too many iterations without convergence", "Error: no such vector v(x)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07", "simulation(s) aborted"])
def test_failed_runs_are_caught(line):
    assert FAILURE.search(line)


@pytest.mark.parametrize("line", ["Warning: gmin stepping failed", "Note: Starting true gmin stepping",
                                  "Reference value :  1.00000e-07", "Total analysis time (seconds) = 4.2",
                                  "doAnalyses: pause requested"])
def test_progress_lines_pass(line):
    assert not FAILURE.search(line)
