# ---------------------------------------------------------------------------
# test_post_adc_noise.py
# Tests of the temporal noise measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kloramp.measure import MeasureError
from kloramp.post import adc_noise

FREQUENCY = np.logspace(0, 10, 201)
SLOPE = 0.0977e6
CURRENT = 0.977e-6
POLE = 10e6
GAIN = 30.0
LSB = SLOPE * adc_noise.COUNT
TEMP = 27.0

# kT/C of 10 pF at 300.15 K, held twice: sqrt(2 * 1.380649e-23 * 300.15 / 1e-11) V
HELD_LSB = 2.87889e-5 / LSB


def lorentzian(level, corner, frequency=FREQUENCY):
    return level / (1 + (frequency / corner) ** 2)


PART = (2e-9) ** 2


def record(output_density, gain, parts=(), part=None):
    """A noise run as read_wrdata returns it, in power densities."""
    data = {"frequency": FREQUENCY.copy(), "onoise_spectrum": output_density.copy(),
            "inoise_spectrum": output_density / gain ** 2}
    for name in parts:
        data[f"part_{name}"] = np.full_like(FREQUENCY, PART) if part is None else part.copy()
    return data


def slope_record(slope=SLOPE):
    time = np.arange(0, 3e-6, 1e-9)
    release = 1e-6
    ramp = 0.45 + slope * np.maximum(time - release, 0)
    reset = np.where(time < release, 3.3, 0.0)
    return {"time": time, "v(ramp)": ramp, "v(int_rst_h)": reset,
            "v(vdd)": np.full_like(time, 3.3), "i(vhold)": np.full_like(time, CURRENT)}


def synthetic(v0=(40e-9) ** 2, buffer=(25e-9) ** 2, source=(0.3e-12) ** 2, comparator=(35e-9) ** 2):
    """White densities: v0 and buffer at the ramp bus, source current, and
    comparator referred to its input, with a one-pole comparator. Every part
    is white at PART, except at the comparator output, where it carries the
    comparator's band."""
    band = 1 / np.sqrt(1 + (FREQUENCY / POLE) ** 2)
    flat = np.ones_like(FREQUENCY)
    parts = adc_noise.PARTS
    return {
        "ramp": record((v0 + buffer) * flat, flat, parts["ramp"]),
        "buffer": record(buffer * flat, flat, parts["buffer"]),
        "source": record(source * flat, flat, parts["source"]),
        "comparator": record(comparator * (GAIN * band) ** 2, GAIN * band, parts["comparator"],
                             PART * band ** 2),
    }


def op_record(status=(0, 0, 0, 0), hold=(0.3e-3, 0.2e-3, 0.1e-3, 0.3e-3),
              balance=(10e-6, 20e-6, 10e-6, 10e-6)):
    """The operating point of each noise run, in the deck's order."""
    return {"run": np.arange(1.0, len(status) + 1), "status": np.array(status, dtype=float),
            "hold": np.array(hold), "balance": np.array(balance)}


# ---------------------------------------------------------------------------
# Integrals with known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, interval", [(50e3, 3e-6), (1e6, 14e-6), (200e3, 1e-6)])
def test_cds_one_pole(corner, interval):
    level = 1e-15
    expected = level * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * interval))
    result = adc_noise.cds_variance(FREQUENCY, lorentzian(level, corner), interval)
    assert result == pytest.approx(expected, rel=0.01)


def test_power_law_integral_exact():
    frequency = np.array([1.0, 10.0, 100.0])
    assert adc_noise.power_law_integral(frequency, 1 / frequency) == pytest.approx(np.log(100.0))
    assert adc_noise.power_law_integral(frequency, frequency ** 2) == pytest.approx((100.0 ** 3 - 1) / 3)


@pytest.mark.parametrize("second", [1.28e-6, 5e-6, 12.8e-6])
def test_charge_white_current(second):
    level = 1e-25
    first, spacing = 1.28e-6, 2.96e-6
    flat = np.full_like(FREQUENCY, level)
    result = adc_noise.charge_variance(FREQUENCY, flat, spacing, first, second)
    assert result == pytest.approx(level * (first + second) / 2, rel=0.01)


