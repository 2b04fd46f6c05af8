# ---------------------------------------------------------------------------
# test_post_adc_mode.py
# Known-answer tests of the mode-change measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import adc_mode

T = 10e-9
VDDL = 1.2
FIRST = 1.0e-6
SECOND = 19.2e-6
# phase starts in counts after start: PRE, RET0, PRAMP, RET1, DRAMP, RET2, end
PRE, RET0, PRAMP, RET1, DRAMP, RET2, END = 32, 160, 200, 456, 496, 1776, 1816
MODE_RISE = SECOND + (DRAMP + 594.5) * T
MODE_FALL = SECOND + (RET2 + 14.5) * T


RESET_TRIP = 128.3


def record(normal, changed, mode_rise=MODE_RISE, mode_fall=MODE_FALL, step=0.5e-9,
           frac_normal=None, frac_changed=None):
    """Two synthetic conversions with their latched codes, comparator trips
    and a test_mode pulse. The fractional codes default to the latched ones."""
    time = np.arange(0, SECOND + (END + 20) * T, step)
    ramp = np.zeros_like(time, dtype=bool)
    for start in (FIRST, SECOND):
        count = (time - start) / T
        ramp |= ((count >= PRE) & (count < RET0)) | ((count >= PRAMP) & (count < RET1)) | \
                ((count >= DRAMP) & (count < RET2))
    first_valid = (time >= FIRST + END * T) & (time < SECOND + T)
    second_valid = time >= SECOND + END * T
    data = {"time": time,
            "v(int_rst)": np.where(ramp, 0.0, VDDL),
            "v(code_valid)": np.where(first_valid | second_valid, VDDL, 0.0),
            "v(test_mode)": np.where((time >= mode_rise) & (time < mode_fall), VDDL, 0.0)}
    fractions = (normal if frac_normal is None else frac_normal,
                 changed if frac_changed is None else frac_changed)
    for column, (first, second) in enumerate(zip(normal, changed)):
        code = np.where(time >= FIRST + END * T, float(first), 0.0)
        data[f"v(code{column})"] = np.where(time >= SECOND + END * T, float(second), code)
        high = np.zeros_like(time, dtype=bool)
        for start, value in zip((FIRST, SECOND), (fractions[0][column], fractions[1][column])):
            count = (time - start) / T
            high |= (count >= PRAMP + RESET_TRIP) & (count < RET1)
            high |= (count >= DRAMP + RESET_TRIP + value) & (count < RET2)
        data[f"v(comp_out{column})"] = np.where(high, VDDL, 0.0)
    return data


LEVELS = [41, 256, 473, 686, 901]


def test_codes_of_both_conversions_and_their_difference():
    figures = adc_mode.figures(record(LEVELS, [41, 256, 467, 686, 901]), VDDL / 2)
    assert figures["code_diff_lsb"] == 6
    assert figures["code_normal2"] == 473
    assert figures["code_mode2"] == 467
    assert [figures[f"code_mode{c}"] for c in (0, 1, 3, 4)] == [41, 256, 686, 901]
    assert figures["mode_rise_count"] == pytest.approx(594.5, abs=0.05)


def test_fractional_codes_of_both_conversions():
    frac_normal = [41.2, 256.4, 472.6, 686.0, 901.3]
    frac_changed = [41.2, 256.4, 472.4, 686.0, 901.3]
    figures = adc_mode.figures(record(LEVELS, LEVELS, frac_normal=frac_normal,
                                      frac_changed=frac_changed), VDDL / 2)
    # the record's 0.5 ns step resolves a trip to 0.05 counts
    assert figures["frac_diff_lsb"] == pytest.approx(0.2, abs=0.06)
    assert figures["frac_normal2"] == pytest.approx(472.6, abs=0.06)
    assert figures["frac_mode2"] == pytest.approx(472.4, abs=0.06)


@pytest.mark.parametrize("shift", [-0.7, 0.7])
def test_fractional_difference_takes_magnitude_of_worst_column(shift):
    frac_changed = [41.0, 256.0 + shift / 2, 473.0, 686.0 + shift, 901.0]
    figures = adc_mode.figures(record(LEVELS, LEVELS, frac_changed=frac_changed), VDDL / 2)
    assert figures["frac_diff_lsb"] == pytest.approx(0.7, abs=0.06)


def test_equal_codes_give_no_difference():
    figures = adc_mode.figures(record(LEVELS, LEVELS), VDDL / 2)
    assert figures["code_diff_lsb"] == 0


def test_worst_column_in_both_orders_and_signs():
    cases = ((LEVELS, [44, 256, 473, 686, 900], 3),
             (LEVELS, [42, 256, 473, 686, 898], 3),
             ([44, 256, 473, 686, 900], LEVELS, 3),
             (LEVELS, [41, 256, 472, 688, 901], 2))
    for normal, changed, expected in cases:
        figures = adc_mode.figures(record(normal, changed), VDDL / 2)
        assert figures["code_diff_lsb"] == expected


def test_missing_code_valid_edge_of_either_conversion_fails():
    data = record(LEVELS, LEVELS)
    time = data["time"]
    first = (time >= FIRST + END * T) & (time < SECOND + T)
    data["v(code_valid)"] = np.where(first, 0.0, data["v(code_valid)"])
    with pytest.raises(MeasureError):
        adc_mode.figures(data, VDDL / 2)
    data = record(LEVELS, LEVELS)
    data["v(code_valid)"] = np.where(time >= SECOND, 0.0, data["v(code_valid)"])
    with pytest.raises(MeasureError):
        adc_mode.figures(data, VDDL / 2)


def test_garbled_or_missing_code_fails():
    data = record(LEVELS, LEVELS)
    data["v(code3)"] = data["v(code3)"] + 0.5
    with pytest.raises(MeasureError):
        adc_mode.figures(data, VDDL / 2)
    data = record(LEVELS, LEVELS)
    del data["v(code4)"]
    with pytest.raises(MeasureError):
        adc_mode.figures(data, VDDL / 2)


def test_test_mode_must_rise_inside_the_second_signal_ramp():
    for rise, fall in ((1.0, 2.0),                                        # never rises
                       (FIRST + (DRAMP + 500) * T, MODE_FALL),            # first conversion
                       (SECOND + (RET1 + 10) * T, MODE_FALL),             # before the ramp
                       (MODE_RISE, np.inf)):                              # never falls
        with pytest.raises(MeasureError):
            adc_mode.figures(record(LEVELS, LEVELS, rise, fall), VDDL / 2)


def test_one_conversion_fails():
    data = record(LEVELS, LEVELS)
    keep = data["time"] < SECOND
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        adc_mode.figures(data, VDDL / 2)


def test_missing_data_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(MeasureError):
        adc_mode.main(adc_mode.figures)
