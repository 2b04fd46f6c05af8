# ---------------------------------------------------------------------------
# test_post_buf_loop.py
# Tests of the buffer loop-gain measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import buf_loop

# Two-pole loop: 80 dB, poles at 1 kHz and 20 MHz
A0 = 1e4
P1 = 1e3
P2 = 20e6
FREQUENCY = np.logspace(1, 9, 641)


def two_pole(frequency):
    return A0 / ((1 + 1j * frequency / P1) * (1 + 1j * frequency / P2))


def exact_unity():
    # |T|^2 = 1 is a quadratic in x = f^2
    a = 1 / (P1**2 * P2**2)
    b = 1 / P1**2 + 1 / P2**2
    c = 1 - A0**2
    x = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = np.sqrt(x)
    margin = 180 - np.degrees(np.arctan(unity / P1) + np.arctan(unity / P2))
    return unity, margin


def bench_vectors(gain, drive=0.5 - 0.25j):
    # The bench drives inn and reads out, with T = -out/inn.
    out = -gain * drive
    inn = np.full_like(gain, drive)
    return out.real, out.imag, inn.real, inn.imag


def write(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_run(folder, gain, iq=140e-6):
    out_re, out_im, inn_re, inn_im = bench_vectors(gain)
    write(folder, "loop.dat", ["frequency", "out_re", "out_im", "inn_re", "inn_im"],
          zip(FREQUENCY, out_re, out_im, inn_re, inn_im))
    time = np.linspace(0, 1e-6, 201)
    write(folder, "idle.dat", ["time", "iq"], zip(time, np.full_like(time, iq)))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_two_pole_figures():
    unity, margin = exact_unity()
    gain = buf_loop.loop_gain(*bench_vectors(two_pole(FREQUENCY)))
    figures = buf_loop.loop_figures(FREQUENCY, gain)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)


def test_second_pole_moves_margin():
    # A second pole at half the frequency must lower the margin clearly.
    near = A0 / ((1 + 1j * FREQUENCY / P1) * (1 + 1j * FREQUENCY / (P2 / 2)))
    far = buf_loop.loop_figures(FREQUENCY, two_pole(FREQUENCY))["pm_deg"]
    close = buf_loop.loop_figures(FREQUENCY, near)["pm_deg"]
    assert far - close > 10


def test_idle_current_ignores_start():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.3e-6, 1e-3, 140e-6)
    assert buf_loop.idle_current(time, current) == pytest.approx(140e-6, rel=1e-6)


def test_whole_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, two_pole(FREQUENCY))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    buf_loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_ua"]) == pytest.approx(140.0, rel=1e-3)
    assert float(printed["dc_gain_db"]) == pytest.approx(80.0, abs=0.01)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        buf_loop.loop_figures(FREQUENCY, -two_pole(FREQUENCY))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        buf_loop.loop_figures(FREQUENCY, 1e6 * two_pole(FREQUENCY) / two_pole(FREQUENCY))


def test_missing_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path, two_pole(FREQUENCY))
    (tmp_path / "idle.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path, two_pole(FREQUENCY))
    with open(tmp_path / "loop.dat", "a") as handle:
        handle.write("1e9 0.1 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()


def test_missing_vector_fails(tmp_path, monkeypatch):
    write_run(tmp_path, two_pole(FREQUENCY))
    text = (tmp_path / "loop.dat").read_text().replace("out_im", "out_imag", 1)
    (tmp_path / "loop.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()
