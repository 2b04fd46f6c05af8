# ---------------------------------------------------------------------------
# test_post_comp_leak.py
# Tests of the comparator gate droop measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import comp_leak

VDD = 3.6
VDDL = 1.32
RELEASE = 1e-6
STEP = 1.2e-6


def record(g1_rate=0.0, g2_rate=0.0, rise=1.1, end=56.6e-6, out_high=False):
    """A hold with each gate drifting at a constant rate (V/s) after the step."""
    time = np.concatenate([np.arange(0.0, 2e-6, 5e-9), np.arange(2e-6, end + 1e-9, 50e-9)])
    az = np.interp(time, [0, RELEASE, RELEASE + 2e-9, end], [VDD, VDD, 0, 0])
    col = np.interp(time, [0, STEP, STEP + 20e-9, end], [1.0, 1.0, 1.0 + rise, 1.0 + rise])
    after = np.clip(time - STEP, 0.0, None)
    g1 = 0.62 + 0.9 * (col - 1.0) + g1_rate * after
    g2 = np.full_like(time, 0.5) + g2_rate * after
    out = np.full_like(time, VDDL if out_high else 1e-6)
    return {
        "time": time, "v(xdut.g1)": g1, "v(xdut.g2)": g2, "v(col)": col, "v(az_h)": az,
        "v(comp_out)": out, "v(vddl)": np.full_like(time, VDDL),
    }


def test_g1_droop():
    figures = comp_leak.analyse(record(g1_rate=-1.0))
    assert figures["droop_uv"] == pytest.approx(55.0, rel=1e-3)
    assert figures["droop_signed_uv"] == pytest.approx(-55.0, rel=1e-3)
    assert figures["g1_change_uv"] == pytest.approx(-55.0, rel=1e-3)
    assert figures["g2_change_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["g1_held_v"] == pytest.approx(0.62 + 0.99 - 0.3e-6, abs=1e-4)


def test_g2_droop_counts_the_other_way():
    figures = comp_leak.analyse(record(g2_rate=-2.0))
    assert figures["droop_uv"] == pytest.approx(110.0, rel=1e-3)
    assert figures["droop_signed_uv"] == pytest.approx(110.0, rel=1e-3)


def test_common_drift_cancels():
    figures = comp_leak.analyse(record(g1_rate=-3.0, g2_rate=-3.0))
    assert figures["droop_uv"] == pytest.approx(0.0, abs=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        comp_leak.analyse(record(end=40e-6))


def test_wrong_column_level_fails():
    with pytest.raises(MeasureError):
        comp_leak.analyse(record(rise=0.9))


def test_tripped_comparator_fails():
    with pytest.raises(MeasureError):
        comp_leak.analyse(record(out_high=True))


def test_missing_vector_fails():
    data = record()
    del data["v(xdut.g2)"]
    with pytest.raises(MeasureError):
        comp_leak.analyse(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_leak.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "comp_leak.dat").write_text(" time v(xdut.g1)\n 0 0.6\n 1e-9 0.6 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        comp_leak.main()
