# ---------------------------------------------------------------------------
# test_model_fpn.py
# Column spread and fixed-pattern noise on known inputs
# ---------------------------------------------------------------------------

import json
import math
import subprocess

import numpy as np
import pytest

from kloramp import model
from kloramp import model_fpn as fpn
from kloramp.measure import MeasureError

PERIOD = model.CLOCK_PERIOD
VDDL = 1.2


# ---------------------------------------------------------------------------
# One column run
# ---------------------------------------------------------------------------

def column_run(codes, reset=131.4, end=None):
    """comp_out of three conversions whose reset trips fall reset periods
    into PRAMP and whose signal trips give the codes asked for."""
    end = end or 3 * fpn.PERIOD
    time = np.arange(0.0, end, 1e-9)
    comp = np.zeros_like(time)
    for index, code in enumerate(codes):
        shift = index * fpn.PERIOD
        if code is None:
            continue
        for edge, trip, length in ((fpn.PRAMP, reset, model.RESET_COUNTS),
                                   (fpn.DRAMP, reset + code, model.SIGNAL_COUNTS)):
            start = shift + edge + trip * PERIOD
            comp[(time >= start) & (time < shift + edge + length * PERIOD)] = VDDL
    return {"time": time, "v(comp_out)": comp}


def test_codes_of_three_conversions():
    found = fpn.column_codes(column_run([0.3, 460.2, 901.7]), VDDL / 2)
    assert found == pytest.approx([0.3, 460.2, 901.7], abs=0.1)


def test_a_conversion_without_a_trip_is_nan():
    found = fpn.column_codes(column_run([0.3, None, 901.7]), VDDL / 2)
    assert math.isnan(found[1])
    assert found[2] == pytest.approx(901.7, abs=0.1)


def test_a_short_run_fails():
    with pytest.raises(MeasureError):
        fpn.column_codes(column_run([0.3, 460.2, 901.7], end=2 * fpn.PERIOD), VDDL / 2)
    with pytest.raises(MeasureError):
        fpn.column_codes({"time": np.arange(3.0)}, VDDL / 2)


# ---------------------------------------------------------------------------
# Fits and statistics
# ---------------------------------------------------------------------------

def columns(offsets, gains, levels=fpn.LEVELS, lsb=fpn.LSB):
    steps = np.asarray(levels) / lsb
    return np.asarray(offsets)[:, None] + (1 + np.asarray(gains))[:, None] * steps[None, :]


def test_line_fit_returns_offset_and_slope():
    offsets, slopes, residual = fpn.line_fit(columns([0.5, -1.0], [0.01, -0.02]))
    assert offsets == pytest.approx([0.5, -1.0])
    assert slopes == pytest.approx([1.01, 0.98])
    assert residual == pytest.approx([0, 0], abs=1e-9)


def test_line_fit_shows_a_bend():
    codes = columns([0.0], [0.0])
    codes[0, 1] += 3.0
    _, _, residual = fpn.line_fit(codes)
    assert residual[0] > 1.0


def test_sigma_bounds_of_thirty_samples():
    values = np.random.default_rng(4).standard_normal(30)
    sigma, low, high = fpn.sigma_bounds(values)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert low / sigma == pytest.approx(0.796, abs=0.002)
    assert high / sigma == pytest.approx(1.344, abs=0.002)
    with pytest.raises(MeasureError):
        fpn.sigma_bounds([1.0, 2.0])
    with pytest.raises(MeasureError):
        fpn.sigma_bounds([1.0, 2.0, float("nan")])


def test_statistics_split_offset_and_gain():
    generator = np.random.default_rng(5)
    offsets = 0.4 * generator.standard_normal(30)
    gains = 2e-3 * generator.standard_normal(30)
    found = fpn.statistics(columns(offsets, gains))
    assert found["failed_columns"] == 0
    assert found["offset_sigma_lsb"] == pytest.approx(np.std(offsets, ddof=1), rel=1e-6)
    assert found["gain_sigma_pct"] == pytest.approx(np.std(1 + gains, ddof=1) / np.mean(1 + gains) * 100, rel=1e-6)
    assert found["offset_sigma_low_lsb"] < found["offset_sigma_lsb"] < found["offset_sigma_high_lsb"]
    assert found["fpn_dark_lsb"] == pytest.approx(0.4, rel=0.25)
    assert found["fpn_full_lsb"] == pytest.approx(math.hypot(0.4, 2e-3 * 1023), rel=0.25)
    assert found["fpn_full_low_lsb"] < found["fpn_full_sigma_lsb"] < found["fpn_full_high_lsb"]


def test_statistics_in_either_order_and_with_a_failed_column():
    generator = np.random.default_rng(6)
    codes = columns(0.3 * generator.standard_normal(31), 1e-3 * generator.standard_normal(31))
    codes[7, 2] = np.nan
    forward = fpn.statistics(codes)
    backward = fpn.statistics(codes[::-1])
    assert forward["failed_columns"] == 1 and forward["columns_converted"] == 30
    for name in ("offset_sigma_lsb", "gain_sigma_pct", "fpn_full_sigma_lsb", "offset_gain_correlation"):
        assert forward[name] == pytest.approx(backward[name])


