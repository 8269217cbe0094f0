import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("trim_record", Path(__file__).parent.parent / "tools" / "trim_record.py")
trim_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_record)

LOG = """offset_untrimmed_lsb = {before}
gain_error_untrimmed_pct = -0.5
offset_lsb = {after}
gain_error_pct = 0.1
gtrim = 18
otrim = {otrim}
"""


def run_folder(tmp_path, samples):
    for number, (before, after, otrim) in samples.items():
        folder = tmp_path / "spec" / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.format(before=before, after=after, otrim=otrim))
    return tmp_path


def test_samples_in_order_with_their_extremes(tmp_path):
    folder = run_folder(tmp_path, {2: (-1.2, 0.2, 2), 1: (0.3, -0.2, -1), 10: (0.0, 0.05, 0)} | {
        number: (0.0, 0.0, 0) for number in range(3, 10)})
    text = trim_record.table(trim_record.samples(folder), "a test run")
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [row.split("|")[1].strip() for row in rows] == [str(number) for number in range(1, 11)]
    assert "| 2 | -1.200 | -0.500 | 18 | +2 | +0.200 | +0.100 |" in rows
    assert "Trimmed offset -0.200 to +0.200 LSB" in text
    assert "misses" not in text


def test_a_sample_without_figures_stays_as_a_miss(tmp_path):
    folder = run_folder(tmp_path, {1: (0.3, -0.2, -1), 2: (0.1, 0.1, 0)})
    (folder / "spec" / "trim" / "tt_sample_2" / "command.log").write_text(
        "trimbench: offset +20.00 LSB needs OTRIM -40, outside +-31\n")
    text = trim_record.table(trim_record.samples(folder), "a test run")
    assert "| 2 | no figures: trimbench: offset +20.00 LSB needs OTRIM -40, outside +-31 |" in text
    assert "1 of the 2 samples gave no figures and are misses." in text
    assert "Trimmed offset -0.200 to -0.200 LSB" in text


def test_missing_figure_and_gap_fail(tmp_path):
    folder = run_folder(tmp_path, {1: (0.1, 0.1, 0), 3: (0.1, 0.1, 0)})
    with pytest.raises(trim_record.RecordError, match="gaps"):
        trim_record.samples(folder)
    (folder / "spec" / "trim" / "tt_sample_2").mkdir()
    (folder / "spec" / "trim" / "tt_sample_2" / "command.log").write_text("offset_lsb = 0.1\ngtrim = 16\n")
    with pytest.raises(trim_record.RecordError, match="no offset_untrimmed_lsb"):
        trim_record.samples(folder)
    with pytest.raises(trim_record.RecordError, match="no trim samples"):
        trim_record.samples(tmp_path / "elsewhere")
