# ---------------------------------------------------------------------------
# test_post_adc.py
# Known-answer tests of the conversion measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError, full_scale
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


def test_full_scale_from_the_end_point_slope():
    straight = [41.0, 256.0, 471.0, 686.0, 901.0]
    figures = adc_inl.figures(conversion(straight), VDDL / 2,
                              levels=[s * 0.977e-3 for s in straight])
    assert figures["full_scale_v"] == pytest.approx(1024 * 0.977e-3, rel=1e-3)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_full_scale_in_either_order(order):
    level = np.array([0.04, 0.46, 0.88])[order]
    code = np.array([20.0, 230.0, 440.0])[order]
    assert full_scale(level, code) == pytest.approx(2.048)
    assert full_scale(level, 2 * code) == pytest.approx(1.024)


@pytest.mark.parametrize("level, code", [
    ([0.04], [41.0]),
    ([0.04, 0.88], [41.0]),
    ([0.04, 0.04], [41.0, 904.0]),
    ([0.04, 0.88], [904.0, 41.0]),
    ([0.04, 0.88], [41.0, float("nan")]),
])
def test_full_scale_of_garbled_points_fails(level, code):
    with pytest.raises(MeasureError):
        full_scale(level, code)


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


# ---------------------------------------------------------------------------
# Reset shift, function, start-up and test mode
# ---------------------------------------------------------------------------

from kloramp.post import adc_cds, adc_func, adc_startup, adc_test


def join(first, second, offset):
    """Two synthetic records, the second shifted by offset seconds."""
    data = {}
    keep = first["time"] < offset
    for name in first:
        later = second[name] + (offset if name == "time" else 0.0)
        data[name] = np.concatenate([first[name][keep], later])
    return data


def test_reset_shift_picks_the_worst_in_both_orders():
    data = conversion([512.0, 512.4, 511.3])
    assert adc_cds.figures(data, VDDL / 2)["shift_lsb"] == pytest.approx(0.7, abs=0.05)
    data = conversion([512.0, 511.3, 512.4])
    assert adc_cds.figures(data, VDDL / 2)["shift_lsb"] == pytest.approx(0.7, abs=0.05)
    data = conversion([512.0, 514.0, 512.0])
    assert adc_cds.figures(data, VDDL / 2)["shift_lsb"] == pytest.approx(2.0, abs=0.05)


def three_conversions(codes):
    span = START + (END + 60) * T
    records = [conversion([code]) for code in codes]
    data = join(records[0], records[1], span)
    data = join(data, records[2], 2 * span)
    return data


def test_function_counts_each_wrong_code():
    data = three_conversions([512.0, 1023.0, 0.0])
    data["i(vvdd)"] = np.full_like(data["time"], -200e-6)
    figures = adc_func.figures(data, VDDL / 2)
    assert figures["failures"] == 0
    assert figures["ivdd_avg_ua"] == pytest.approx(200.0, rel=1e-6)
    data = three_conversions([540.0, 1000.0, 3.0])
    data["i(vvdd)"] = np.full_like(data["time"], -100e-6)
    figures = adc_func.figures(data, VDDL / 2)
    assert figures["failures"] == 3
    assert figures["ivdd_avg_ua"] == pytest.approx(100.0, rel=1e-6)


