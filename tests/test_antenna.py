# ---------------------------------------------------------------------------
# test_antenna.py
# Antenna record reads the kit report
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import antenna  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_violations_are_counted_by_rule():
    rules = antenna.violations(os.path.join(CASES, "antenna_two_items.lyrdb"))
    assert rules == {"Ant.a": 1, "Ant.b_Metal1": 0, "Ant.b_Metal2": 2}


def test_record_lists_violations_and_clean_blocks():
    text = antenna.record({"comparator": {"Ant.a": 0, "Ant.b_Metal2": 0},
                           "ramp_buffer": {"Ant.a": 1, "Ant.b_Metal2": 2}})
    assert "| comparator | 2 | none |" in text
    assert "| ramp_buffer | 2 | Ant.a 1, Ant.b_Metal2 2 |" in text


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(antenna.RecordError):
        antenna.violations(str(tmp_path / "none.lyrdb"))
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(antenna.RecordError):
        antenna.violations(str(garbled))
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(antenna.RecordError):
        antenna.violations(str(empty))


def test_item_of_an_unknown_rule_fails(tmp_path):
    text = open(os.path.join(CASES, "antenna_two_items.lyrdb")).read().replace("'Ant.a'", "'Ant.z'")
    report = tmp_path / "unknown.lyrdb"
    report.write_text(text)
    with pytest.raises(antenna.RecordError):
        antenna.violations(str(report))
