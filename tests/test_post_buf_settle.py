# ---------------------------------------------------------------------------
# test_post_buf_settle.py
# Tests of the buffer settling measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import buf_settle

VDD = 3.3
V0 = 0.45
EDGE_LONG = 14.8e-6
EDGE_SHORT = 18.36e-6
HOLD = 1e-6
SLEW = 20e6
TIME = np.arange(0, 19.4e-6, 0.5e-9)


def reset_wave(edges=(EDGE_LONG, EDGE_SHORT)):
    high = TIME < 2e-6
    for edge in edges:
        high |= (TIME >= edge) & (TIME < edge + HOLD)
    return np.where(high, VDD, 0.0)


def return_wave(top, edge, tau):
    """Linear fall at SLEW down to 50 mV above V0, then an exponential tail
    with time constant tau. Returns the wave after edge and the exact time
    at which the error last leaves 1 mV."""
    knee = 0.05
    t_knee = (top - V0 - knee) / SLEW
    after = TIME - edge
    wave = np.where(after < t_knee, top - SLEW * after, V0 + knee * np.exp(-np.maximum(after - t_knee, 0) / tau))
    return wave, t_knee + tau * np.log(knee / 1e-3)


def output_wave(tau_long=20e-9, tau_short=10e-9):
    out = np.full_like(TIME, V0)
    ramp = (TIME >= 2e-6) & (TIME < EDGE_LONG)
    out[ramp] = V0 + 0.1e6 * (TIME[ramp] - 2e-6)
    long_wave, long_settle = return_wave(1.7, EDGE_LONG, tau_long)
    hold = (TIME >= EDGE_LONG) & (TIME < EDGE_LONG + HOLD)
    out[hold] = long_wave[hold]
    ramp = (TIME >= EDGE_LONG + HOLD) & (TIME < EDGE_SHORT)
    out[ramp] = V0 + 0.1e6 * (TIME[ramp] - EDGE_LONG - HOLD)
    short_wave, short_settle = return_wave(0.70, EDGE_SHORT, tau_short)
    hold = TIME >= EDGE_SHORT
    out[hold] = short_wave[hold]
    return out, long_settle, short_settle


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tau_long, tau_short", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_settle_times(tau_long, tau_short):
    out, long_settle, short_settle = output_wave(tau_long, tau_short)
    figures = buf_settle.analyse(TIME, out, reset_wave(), VDD)
    assert figures["settle_1v25_ns"] == pytest.approx(long_settle * 1e9, abs=1.0)
    assert figures["settle_0v25_ns"] == pytest.approx(short_settle * 1e9, abs=1.0)


def test_fall_slew():
    out, _, _ = output_wave()
    figures = buf_settle.analyse(TIME, out, reset_wave(), VDD)
    assert figures["sr_fall_v_per_us"] == pytest.approx(SLEW * 1e-6, rel=0.02)


def test_ringing_counts_last_exit():
    out, long_settle, _ = output_wave()
    late = (TIME > EDGE_LONG + 200e-9) & (TIME < EDGE_LONG + 210e-9)
    out[late] -= 2e-3
    figures = buf_settle.analyse(TIME, out, reset_wave(), VDD)
    assert figures["settle_1v25_ns"] == pytest.approx(210.0, abs=1.0)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_one_return_fails():
    out, _, _ = output_wave()
    with pytest.raises(MeasureError):
        buf_settle.analyse(TIME, out, reset_wave(edges=(EDGE_LONG,)), VDD)


def test_rising_output_fails():
    out, _, _ = output_wave()
    with pytest.raises(MeasureError):
        buf_settle.analyse(TIME, 2 * V0 + 1.25 - out, reset_wave(), VDD)


def test_slow_tail_reads_long():
    # The final value is taken at the end of the hold, so a slow tail shows
    # as a long settling time rather than as a failure.
    out, _, _ = output_wave(tau_long=400e-9)
    figures = buf_settle.analyse(TIME, out, reset_wave(), VDD)
    assert figures["settle_1v25_ns"] > 500


# ---------------------------------------------------------------------------
# Ripple on the long ramp
# ---------------------------------------------------------------------------

RAMP_START = 2e-6
RIPPLE_HZ = 60e6


def rippled(amplitude, begin=RAMP_START + 8e-6, end=RAMP_START + 10e-6):
    """Output with a sine of the given amplitude added between begin and end."""
    out, _, _ = output_wave()
    inside = (TIME >= begin) & (TIME <= end)
    out[inside] += amplitude * np.sin(2 * np.pi * RIPPLE_HZ * TIME[inside])
    return out


@pytest.mark.parametrize("amplitude", [5e-6, 10e-6])
def test_ripple_reads_peak_to_peak(amplitude):
    figures = buf_settle.analyse(TIME, rippled(amplitude), reset_wave(), VDD)
    assert figures["ripple_mv"] == pytest.approx(2 * amplitude * 1e3, rel=0.02)


