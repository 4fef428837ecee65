import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def rtl_build():
    """The logic's build outputs, the routed netlist among them, made once whatever order the tests run in."""
    result = subprocess.run(["make", "--no-print-directory", "rtl", "routed"], cwd=ROOT,
                            capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "rtl"


def pytest_terminal_summary(terminalreporter):
    """Figures that tests keep with record_property("figure", ...), listed after the run, misses too."""
    lines = []
    for reports in terminalreporter.stats.values():
        for report in reports:
            if getattr(report, "when", None) != "call":
                continue
            lines += [f"{report.nodeid}: {value}" for name, value in report.user_properties if name == "figure"]
    if lines:
        terminalreporter.section("recorded figures")
        for line in sorted(set(lines)):
            terminalreporter.write_line(line)
