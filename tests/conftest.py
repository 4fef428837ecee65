import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def rtl_build():
    """The logic's build outputs, made once whatever order the tests run in."""
    result = subprocess.run(["make", "--no-print-directory", "-f", "mk/rtl.mk", "rtl"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "rtl"
