# ---------------------------------------------------------------------------
# test_post_switch_leak.py
# Tests of the auto-zero switch leakage measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import switch_leak

LEVELS = np.linspace(0.4, 1.8, 15)


def record(g1, g2):
    return {"v-sweep": LEVELS, "i(vg1)": np.asarray(g1, float), "i(vg2)": np.asarray(g2, float)}


def test_worst_of_g1():
    g1 = np.zeros_like(LEVELS)
    g1[12] = -0.3e-12
    g2 = np.full_like(LEVELS, 0.1e-12)
    figures = switch_leak.analyse(record(g1, g2))
    assert figures["leak_fa"] == pytest.approx(300.0)
    assert figures["leak_g1_fa"] == pytest.approx(300.0)
    assert figures["leak_g2_fa"] == pytest.approx(100.0)
    assert figures["worst_level_v"] == pytest.approx(LEVELS[12])


def test_worst_of_g2():
    g1 = np.full_like(LEVELS, 0.1e-12)
    g2 = np.zeros_like(LEVELS)
    g2[3] = 0.3e-12
    figures = switch_leak.analyse(record(g1, g2))
    assert figures["leak_fa"] == pytest.approx(300.0)
    assert figures["worst_level_v"] == pytest.approx(LEVELS[3])


def test_missing_vector_fails():
    data = record(np.zeros_like(LEVELS), np.zeros_like(LEVELS))
    del data["i(vg2)"]
    with pytest.raises(MeasureError):
        switch_leak.analyse(data)


def test_short_sweep_fails():
    data = {"v-sweep": LEVELS[:2], "i(vg1)": np.zeros(2), "i(vg2)": np.zeros(2)}
    with pytest.raises(MeasureError):
        switch_leak.analyse(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        switch_leak.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "switch_leak.dat").write_text(" v-sweep i(vg1) i(vg2)\n 0.4 1e-15 x\n 0.5 1e-15 1e-15\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        switch_leak.main()
