# ---------------------------------------------------------------------------
# test_ramp_buffer_rc.py
# Tests of the buffer's wire-resistance record
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import ramp_buffer_rc as record  # noqa: E402

OUTPUT = """buf_settle ff_cold: settle_1v25_ns=113.7, settle_0v25_ns=63.54, sr_fall_v_per_us=34.58
row settle_1v25_rc, met on the schematic: 113.7 ns (at most 300) at ff_cold
"""


def test_settling_figures_are_read():
    assert record.parse_settle(OUTPUT) == {"settle_1v25_ns": 113.7, "settle_0v25_ns": 63.54}


def test_missing_line_or_figure_fails():
    with pytest.raises(ValueError, match="no buf_settle"):
        record.parse_settle(OUTPUT.replace("ff_cold:", "tt:"))
    with pytest.raises(ValueError, match="settle_0v25_ns"):
        record.parse_settle(OUTPUT.replace("settle_0v25_ns=63.54, ", ""))


def test_row_keeps_figures_in_column_order():
    c_run = {"settle_1v25_ns": 113.7, "settle_0v25_ns": 63.54}
    rc_run = {"settle_1v25_ns": 112.1, "settle_0v25_ns": 62.81}
    row = record.format_row("f1be45c2, old", c_run, rc_run)
    assert row == "| f1be45c2, old | 113.7 | 112.1 | 63.5 | 62.8 |"


def test_rows_of_an_earlier_record_are_kept(tmp_path):
    path = tmp_path / "record.md"
    rows = {"aaaa0000, one": "| aaaa0000, one | 1.0 | 2.0 | 3.0 | 4.0 |",
            "bbbb1111, two": "| bbbb1111, two | 5.0 | 6.0 | 7.0 | 8.0 |"}
    record.write_record(path, rows)
    assert record.read_rows(path.read_text()) == rows
