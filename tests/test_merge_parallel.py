import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_parallel import merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_parallel.spice"


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    text, devices_in, devices_out = merge(CASE.read_text().splitlines())
    assert (devices_in, devices_out) == (4, 3)
    first = devices(text)[0].split()
    assert first[1:5] == ["A", "G", "B", "VDD"]
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(first[6:])))
    assert float(values["w"]) == 2 and int(values["nf"]) == 2 and float(values["l"]) == 20
    # the second finger's source is the first one's drain
    assert float(values["ad"]) == pytest.approx(0.35 + 0.3)
    assert float(values["as"]) == pytest.approx(0.36 + 0.29)
    assert float(values["pd"]) == pytest.approx(1.7 + 1.6)
    assert float(values["ps"]) == pytest.approx(2.72 + 1.58)


def test_other_nets_lengths_and_capacitors_stay():
    text, _, _ = merge(CASE.read_text().splitlines())
    assert any(line.split()[1:4] == ["A", "G", "C"] for line in devices(text))
    assert any("l=10" in line for line in devices(text))
    assert "C0 A VSS 1.5e-15" in text
    assert text[-1] == ".ends core"


def test_unknown_parameter_stops():
    with pytest.raises(SystemExit):
        merge(["X0 A G B VDD sky130_fd_pr__pfet_01v8 w=1 l=20 mult=2"])