def test_straight_ramp_has_no_ripple():
    out, _, _ = output_wave()
    assert buf_settle.analyse(TIME, out, reset_wave(), VDD)["ripple_mv"] < 1e-6


def test_ripple_outside_the_window_is_not_read():
    # A ring in the first microsecond of the ramp, or in the short ramp,
    # lies outside the window 8 to 10 us into the long ramp.
    early = rippled(50e-6, RAMP_START + 0.5e-6, RAMP_START + 1.5e-6)
    late = rippled(50e-6, EDGE_LONG + HOLD, EDGE_SHORT)
    for out in (early, late):
        assert buf_settle.analyse(TIME, out, reset_wave(), VDD)["ripple_mv"] < 1e-6


def test_ripple_window_past_the_ramp_fails():
    out, _, _ = output_wave()
    with pytest.raises(MeasureError):
        buf_settle.ramp_ripple(TIME, out, RAMP_START, RAMP_START + 9e-6)


def test_ripple_without_a_released_reset_fails():
    reset = np.where(TIME >= EDGE_LONG, VDD, 0.0)
    reset[TIME >= EDGE_LONG + HOLD] = 0.0
    with pytest.raises(MeasureError):
        buf_settle.long_ramp_start(TIME, reset, VDD)


def test_ripple_with_few_samples_fails():
    coarse = TIME[::200]
    out, _, _ = output_wave()
    with pytest.raises(MeasureError):
        buf_settle.ramp_ripple(coarse, out[::200], RAMP_START, EDGE_LONG)


def write_run(folder, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(len(TIME))]
    (folder / "buf_settle.dat").write_text("\n".join(lines) + "\n")


def test_whole_run(tmp_path, monkeypatch, capsys):
    out, long_settle, _ = output_wave()
    nodes = {name: np.full_like(TIME, level) for name, level in
             (("v(xramp.xbuf.gp)", 2.1), ("v(xramp.xbuf.zp)", 2.0),
              ("v(xramp.xbuf.gn)", 0.7), ("v(xramp.xbuf.zn)", 0.9))}
    write_run(tmp_path, {"time": TIME, "v(ramp)": out, "v(ramp_int)": out,
                         "v(int_rst_h)": reset_wave(), "v(vdd)": np.full_like(TIME, VDD), **nodes})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    buf_settle.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_1v25_ns"]) == pytest.approx(long_settle * 1e9, abs=1.0)
    assert float(printed["rz_across_peak_v"]) == pytest.approx(0.2, abs=1e-6)
    assert float(printed["rz_body_peak_v"]) == pytest.approx(2.1, abs=1e-6)
    assert float(printed["ripple_mv"]) < 1e-6


def test_missing_vector_fails(tmp_path, monkeypatch):
    out, _, _ = output_wave()
    write_run(tmp_path, {"time": TIME, "v(ramp)": out, "v(vdd)": np.full_like(TIME, VDD)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_settle.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_settle.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    out, _, _ = output_wave()
    write_run(tmp_path, {"time": TIME, "v(ramp)": out, "v(ramp_int)": out,
                         "v(int_rst_h)": reset_wave(), "v(vdd)": np.full_like(TIME, VDD)})
    with open(tmp_path / "buf_settle.dat", "a") as handle:
        handle.write("2e-5 0.45 x 0 3.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_settle.main()


# ---------------------------------------------------------------------------
# Nulling resistor stress
# ---------------------------------------------------------------------------

def stress_data(rzp_across, rzn_across):
    ramp = np.linspace(0.0, 1.0, 200)
    return {
        "v(xramp.xbuf.gp)": 2.0 + rzp_across * ramp,
        "v(xramp.xbuf.zp)": np.full(200, 2.0),
        "v(xramp.xbuf.gn)": 0.8 - rzn_across * ramp,
        "v(xramp.xbuf.zn)": np.full(200, 0.8),
    }


@pytest.mark.parametrize("rzp, rzn", [(0.3, 0.1), (0.1, 0.3)])
def test_resistor_stress_takes_worst_of_both(rzp, rzn):
    figures = buf_settle.resistor_stress(stress_data(rzp, rzn))
    assert figures["rz_across_peak_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["rz_body_peak_v"] == pytest.approx(2.0 + rzp, abs=1e-9)


def test_resistor_stress_sign_does_not_matter():
    data = stress_data(0.2, 0.0)
    data["v(xramp.xbuf.gp)"] = 2.0 - (data["v(xramp.xbuf.gp)"] - 2.0)
    assert buf_settle.resistor_stress(data)["rz_across_peak_v"] == pytest.approx(0.2, abs=1e-9)


def test_resistor_stress_missing_node_fails():
    data = stress_data(0.2, 0.1)
    del data["v(xramp.xbuf.zn)"]
    with pytest.raises(MeasureError):
        buf_settle.resistor_stress(data)
