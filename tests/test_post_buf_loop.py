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


def two_pole(frequency, second=P2, gain=A0):
    return gain / ((1 + 1j * frequency / P1) * (1 + 1j * frequency / second))


def exact_unity(second=P2, gain=A0):
    # |T|^2 = 1 is a quadratic in x = f^2
    a = 1 / (P1**2 * second**2)
    b = 1 / P1**2 + 1 / second**2
    c = 1 - gain**2
    x = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = np.sqrt(x)
    margin = 180 - np.degrees(np.arctan(unity / P1) + np.arctan(unity / second))
    return unity, margin


# One loop per input: the second pole and the gain differ, so the worst
# input is known and carries its own unity-gain frequency and DC gain.
SECONDS = {"0v40": 6e6, "1v00": 20e6, "1v75": 40e6}
GAINS = {"0v40": 0.5e4, "1v00": 1e4, "1v75": 2e4}


def bench_vectors(gain, drive=0.5 - 0.25j):
    # The bench drives inn and reads out, with T = -out/inn.
    out = -gain * drive
    inn = np.full_like(gain, drive)
    return out.real, out.imag, inn.real, inn.imag


def write(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def loop_record(gain):
    out_re, out_im, inn_re, inn_im = bench_vectors(gain)
    return {"frequency": FREQUENCY, "out_re": out_re, "out_im": out_im,
            "inn_re": inn_re, "inn_im": inn_im}


def loop_records(seconds=SECONDS, gains=GAINS):
    return {name: loop_record(two_pole(FREQUENCY, seconds[name], gains[name])) for name in SECONDS}


def idle_record(iq=140e-6):
    time = np.linspace(0, 1e-6, 201)
    return {"time": time, "iq": np.full_like(time, iq)}


def write_run(folder, seconds=SECONDS, gains=GAINS, iq=140e-6):
    for name, loop in loop_records(seconds, gains).items():
        write(folder, f"loop_{name}.dat", list(loop), zip(*loop.values()))
    idle = idle_record(iq)
    write(folder, "idle.dat", list(idle), zip(*idle.values()))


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


@pytest.mark.parametrize("worst", list(SECONDS))
def test_worst_input_picked(worst):
    # The closest second pole goes to each input in turn, so the margin is
    # taken from the right input whatever its place.
    others = [name for name in SECONDS if name != worst]
    seconds = {worst: 3e6, others[0]: 20e6, others[1]: 40e6}
    figures = buf_loop.analyse(loop_records(seconds), idle_record())
    unity, margin = exact_unity(3e6, GAINS[worst])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(GAINS[worst]), abs=0.01)
    assert figures["pm_worst_input_v"] == buf_loop.INPUTS[worst]
    for name in SECONDS:
        expected = exact_unity(seconds[name], GAINS[name])[1]
        assert figures[f"pm_{name}_deg"] == pytest.approx(expected, abs=0.5)


def test_whole_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    buf_loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    unity, margin = exact_unity(SECONDS["0v40"], GAINS["0v40"])
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(printed["pm_1v00_deg"]) == pytest.approx(exact_unity()[1], abs=0.5)
    assert float(printed["ugf_mhz"]) == pytest.approx(unity / 1e6, rel=0.01)
    assert float(printed["dc_gain_db"]) == pytest.approx(20 * np.log10(GAINS["0v40"]), abs=0.01)
    assert float(printed["iq_ua"]) == pytest.approx(140.0, rel=1e-3)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        buf_loop.loop_figures(FREQUENCY, -two_pole(FREQUENCY))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        buf_loop.loop_figures(FREQUENCY, 1e6 * two_pole(FREQUENCY) / two_pole(FREQUENCY))


def test_positive_feedback_at_one_input_fails():
    loops = loop_records()
    loops["1v75"] = loop_record(-two_pole(FREQUENCY))
    with pytest.raises(MeasureError, match="1v75"):
        buf_loop.analyse(loops, idle_record())


def test_missing_input_fails():
    loops = loop_records()
    del loops["0v40"]
    with pytest.raises(MeasureError):
        buf_loop.analyse(loops, idle_record())


@pytest.mark.parametrize("name", ["loop_0v40.dat", "loop_1v00.dat", "loop_1v75.dat", "idle.dat"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    with open(tmp_path / "loop_1v00.dat", "a") as handle:
        handle.write("1e9 0.1 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()


def test_missing_vector_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    text = (tmp_path / "loop_1v75.dat").read_text().replace("out_im", "out_imag", 1)
    (tmp_path / "loop_1v75.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        buf_loop.main()


def test_missing_idle_vector_fails():
    idle = idle_record()
    del idle["iq"]
    with pytest.raises(MeasureError):
        buf_loop.analyse(loop_records(), idle)
