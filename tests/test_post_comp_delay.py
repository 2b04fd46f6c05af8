# ---------------------------------------------------------------------------
# test_post_comp_delay.py
# Tests of the comparator delay measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError, crossings
from kloramp.post import comp_delay

STEP = 0.5e-9
VDD = 3.3
VDDL = 1.2
SLOPE = 0.0977e6


def ramp_between(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def comparator(time, drive, delays):
    """Ideal comparator answering each zero crossing of drive after a delay,
    rising delays and falling delays taken in turn from the lists given."""
    rises = iter(delays["rise"])
    falls = iter(delays["fall"])
    events = sorted([(t + next(rises), 1.0) for t in crossings(time, drive, 0.0, "rise")] +
                    [(t + next(falls), 0.0) for t in crossings(time, drive, 0.0, "fall")])
    out = np.zeros_like(time)
    for instant, level in events:
        edge = np.clip((time - instant) / 1e-9 + 0.5, 0.0, 1.0)
        out = out + (level - out) * edge
    return out * VDDL


def record(rise=(30e-9, 33e-9), fall=(20e-9, 25e-9), ivdd=8e-6, ivddl=1.5e-6):
    time = np.arange(0.0, 7.5e-6, STEP)
    balance = 0.575 - 1.0
    over = 0.04
    climb = 0.125 / SLOPE
    top = over / SLOPE
    col = ramp_between(time, [(0, 1.0), (3.8e-6, 1.0), (3.82e-6, 2.0), (8e-6, 2.0)])
    ramp = ramp_between(time, [
        (0, 0.575), (1.05e-6, 0.575), (1.1e-6, 0.45), (1.2e-6, 0.45),
        (1.2e-6 + climb + top, 0.575 + over), (1.2e-6 + climb + 3 * top, 0.575 - over),
        (3.9e-6, 0.575 - over), (4.9e-6, 1.45),
        (4.9e-6 + climb + top, 1.575 + over), (4.9e-6 + climb + 3 * top, 1.575 - over), (8e-6, 1.5)])
    drive = ramp - col - balance
    az = ramp_between(time, [(0, 0), (20e-9, 0), (22e-9, VDD), (1e-6, VDD), (1.002e-6, 0), (8e-6, 0)])
    out = comparator(time, np.where(time > 1.1e-6, drive, -1.0), {"rise": rise, "fall": fall})
    return {
        "time": time, "v(ramp)": ramp, "v(col)": col, "v(az_h)": az, "v(comp_out)": out,
        "v(vdd)": np.full_like(time, VDD), "v(vddl)": np.full_like(time, VDDL),
        "i(vsup)": np.full_like(time, -ivdd), "i(vsupl)": np.full_like(time, -ivddl),
    }


def test_delays_and_currents():
    figures = comp_delay.analyse(record())
    assert figures["delay_rise_ns"] == pytest.approx(30.0, abs=0.3)
    assert figures["delay_fall_ns"] == pytest.approx(20.0, abs=0.3)
    assert figures["delay_rise_top_ns"] == pytest.approx(33.0, abs=0.3)
    assert figures["delay_fall_top_ns"] == pytest.approx(25.0, abs=0.3)
    assert figures["delay_drift_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["ivdd_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["ivddl_ua"] == pytest.approx(1.5, rel=1e-3)


def test_drift_keeps_its_sign():
    figures = comp_delay.analyse(record(rise=(40e-9, 36e-9)))
    assert figures["delay_drift_ns"] == pytest.approx(-4.0, abs=0.3)


def test_early_trip_gives_negative_delay():
    figures = comp_delay.analyse(record(rise=(-5e-9, 30e-9)))
    assert figures["delay_rise_ns"] == pytest.approx(-5.0, abs=0.3)


def test_missing_edge_fails():
    data = record()
    data["v(comp_out)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        comp_delay.analyse(data)


def test_output_stuck_high_fails():
    data = record()
    data["v(comp_out)"] = np.full_like(data["time"], VDDL)
    with pytest.raises(MeasureError):
        comp_delay.analyse(data)


def test_missing_column_step_fails():
    data = record()
    data["v(col)"] = np.full_like(data["time"], 1.0)
    with pytest.raises(MeasureError):
        comp_delay.analyse(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_delay.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "comp_delay.dat").write_text(" time v(ramp)\n 0 0.5\n 1e-9 nan\n 2e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_delay.main()


def test_missing_vector_fails():
    data = record()
    del data["i(vsupl)"]
    with pytest.raises(MeasureError):
        comp_delay.analyse(data)
