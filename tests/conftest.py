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
