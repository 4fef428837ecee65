import pytest

from eadc import model_trim_report

GOOD = """offset_untrimmed_mv = -1.5
trim_failed = 0
offset_trimmed_mv = 0.12
otrim = -5
gtrim = 7
gtrim_nearest_slope = 7
trim_conversions = 20
dnl_lsb = 0.219
missing_codes = 0
cpu_s = 150
"""
FAILED = """offset_untrimmed_mv = 9.5
# the production trim failed: OTRIM stuck at 31
trim_failed = 1
cpu_s = 90
"""


def sample(tmp_path, number, text):
    folder = tmp_path / f"tt_sample_{number}"
    folder.mkdir()
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


def test_every_sample_is_listed_failures_too(tmp_path):
    folders = [sample(tmp_path, 2, FAILED), sample(tmp_path, 1, GOOD), sample(tmp_path, 10, None)]
    text = model_trim_report.report(folders, "make model-trim")
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [row.split("|")[1].strip() for row in rows] == ["1", "2", "10"]
    assert "trim failed: OTRIM stuck at 31" in rows[1]
    assert "no command.log" in rows[2]
    assert "+0.120" in rows[0] and "0.219" in rows[0]
    assert "3 samples, 2 with a note." in text
    assert "Trimmed offset +0.120 to +0.120 mV; worst DNL 0.219 LSB." in text


def test_a_sample_with_a_figure_missing_is_noted(tmp_path):
    figures, note = model_trim_report.read_sample(sample(tmp_path, 1, GOOD.replace("dnl_lsb = 0.219\n", "")))
    assert note == "no dnl_lsb" and figures["otrim"] == -5


def test_no_samples_fail(tmp_path):
    with pytest.raises(ValueError):
        model_trim_report.report([], "make model-trim")
    with pytest.raises(ValueError):
        model_trim_report.sample_number(tmp_path / "garbled")


def test_a_trim_over_its_budget_is_noted(tmp_path):
    _, note = model_trim_report.read_sample(sample(tmp_path, 1, GOOD.replace("trim_conversions = 20", "trim_conversions = 28")))
    assert note == "trim took more than 24 conversions"
    _, note = model_trim_report.read_sample(sample(tmp_path, 2, GOOD.replace("trim_conversions = 20", "trim_conversions = 24")))
    assert note == ""