def test_function_needs_three_conversions():
    data = conversion([512.0])
    data["i(vvdd)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        adc_func.figures(data, VDDL / 2)


def test_startup_ratio_and_peak_current():
    data = conversion([563.0])
    power_up = np.linspace(0, 4e-6, 400, endpoint=False)
    current = np.zeros_like(power_up)
    current[10] = -3e-6
    current[20] = 2e-6
    merged = {"time": np.concatenate([power_up, data["time"] + 4e-6]),
              "i(vitb0)": np.concatenate([current, np.zeros_like(data["time"])])}
    for name in data:
        if name != "time":
            merged[name] = np.concatenate([np.full_like(power_up, data[name][0]), data[name]])
    pre_end = 4e-6 + START + RET0 * T
    merged["v(ramp)"], merged["v(xadc.az_h)"] = auto_zero_edges(merged["time"], pre_end, -12e-9)
    merged["v(vdd)"] = np.full_like(merged["time"], 3.3)
    figures = adc_startup.figures(merged, VDDL / 2)
    assert figures["code_ratio"] == pytest.approx(563 / (0.5 / 0.977e-3), rel=1e-6)
    assert figures["mux_peak_ua"] == pytest.approx(3.0)
    assert figures["az_margin_ns"] == pytest.approx(32.01, abs=0.02)


def auto_zero_edges(time, pre_end, az_open, vdd=3.3):
    """Bus rising at 0.1 V/us that turns 20 ns after pre_end and falls at
    10 V/us, and az_h falling over 20 ns so that it passes a tenth of vdd at
    pre_end + az_open."""
    turn = pre_end + 20e-9
    bus = np.where(time < turn, 1.0 + 0.1e6 * (time - turn), 1.0 - 10e6 * (time - turn))
    fall_start = pre_end + az_open - 18e-9
    az_h = vdd * np.clip(1 - (time - fall_start) / 20e-9, 0.0, 1.0)
    return bus, az_h


@pytest.mark.parametrize("az_open, margin", [(-12e-9, 32.01e-9), (-2e-9, 22.01e-9), (30e-9, -9.99e-9)])
def test_az_margin_known_answers(az_open, margin):
    time = np.arange(0, 3e-6, 0.1e-9)
    int_rst = np.where((time >= 1e-6) & (time < 2e-6), 0.0, VDDL)
    bus, az_h = auto_zero_edges(time, 2e-6, az_open)
    found = adc_startup.az_margin(time, int_rst, az_h, bus, np.full_like(time, 3.3), VDDL / 2, 0.5e-6)
    assert found == pytest.approx(margin, abs=0.02e-9)


def test_az_margin_fails_without_an_az_edge():
    time = np.arange(0, 3e-6, 0.1e-9)
    int_rst = np.where((time >= 1e-6) & (time < 2e-6), 0.0, VDDL)
    bus, _ = auto_zero_edges(time, 2e-6, -12e-9)
    with pytest.raises(MeasureError):
        adc_startup.az_margin(time, int_rst, np.full_like(time, 3.3), bus, np.full_like(time, 3.3),
                              VDDL / 2, 0.5e-6)
    with pytest.raises(MeasureError):
        adc_startup.az_margin(time, np.full_like(time, VDDL), np.zeros_like(time), bus,
                              np.full_like(time, 3.3), VDDL / 2, 0.5e-6)


def test_test_mode_difference_in_both_orders():
    span = START + (END + 60) * T
    normal = conversion([256.0, 687.0])
    for first, second, expected in (([257.0, 687.0], [256.0, 687.0], 1.0),
                                    ([256.0, 690.0], [256.0, 687.0], 3.0),
                                    ([254.0, 687.0], [256.0, 687.0], 2.0)):
        data = join(conversion(first), conversion(second), span)
        data["v(ramp)"] = np.linspace(0.4, 1.7, len(data["time"]))
        data["v(test_out)"] = data["v(ramp)"] - 0.5e-3
        figures = adc_test.figures(data, VDDL / 2)
        assert figures["code_diff_lsb"] == pytest.approx(expected)
        assert figures["frac_diff_lsb"] == pytest.approx(expected, abs=0.05)
        assert figures["frac_normal0"] == pytest.approx(first[0], abs=0.05)
        assert figures["frac_test0"] == pytest.approx(second[0], abs=0.05)
        assert figures["test_out_error_mv"] == pytest.approx(0.5, abs=1e-6)
    data = join(normal, normal, span)
    data["v(ramp)"] = np.linspace(0.4, 1.7, len(data["time"]))
    with pytest.raises(KeyError):
        adc_test.figures(data, VDDL / 2)