def test_charge_slow_current_subtracts():
    # A current that barely changes within a conversion moves both ramps
    # alike, so only the difference of the ramp lengths remains.
    frequency = np.logspace(-3, 10, 261)
    level, corner = 1e-20, 10.0
    first, second, spacing = 1.28e-6, 5e-6, 2.96e-6
    result = adc_noise.charge_variance(frequency, lorentzian(level, corner, frequency),
                                       spacing, first, second)
    expected = level * np.pi * corner / 2 * (second - first) ** 2
    assert result == pytest.approx(expected, rel=0.02)


# ---------------------------------------------------------------------------
# Whole measurement
# ---------------------------------------------------------------------------

def test_white_figures():
    v0, buffer, source, comparator = (40e-9) ** 2, (25e-9) ** 2, (0.3e-12) ** 2, (35e-9) ** 2
    figures = adc_noise.analyse(synthetic(v0, buffer, source, comparator), slope_record(), op_record(), TEMP)
    bandwidth = np.pi * POLE
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert figures["c_int_pf"] == pytest.approx(CURRENT / SLOPE * 1e12, rel=1e-3)
    assert figures["comparator_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["noise_v0_lsb"] == pytest.approx(np.sqrt((v0 - PART) * bandwidth) / LSB, rel=0.01)
    assert figures["noise_reset_lsb"] == pytest.approx(HELD_LSB, rel=1e-4)
    assert figures["noise_buffer_lsb"] == pytest.approx(np.sqrt(buffer * bandwidth) / LSB, rel=0.01)
    assert figures["noise_comparator_lsb"] == pytest.approx(np.sqrt(comparator * bandwidth) / LSB, rel=0.01)

    first = adc_noise.RESET_TRIP * adc_noise.COUNT
    second = (adc_noise.RESET_TRIP + 1023) * adc_noise.COUNT
    charge = np.sqrt(source * (first + second) / 2)
    assert figures["noise_source_lsb"] == pytest.approx(charge / (CURRENT * adc_noise.COUNT), rel=0.01)

    names = ("noise_v0_lsb", "noise_reset_lsb", "noise_buffer_lsb", "noise_source_lsb", "noise_comparator_lsb")
    total = np.sqrt(sum(figures[name] ** 2 for name in names))
    assert figures["noise_lsb"] == pytest.approx(total, rel=0.01)
    assert figures["noise_worst_code"] == 1023
    assert figures["comparator_hold_mv"] == pytest.approx(0.3)
    assert figures["comparator_balance_mv"] == pytest.approx(0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_codes(order):
    codes = np.array([0.0, 500.0, 1000.0])[::order]
    rows = [
        {"a": 0.1, "b": 0.4},
        {"a": 0.3, "b": 0.1},
        {"a": 0.2, "b": 0.2},
    ][::order]
    figures = adc_noise.worst(rows, codes)
    assert figures["a"] == 0.3
    assert figures["b"] == 0.4
    assert figures["noise_lsb"] == pytest.approx(np.hypot(0.1, 0.4))
    assert figures["noise_worst_code"] == 0.0


@pytest.mark.parametrize("temperature, capacitance", [(85.0, 9e-12), (-20.0, 11e-12)])
def test_held_reset_follows_temperature_and_capacitance(temperature, capacitance):
    expected = 1.380649e-23 * (temperature + 273.15) / capacitance
    assert adc_noise.held_reset(capacitance, temperature) == pytest.approx(expected, rel=1e-12)
    hot = adc_noise.held_reset(capacitance, 85.0)
    cold = adc_noise.held_reset(capacitance, -20.0)
    assert hot / cold == pytest.approx(358.15 / 253.15, rel=1e-12)


def test_held_reset_needs_a_physical_input():
    with pytest.raises(MeasureError):
        adc_noise.held_reset(0.0, 27.0)
    with pytest.raises(MeasureError):
        adc_noise.held_reset(10e-12, -300.0)


def test_worst_code_stays_inside_the_codes():
    assert adc_noise.CODES[0] == 0
    assert adc_noise.CODES[-1] == 1023


def test_reset_switch_not_counted_twice():
    """The band-limited switch noise leaves the V0 path, and the held kT/C
    takes its place, so a louder switch part lowers the V0 figure."""
    quiet = adc_noise.analyse(synthetic(), slope_record(), op_record(), TEMP)
    spectra = synthetic()
    spectra["ramp"]["part_reset_switch"] *= 4
    louder = adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)
    assert louder["noise_v0_lsb"] < quiet["noise_v0_lsb"]
    assert louder["noise_reset_lsb"] == quiet["noise_reset_lsb"]


def test_slope_follows_corner():
    figures = adc_noise.analyse(synthetic(), slope_record(1.1 * SLOPE), op_record(), TEMP)
    assert figures["lsb_mv"] == pytest.approx(1.1 * LSB * 1e3, rel=1e-3)


def test_part_figures(monkeypatch):
    # Each part is weighted as its own run at the worst code of the total:
    # the comparator band on the ramp bus, the preamp gain at the comparator
    # output, and the charge of the two ramps for the source current.
    monkeypatch.setitem(adc_noise.PARTS, "comparator", ("az1_switch",))
    figures = adc_noise.analyse(synthetic(), slope_record(), op_record(), TEMP)
    assert figures["noise_worst_code"] == 1023
    bus = np.sqrt(PART * np.pi * POLE) / LSB
    assert figures["ramp_v0_rhigh_lsb"] == pytest.approx(bus, rel=0.01)
    assert figures["comparator_az1_switch_lsb"] == pytest.approx(bus / GAIN, rel=0.01)
    first = adc_noise.RESET_TRIP * adc_noise.COUNT
    second = (adc_noise.RESET_TRIP + 1023) * adc_noise.COUNT
    charge = np.sqrt(PART * (first + second) / 2)
    assert figures["source_v0_rppd_lsb"] == pytest.approx(charge / (CURRENT * adc_noise.COUNT), rel=0.01)

    spectra = synthetic()
    spectra["ramp"]["part_v0_rhigh"] *= 4
    louder = adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)
    assert louder["ramp_v0_rhigh_lsb"] == pytest.approx(2 * bus, rel=0.01)
    assert louder["noise_lsb"] == pytest.approx(figures["noise_lsb"], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_operating_point_worst_over_runs(order):
    hold, balance = adc_noise.operating_point(op_record(
        hold=(0.1e-3, 0.7e-3, 0.2e-3, 0.3e-3)[::order],
        balance=(40e-6, 10e-6, 90e-6, 20e-6)[::order]))
    assert hold == pytest.approx(0.7e-3)
    assert balance == pytest.approx(90e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_vector_fails():
    spectra = synthetic()
    del spectra["source"]["inoise_spectrum"]
    with pytest.raises(MeasureError):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_missing_slope_vector_fails():
    slope = slope_record()
    del slope["i(vhold)"]
    with pytest.raises(MeasureError):
        adc_noise.analyse(synthetic(), slope, op_record(), TEMP)


def test_negative_density_fails():
    spectra = synthetic()
    spectra["buffer"]["onoise_spectrum"][50] = -1e-9
    with pytest.raises(MeasureError):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_grid_mismatch_fails():
    spectra = synthetic()
    spectra["comparator"]["frequency"] = spectra["comparator"]["frequency"] * 1.01
    with pytest.raises(MeasureError):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_buffer_above_ramp_fails():
    spectra = synthetic()
    spectra["buffer"] = record(np.full_like(FREQUENCY, 1e-14), np.ones_like(FREQUENCY))
    with pytest.raises(MeasureError, match="below the buffer"):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_comparator_gain_not_flat_fails():
    # An auto-zero corner at 50 kHz reaches into the CDS band.
    spectra = synthetic()
    gain = GAIN * (FREQUENCY / 50e3) / np.sqrt(1 + (FREQUENCY / 50e3) ** 2)
    spectra["comparator"] = record((35e-9) ** 2 * gain ** 2, gain, adc_noise.PARTS["comparator"])
    with pytest.raises(MeasureError, match="not flat"):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_ramp_not_released_fails():
    slope = slope_record()
    slope["v(int_rst_h)"] = np.full_like(slope["time"], 3.3)
    with pytest.raises(MeasureError):
        adc_noise.analyse(synthetic(), slope, op_record(), TEMP)


@pytest.mark.parametrize("run", range(4))
def test_operating_point_not_converged_fails(run):
    status = [0, 0, 0, 0]
    status[run] = 1
    with pytest.raises(MeasureError, match="DC solution"):
        adc_noise.analyse(synthetic(), slope_record(), op_record(status=status), TEMP)


def test_gate_off_its_drain_fails():
    with pytest.raises(MeasureError, match="from its drain"):
        adc_noise.analyse(synthetic(), slope_record(), op_record(hold=(0.3e-3, 0.3e-3, 0.3e-3, 2e-3)), TEMP)


def test_drains_apart_fails():
    with pytest.raises(MeasureError, match="apart"):
        adc_noise.analyse(synthetic(), slope_record(), op_record(balance=(10e-6, 1.5e-3, 10e-6, 10e-6)), TEMP)


def test_missing_operating_point_of_a_run_fails():
    op = {name: values[:3] for name, values in op_record().items()}
    with pytest.raises(MeasureError):
        adc_noise.analyse(synthetic(), slope_record(), op, TEMP)


def test_negative_switch_noise_fails():
    # A fully-on hv NMOS can give negative thermal noise.
    spectra = synthetic()
    spectra["ramp"]["part_reset_switch"][120] = -1e-18
    with pytest.raises(MeasureError, match="reset_switch"):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_silent_resistor_fails():
    spectra = synthetic()
    spectra["ramp"]["part_v0_rppd"][:] = 0.0
    with pytest.raises(MeasureError, match="v0_rppd"):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def test_missing_part_fails():
    spectra = synthetic()
    del spectra["ramp"]["part_v0_rhigh"]
    with pytest.raises(MeasureError, match="v0_rhigh"):
        adc_noise.analyse(spectra, slope_record(), op_record(), TEMP)


def write_run(folder):
    """Every file of a good run, as the deck writes it."""
    def write(name, data):
        names = list(data)
        rows = np.column_stack([data[key] for key in names])
        lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")

    for name, data in synthetic().items():
        write(f"adc_noise_{name}.dat", data)
    write("adc_noise_slope.dat", slope_record())
    write("adc_noise_op.dat", op_record())


def test_whole_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    adc_noise.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lsb_mv"]) == pytest.approx(LSB * 1e3, rel=1e-3)
    assert float(printed["comparator_hold_mv"]) == pytest.approx(0.3, rel=1e-3)


def test_run_without_temperature_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        adc_noise.main()


def test_missing_operating_point_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "adc_noise_op.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        adc_noise.main()


def test_run_without_operating_point_fails(tmp_path, monkeypatch):
    # The deck writes no spectra for a run whose operating point failed.
    write_run(tmp_path)
    (tmp_path / "adc_noise_buffer.dat").unlink()
    op = op_record(status=(0, 1, 0, 0), hold=(0.3e-3, 1, 0.3e-3, 0.3e-3), balance=(1e-5, 1, 1e-5, 1e-5))
    lines = ["run status hold balance"] + [" ".join(f"{value:.6e}" for value in row)
                                          for row in zip(*op.values())]
    (tmp_path / "adc_noise_op.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="buffer: operating point"):
        adc_noise.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in adc_noise.SPECTRA:
        (tmp_path / f"adc_noise_{name}.dat").write_text(
            "frequency onoise_spectrum inoise_spectrum\n1 1e-8 1e-9\n10 1e-8\n")
    (tmp_path / "adc_noise_slope.dat").write_text("time v(ramp)\n0 0.45\n1e-9 0.45\n")
    with pytest.raises(MeasureError):
        adc_noise.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        adc_noise.main()
