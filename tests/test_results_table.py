import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results_table", Path(__file__).parent.parent / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_worst_is_the_least_margin_in_both_orders():
    row = {"min": 0.875, "max": 0.925}
    low, high = 0.878, 0.921
    assert min([low, high], key=lambda value: results_table.margin(row, value)) == low
    assert min([high, low], key=lambda value: results_table.margin(row, value)) == low
    assert min([0.9, 0.93], key=lambda value: results_table.margin(row, value)) == 0.93
    assert min([-0.2, 0.3], key=lambda value: results_table.margin({"min": -0.5, "max": 0.5}, value)) == 0.3


def test_the_first_table_under_the_heading_is_replaced():
    text = "# Title\n\n## Results\n\nSome words.\n\n| a |\n|---|\n| 1 |\n\nAfter.\n\n## Other\n\n| b |\n"
    new = results_table.replace_table(text, "## Results", "| x |\n|---|\n| 2 |\n")
    assert new == "# Title\n\n## Results\n\nSome words.\n\n| x |\n|---|\n| 2 |\n\nAfter.\n\n## Other\n\n| b |\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_table(text, "## Missing", "| x |\n")


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.values_of(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndnl,tt,fast,LSB,schematic\n")
    with pytest.raises(results_table.TableError, match="not a figure"):
        results_table.values_of(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(results_table.TableError, match="no spec items"):
        results_table.statuses_of(tmp_path)


def test_stretch_rows_take_their_outcome_from_the_notes(tmp_path):
    report = {"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "settle", "status": "pass"}, {"name": "startup", "status": "fail"}],
        "notes": ["stretch row settle_fast, missed on the schematic: 152.587 ns (at most 120) at tt"]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    statuses, verdict = results_table.statuses_of(tmp_path)
    assert statuses == {"settle": "met", "startup": "missed", "settle_fast": "missed"}
    assert verdict == "OPEN"
