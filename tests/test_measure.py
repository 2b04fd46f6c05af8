# ---------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the shared waveform measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import (MeasureError, crossings, endpoint_inl, first_crossing,
                             phase_margin, read_wrdata, settle_time, clip_code)


def test_crossings_pick_the_edge_asked_for():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.005], abs=0.01)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.005], abs=0.01)
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, "rise", after=2.0)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "both")


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    tau = 50e-9
    value = 1.0 * np.exp(-time / tau)
    # 1 V step into 1 mV takes tau * ln(1000)
    assert settle_time(time, value, 0.0, 0.0, 1e-3) == pytest.approx(tau * np.log(1000), rel=1e-3)
    # a halved time constant must show
    fast = np.exp(-time / (tau / 2))
    assert settle_time(time, fast, 0.0, 0.0, 1e-3) == pytest.approx(tau / 2 * np.log(1000), rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones_like(time), 0.0, 0.0, 1e-3)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 4001)
    s = 2j * np.pi * frequency
    # dominant pole 1 kHz, gain 1e4, second pole at the 10 MHz crossing: 45 degrees
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))
    margin, unity = phase_margin(frequency, loop)
    assert unity == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(7.86e6 / 10e6)), abs=0.3)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 4, 11)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(11, 0.5 + 0j))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(11, 10 + 0j))


def test_endpoint_inl_in_both_orders():
    levels = [0.0, 0.25, 0.5, 0.75, 1.0]
    codes = [0.0, 256.0, 512.0 + 1.2, 768.0 - 0.4, 1024.0]
    assert endpoint_inl(levels, codes) == pytest.approx(1.2)
    assert endpoint_inl(levels[::-1], codes[::-1]) == pytest.approx(1.2)
    codes = [0.0, 256.0, 512.0 - 0.4, 768.0 + 1.2, 1024.0]
    assert endpoint_inl(levels, codes) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        endpoint_inl([1.0, 1.0], [2.0, 2.0])


def test_clip_code():
    assert [clip_code(v) for v in (0, 700, 1023, 1024, 1535, 1536, 2047, -3)] == [
        0, 700, 1023, 1023, 1023, 0, 0, 0]


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    data = read_wrdata(good)
    assert list(data["v(a)"]) == [1.0, 2.0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(short)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.dat")