def test_statistics_need_three_columns():
    codes = columns([0.1, 0.2, 0.3], [0.0, 1e-3, -1e-3])
    codes[0, 0] = np.nan
    with pytest.raises(MeasureError):
        fpn.statistics(codes)


# ---------------------------------------------------------------------------
# Corner ramp
# ---------------------------------------------------------------------------

def ramp_run(lsb, v0=0.40):
    """The deck's ramp over the first conversion's signal ramp."""
    time = np.arange(0.0, fpn.PERIOD, 1e-9)
    inside = (time >= fpn.DRAMP) & (time < fpn.DRAMP + model.SIGNAL_COUNTS * PERIOD)
    ramp = np.where(inside, v0 + lsb / PERIOD * (time - fpn.DRAMP), v0)
    return {"time": time, "v(ramp)": ramp}


@pytest.mark.parametrize("lsb", [1.085e-3, 0.888e-3])
def test_lsb_taken_from_the_deck_ramp(lsb):
    assert fpn.ramp_lsb(ramp_run(lsb)) == pytest.approx(lsb, rel=1e-9)


def test_lsb_of_a_flat_or_missing_ramp_fails():
    with pytest.raises(MeasureError):
        fpn.ramp_lsb(ramp_run(0.0))
    with pytest.raises(MeasureError):
        fpn.ramp_lsb({"time": np.arange(3.0)})


def test_column_gain_is_one_on_the_deck_lsb():
    """Columns of unit gain on a fast-corner ramp: the statistics read a
    gain of one only with the LSB of that ramp."""
    levels, _ = fpn.corner_deck("bcs")
    lsb = fpn.ramp_lsb(ramp_run(1.085e-3))
    codes = columns([0.1, -0.2, 0.05], [1e-4, -2e-4, 0.0], levels=levels, lsb=1.085e-3)
    assert fpn.statistics(codes, levels, lsb)["column_gain"] == pytest.approx(1.0, abs=2e-4)
    assert fpn.statistics(codes, levels, 2 * lsb)["column_gain"] == pytest.approx(2.0, abs=4e-4)


def test_corner_deck_follows_the_capacitor_corner():
    levels, values = fpn.corner_deck("wcs")
    assert levels == (0.0, 0.4183, 0.8729)
    assert values["slope"] == pytest.approx(0.888e5)
    assert values["vstart"] == 0.50
    assert values["level2"] == 0.8729
    fast, _ = fpn.corner_deck("bcs")
    assert fast[2] == 1.0666


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_table_lists_every_corner():
    figures = {"failed_columns": 0, "lsb_mv": 0.977, "offset_sigma_lsb": 1e-3, "gain_sigma_pct": 0.011,
               "offset_gain_correlation": 0.36, "fpn_dark_lsb": 1e-3, "fpn_full_lsb": 0.1,
               "fpn_full_sigma_lsb": 0.115, "fpn_full_low_lsb": 0.092, "fpn_full_high_lsb": 0.155,
               "fit_residual_lsb": 0.0036}
    records = [{"corner": "tt", "levels": [0.0, 0.46, 0.96], "figures": figures},
               {"corner": "ss_hot", "levels": [0.0, 0.42, 0.87], "figures": dict(figures, fpn_full_lsb=0.2)}]
    table = fpn.record_table(records)
    assert "| figure | tt | ss_hot |" in table
    assert "| FPN at code 1023, 128 columns (LSB rms) | 0.100 | 0.200 |" in table
    assert "0.092 to 0.155" in table
    del records[1]["figures"]["lsb_mv"]
    with pytest.raises(MeasureError):
        fpn.record_table(records)


def test_record_reuses_only_when_asked(tmp_path, monkeypatch):
    figures = {"failed_columns": 0, "lsb_mv": 0.977, "offset_sigma_lsb": 1e-3, "gain_sigma_pct": 0.011,
               "offset_gain_correlation": 0.36, "fpn_dark_lsb": 1e-3, "fpn_full_lsb": 0.1,
               "fpn_full_sigma_lsb": 0.115, "fpn_full_low_lsb": 0.092, "fpn_full_high_lsb": 0.155,
               "fit_residual_lsb": 0.0036}
    path = tmp_path / "runs" / "tt" / "spec" / "model_fpn" / "tt"
    path.mkdir(parents=True)
    (path / "model_fpn.json").write_text(json.dumps({"corner": "tt", "levels": [0.0, 0.46, 0.96], "figures": figures}))
    calls = []

    def failing(command, **settings):
        calls.append(command)
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(fpn.subprocess, "run", failing)
    out = tmp_path / "record.md"
    assert fpn.record(["tt"], out, tmp_path / "runs", reuse=True) == 0
    assert calls == [] and "| FPN at code 1023, 128 columns (LSB rms) | 0.100 |" in out.read_text()
    assert fpn.record(["tt"], out, tmp_path / "runs") == 1
    assert len(calls) == 1 and "The run at tt gave no record" in out.read_text()
