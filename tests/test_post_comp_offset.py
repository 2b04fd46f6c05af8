# ---------------------------------------------------------------------------
# test_post_comp_offset.py
# Tests of the comparator offset measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError, crossings
from kloramp.post import comp_offset

STEP = 0.5e-9
VDD = 3.3
VDDL = 1.2
WIDTH = 0.02
SLOW = 0.02e6
FAST = 0.0977e6


def comparator(time, drive, offset, hysteresis, delays):
    """Comparator with a static offset and hysteresis, answering after the
    rising and falling delays taken in turn from the lists given."""
    rises = iter(delays["rise"])
    falls = iter(delays["fall"])
    up = crossings(time, drive, offset + hysteresis / 2, "rise")
    down = crossings(time, drive, offset - hysteresis / 2, "fall")
    events = sorted([(t + next(rises), 1.0) for t in up] + [(t + next(falls), 0.0) for t in down])
    out = np.zeros_like(time)
    for instant, level in events:
        edge = np.clip((time - instant) / 1e-9 + 0.5, 0.0, 1.0)
        out = out + (level - out) * edge
    return out * VDDL


def record(offset=1.2e-3, hysteresis=0.6e-3, slow=(50e-9, 50e-9), fast=(30e-9, 20e-9), sweeps=2):
    time = np.arange(0.0, 6.3e-6, STEP)
    vaz = 0.575
    slow_time = 2 * WIDTH / SLOW
    fast_time = 2 * WIDTH / FAST
    points = [(0, vaz), (1.05e-6, vaz), (1.1e-6, vaz - WIDTH), (1.2e-6, vaz - WIDTH),
              (1.2e-6 + slow_time, vaz + WIDTH), (1.2e-6 + 2 * slow_time, vaz - WIDTH)]
    start = 1.3e-6 + 2 * slow_time
    if sweeps == 2:
        points += [(start, vaz - WIDTH), (start + fast_time, vaz + WIDTH), (start + 2 * fast_time, vaz - WIDTH)]
    points += [(7e-6, vaz - WIDTH)]
    ramp = np.interp(time, *zip(*points))
    col = np.full_like(time, 1.0)
    drive = np.where(time > 1.1e-6, ramp - col - (vaz - 1.0), -1.0)
    delays = {"rise": (slow[0], fast[0]), "fall": (slow[1], fast[1])}
    az = np.interp(time, [0, 20e-9, 22e-9, 1e-6, 1.002e-6, 7e-6], [0, 0, VDD, VDD, 0, 0])
    return {
        "time": time, "v(ramp)": ramp, "v(col)": col, "v(az_h)": az,
        "v(comp_out)": comparator(time, drive, offset, hysteresis, delays),
        "v(vdd)": np.full_like(time, VDD), "v(vddl)": np.full_like(time, VDDL),
    }


def test_offset_hysteresis_and_delays():
    figures = comp_offset.analyse(record())
    # slow sweep: 0.3 mV of hysteresis and 1.0 mV of delay on each side
    assert figures["offset_mv"] == pytest.approx(1.2, abs=0.02)
    assert figures["trip_rise_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["trip_fall_mv"] == pytest.approx(-0.1, abs=0.02)
    assert figures["hysteresis_mv"] == pytest.approx(2.6, abs=0.03)
    # fast sweep, timed from the offset: 0.3 mV of hysteresis is 3.07 ns
    assert figures["delay_rise_ns"] == pytest.approx(33.07, abs=0.3)
    assert figures["delay_fall_ns"] == pytest.approx(23.07, abs=0.3)


def test_negative_offset():
    figures = comp_offset.analyse(record(offset=-2.0e-3, hysteresis=0.0, fast=(20e-9, 30e-9)))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.02)
    assert figures["delay_rise_ns"] == pytest.approx(20.0, abs=0.3)
    assert figures["delay_fall_ns"] == pytest.approx(30.0, abs=0.3)


def test_unequal_slow_delays_shift_the_mean():
    figures = comp_offset.analyse(record(hysteresis=0.0, slow=(60e-9, 20e-9)))
    # (60 - 20) ns at 0.02 mV/ns is 0.8 mV, half of it on the mean
    assert figures["offset_mv"] == pytest.approx(1.6, abs=0.02)


def test_one_sweep_fails():
    with pytest.raises(MeasureError):
        comp_offset.analyse(record(sweeps=1))


def test_offset_outside_the_window_fails():
    with pytest.raises(MeasureError):
        comp_offset.analyse(record(offset=-19e-3))


def test_stuck_output_fails():
    data = record()
    data["v(comp_out)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        comp_offset.analyse(data)


def test_missing_vector_fails():
    data = record()
    del data["v(az_h)"]
    with pytest.raises(MeasureError):
        comp_offset.analyse(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_offset.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "comp_offset.dat").write_text(" time v(ramp) v(col)\n 0 0.5 1.0\n 1e-9 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_offset.main()
