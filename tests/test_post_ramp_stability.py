# ---------------------------------------------------------------------------
# test_post_ramp_stability.py
# Tests of the ramp generator's pole damping measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import ramp_stability

FREQUENCY = np.logspace(5, 9, 401)
S = 2j * np.pi * FREQUENCY

# Node impedance of about 10 pF against a few kOhm, as at ramp_int
R_NODE = 2.5e3
C_NODE = 10e-12


def resonant(zeta, natural=60e6, weight=0.3):
    """Impedance with one complex pole pair of the given damping ratio
    beside a real pole, both with known values."""
    omega = 2 * np.pi * natural
    background = R_NODE / (1 + S * R_NODE * C_NODE) + 1 / (S * C_NODE)
    pair = weight * R_NODE * 2 * zeta * omega * S / (S**2 + 2 * zeta * omega * S + omega**2)
    return background + pair


def record(impedance, frequency=FREQUENCY):
    return {"frequency": frequency, "z_re": impedance.real, "z_im": impedance.imag}


def records(zetas):
    return {tag: record(resonant(zeta)) for tag, zeta in zip(ramp_stability.LEVELS, zetas)}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.1, 0.2, 0.4])
def test_damping_of_a_known_pair(zeta):
    figures = ramp_stability.level_figures(FREQUENCY, resonant(zeta))
    assert figures["zeta"] == pytest.approx(zeta, abs=0.01)
    assert figures["mode_mhz"] == pytest.approx(60.0, rel=0.01)


def test_unstable_pair_reads_negative():
    # An AC analysis gives a finite answer around an unstable operating
    # point, so the sign of the fitted pole's real part must survive.
    figures = ramp_stability.level_figures(FREQUENCY, resonant(-0.02))
    assert figures["zeta"] == pytest.approx(-0.02, abs=0.005)


def test_real_unstable_pole_fails_the_figure():
    impedance = R_NODE / (1 - S / (2 * np.pi * 20e6)) + 1 / (S * C_NODE)
    figures = ramp_stability.level_figures(FREQUENCY, impedance)
    assert figures["zeta"] == ramp_stability.REAL_UNSTABLE


def test_no_resonance_reads_one():
    impedance = R_NODE / (1 + S * R_NODE * C_NODE) + 1 / (S * C_NODE)
    assert ramp_stability.level_figures(FREQUENCY, impedance)["zeta"] == 1.0


def test_pair_outside_the_band_is_left_out():
    figures = ramp_stability.level_figures(FREQUENCY, resonant(0.05, natural=700e6))
    assert figures["zeta"] == 1.0


@pytest.mark.parametrize("zetas", [(0.2, 0.5, 0.8), (0.8, 0.5, 0.2), (0.5, 0.2, 0.8)])
def test_worst_level_in_any_order(zetas):
    figures = ramp_stability.analyse(records(zetas))
    worst = list(ramp_stability.LEVELS)[zetas.index(0.2)]
    assert figures["zeta_min"] == pytest.approx(0.2, abs=0.01)
    assert figures["zeta_worst_level_v"] == ramp_stability.LEVELS[worst]
    for tag, zeta in zip(ramp_stability.LEVELS, zetas):
        assert figures[f"zeta_{tag}"] == pytest.approx(zeta, abs=0.05)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_level_fails():
    data = records((0.2, 0.5, 0.8))
    del data["1v10"]
    with pytest.raises(MeasureError):
        ramp_stability.analyse(data)


def test_missing_vector_fails():
    data = records((0.2, 0.5, 0.8))
    del data["0v50"]["z_im"]
    with pytest.raises(MeasureError):
        ramp_stability.analyse(data)


def test_unordered_sweep_fails():
    with pytest.raises(MeasureError):
        ramp_stability.level_figures(FREQUENCY[::-1], resonant(0.2)[::-1])


def test_noise_that_no_fit_follows_fails():
    generator = np.random.default_rng(1)
    impedance = resonant(0.2) * (1 + 0.05 * generator.standard_normal(len(FREQUENCY)))
    with pytest.raises(MeasureError):
        ramp_stability.level_figures(FREQUENCY, impedance)


def write_level(folder, tag, impedance):
    lines = ["frequency z_re z_im"]
    lines += [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(FREQUENCY, impedance)]
    (folder / f"ramp_z_{tag}.dat").write_text("\n".join(lines) + "\n")


def test_whole_run(tmp_path, monkeypatch, capsys):
    for tag, zeta in zip(ramp_stability.LEVELS, (0.6, 0.25, 0.9)):
        write_level(tmp_path, tag, resonant(zeta))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_stability.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["zeta_min"]) == pytest.approx(0.25, abs=0.01)
    assert float(printed["zeta_worst_level_v"]) == pytest.approx(1.1)


def test_missing_file_fails(tmp_path, monkeypatch):
    for tag in ("0v50", "1v10"):
        write_level(tmp_path, tag, resonant(0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp_stability.main()
