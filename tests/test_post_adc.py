# ---------------------------------------------------------------------------
# test_post_adc.py
# Known-answer tests of the conversion measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import adc_inl
from kloramp.post.adc import fractional_code, ramp_windows

T = 10e-9
VDDL = 1.2
START = 1.0e-6
# phase starts in counts after start: PRE, RET0, PRAMP, RET1, DRAMP, RET2, end
PRE, RET0, PRAMP, RET1, DRAMP, RET2, END = 32, 160, 200, 456, 496, 1776, 1816


def conversion(signals, step=0.1e-9, delay=35e-9):
    """Synthetic run: each column trips 128 counts into PRAMP and 128 + D into DRAMP."""
    time = np.arange(0, START + (END + 60) * T, step)
    count = (time - START) / T
    ramp = ((count >= PRE) & (count < RET0)) | ((count >= PRAMP) & (count < RET1)) | \
           ((count >= DRAMP) & (count < RET2))
    data = {"time": time, "v(int_rst)": np.where(ramp, 0.0, VDDL)}
    data["v(code_valid)"] = np.where(count >= END + 1, VDDL, 0.0)
    for column, signal in enumerate(signals):
        trip_reset = PRAMP + 128 + delay / T
        trip_signal = DRAMP + 128 + signal + delay / T
        high = ((count >= trip_reset) & (count < RET1)) | ((count >= trip_signal) & (count < RET2))
        data[f"v(comp_out{column})"] = np.where(high, VDDL, 0.0)
        data[f"v(code{column})"] = np.where(count >= END + 1, float(int(signal)), 0.0)
    return data


def test_windows_and_fractional_code():
    data = conversion([300.4])
    windows = ramp_windows(data["time"], data["v(int_rst)"], VDDL / 2, after=0.5e-6)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(START + PRAMP * T, abs=1e-9)
    assert windows[0][2] == pytest.approx(START + DRAMP * T, abs=1e-9)
    code = fractional_code(data["time"], data["v(comp_out0)"], VDDL / 2, windows[0])
    assert code == pytest.approx(300.4, abs=0.05)


def test_inl_of_a_straight_line_and_a_bowed_one():
    straight = [41.0, 256.0, 471.0, 686.0, 901.0]
    figures = adc_inl.figures(conversion(straight), VDDL / 2,
                              levels=[s * 0.977e-3 for s in straight])
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=0.05)
    assert figures["code_error_lsb"] == pytest.approx(0.0, abs=0.05)
    bowed = [41.0, 256.0, 473.0, 686.0, 901.0]
    figures = adc_inl.figures(conversion(bowed), VDDL / 2,
                              levels=[s * 0.977e-3 for s in straight])
    assert figures["inl_lsb"] == pytest.approx(2.0, abs=0.05)


def test_code_error_shows_a_late_counter():
    data = conversion([41.0, 256.0, 471.0, 686.0, 901.0])
    data["v(code3)"] = np.where(data["v(code3)"] > 0, 691.0, 0.0)
    figures = adc_inl.figures(data, VDDL / 2, levels=adc_inl.LEVELS)
    assert figures["code_error_lsb"] == pytest.approx(5.0, abs=0.05)


def test_missing_trip_or_extra_conversion_fails():
    data = conversion([41.0, 256.0, 471.0, 686.0, 901.0])
    data["v(comp_out2)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        adc_inl.figures(data, VDDL / 2)
    data = conversion([41.0, 256.0, 471.0, 686.0, 901.0])
    data["v(int_rst)"] = data["v(int_rst)"][::-1].copy()
    with pytest.raises(MeasureError):
        adc_inl.figures(data, VDDL / 2)
    with pytest.raises(KeyError):
        adc_inl.figures({"time": data["time"]}, VDDL / 2)
