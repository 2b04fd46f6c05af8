# ---------------------------------------------------------------------------
# test_step_halving.py
# Tests of the step-halving record
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import step_halving as record  # noqa: E402

OUTPUT = """buf_settle ff_cold: ripple_mv=3.05e-05, settle_1v25_ns=149.5, settle_0v25_ns=65.8
row settle_1v25, met on the schematic: 149.5 ns (at most 300) at ff_cold
"""


# ---------------------------------------------------------------------------
# Halving
# ---------------------------------------------------------------------------

def test_maximum_step_is_halved():
    deck = "* deck\nsave x\ntran 1n 19.4u 0 2n\nwrdata a.dat x\n"
    assert "tran 1n 19.4u 0 1n\n" in record.halve_steps(deck)


def test_step_is_halved_where_no_maximum_is_given():
    deck = "* deck\n.tran 1n {tstop}\n.control\nrun\n.endc\n"
    assert ".tran 0.5n {tstop}\n" in record.halve_steps(deck)


def test_every_tran_line_is_halved_and_optran_is_not():
    deck = "optran 1 1 1 0 0 0\ntran 1n 3u\ntran 2n 20u 0 4n\n"
    halved = record.halve_steps(deck)
    assert "optran 1 1 1 0 0 0" in halved
    assert "tran 0.5n 3u" in halved
    assert "tran 2n 20u 0 2n" in halved


def test_microsecond_limit_is_read():
    assert record.seconds("0.5u") == pytest.approx(5e-7)
    assert record.spice_time(2.5e-10) == "0.25n"


def test_deck_without_tran_fails():
    with pytest.raises(ValueError):
        record.halve_steps("* deck\nac dec 10 1 1g\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_are_read():
    figures = record.parse_figures("buf_settle", OUTPUT)
    assert figures == {"ripple_mv": 3.05e-05, "settle_1v25_ns": 149.5, "settle_0v25_ns": 65.8}


def test_missing_line_fails():
    with pytest.raises(ValueError):
        record.parse_figures("buf_settle", OUTPUT.replace("ff_cold:", "tt:"))
    with pytest.raises(ValueError):
        record.parse_figures("buf_settle", "buf_settle ff_cold: no figures here\n")


@pytest.mark.parametrize("first, second", [(100.0, 100.2), (100.2, 100.0)])
def test_move_in_either_direction(first, second):
    assert record.moved(first, second)


def test_equal_or_close_figures_do_not_move():
    assert not record.moved(0.0, 0.0)
    assert not record.moved(149.50, 149.51)
    assert not record.moved(5.1e-13, 3.4e-13)


def test_record_lists_moves_and_failures():
    results = {
        ("buf_settle", "normal"): {"figures": {"settle_1v25_ns": 149.5, "ripple_mv": 3e-5}, "cpu": 58.0},
        ("buf_settle", "half"): {"figures": {"settle_1v25_ns": 152.0, "ripple_mv": 3e-5}, "cpu": 110.0},
        ("adc_func", "normal"): {"figures": {"failures": 0.0}, "cpu": 300.0},
        ("adc_func", "half"): {"error": "exit 1", "cpu": 10.0},
    }
    text, moves = record.format_record(["buf_settle", "adc_func"], results)
    assert moves == ["buf_settle.settle_1v25_ns", "adc_func (failed run)"]
    assert "| settle_1v25_ns | 149.5 | 152 | +2.5 | yes |" in text
    assert "| ripple_mv | 3e-05 | 3e-05 | +0 | no |" in text
    assert "The half run failed: exit 1." in text
