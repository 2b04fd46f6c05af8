# ---------------------------------------------------------------------------
# test_supply_ripple.py
# Tests of the supply ripple record
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import supply_ripple as ripple  # noqa: E402


def post_log(*codes):
    lines = ["inl_lsb = 0.01", "code_error_lsb = 0.5"]
    for column, code in enumerate(codes):
        lines += [f"frac_code{column} = {code}", f"code{column} = {round(code)}"]
    return "\n".join(lines) + "\n"


def test_codes_in_column_order():
    text = post_log(41.1, 257.0, 472.8, 688.6, 904.5)
    assert ripple.read_codes(text) == [41.1, 257.0, 472.8, 688.6, 904.5]


@pytest.mark.parametrize("text", [
    post_log(41.1, 257.0, 472.8, 688.6),                          # a column missing
    post_log(41.1, 257.0, 472.8, 688.6, 904.5) + "frac_code1 = 2\n",  # printed twice
    post_log(41.1, 257.0, 472.8, 688.6, 904.5).replace("688.6", "nan"),
    post_log(41.1, 257.0, 472.8, 688.6, 904.5).replace("688.6", "6x8"),
    "",
])
def test_missing_or_garbled_codes_fail(text):
    with pytest.raises(ripple.RecordError):
        ripple.read_codes(text)


def test_moves_are_rippled_less_clean():
    assert ripple.code_moves([41.0, 257.0], [41.4, 256.8]) == pytest.approx([0.4, -0.2])


def test_moves_need_the_same_columns():
    with pytest.raises(ripple.RecordError):
        ripple.code_moves([41.0, 257.0], [41.4])
    with pytest.raises(ripple.RecordError):
        ripple.code_moves([], [])


@pytest.mark.parametrize("moves, worst", [
    ([0.1, -0.37, 0.2], -0.37),
    ([0.2, 0.37, -0.1], 0.37),
    ([-0.1, 0.05], -0.1),
    ([0.05, -0.1], -0.1),
])
def test_largest_move_keeps_its_sign_in_any_order(moves, worst):
    assert ripple.largest_move(moves) == worst


def test_no_moves_fail():
    with pytest.raises(ripple.RecordError):
        ripple.largest_move([])


def test_record_lists_every_column():
    clean = [41.099, 256.95, 472.79, 688.63, 904.47]
    rippled = [41.471, 257.02, 472.57, 688.37, 904.48]
    text = ripple.record([("no ripple", clean), ("10 mV at 0 deg", rippled)], "Schematic of x", 100.0)
    assert "| 0.04 | 41.099 | 41.471 | +0.372 |" in text
    assert "The largest code move is +0.372 LSB." in text
