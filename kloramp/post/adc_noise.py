# ---------------------------------------------------------------------------
# adc_noise.py
# Temporal noise after CDS from small-signal spectra
# ---------------------------------------------------------------------------

import os

import numpy as np

from kloramp.measure import MeasureError, emit, first_crossing, read_wrdata, run_file

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Conversion timing, in counts of the 100 MHz clock. Auto-zero opens two
# counts before PRE ends, so the reset trip falls near count 126.
COUNT = 10e-9
RESET_TRIP = 126
RAMP_SPACING = 496 - 200
LAST_CODE = 1023
CODES = np.linspace(0, LAST_CODE, 32)

# Slope fit window after the reset release
FIT_START = 0.3e-6
FIT_END = 1.5e-6

# Integration grid
LOG_POINTS = 200
PERIOD_POINTS = 32
PERIODS = 256

# The comparator gain must be flat at this fraction of the lowest CDS
# frequency, or the auto-zero loop of the bench reaches into the band.
PLATEAU_FRACTION = 0.1
PLATEAU_TOLERANCE = 0.9

SPECTRA = ("ramp", "buffer", "source", "comparator")

# Thermal noise of the kit switches and resistors, written by the deck for
# each run. Every one must be positive, since a fully-on hv NMOS can give
# negative or nan thermal noise and a resistor model can lose its noise.
# The auto-zero switches are not read, because the drawn comparator is
# simulated from its extraction, whose devices signoff renumbers.
PARTS = {
    "ramp": ("reset_switch", "v0_rppd", "v0_rhigh"),
    "buffer": (),
    "source": ("reset_switch", "v0_rppd", "v0_rhigh"),
    "comparator": (),
}

# Operating point of the noise runs: the auto-zero switches hold each
# preamp gate at its own drain, and the two drains agree.
HOLD_LIMIT = 1e-3
BALANCE_LIMIT = 1e-3


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def power_law_integral(frequency, density):
    """Integral of a power density given on a rising grid, exact for a
    power law in each interval."""
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = density[:-1], density[1:]
    ratio = f2 / f1
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s2 / s1) / np.log(ratio)
        general = s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    flat = s1 * f1 * np.log(ratio)
    parts = np.where(np.abs(slope + 1) < 1e-9, flat, general)
    zero = (s1 == 0) | (s2 == 0)
    parts = np.where(zero, 0.5 * (s1 + s2) * (f2 - f1), parts)
    return float(np.sum(parts))


def interpolate(frequency, density, points):
    """Log-log interpolation of a positive density."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def weighted_integral(frequency, density, kernel, average, longest, shortest):
    """Integral of density times an oscillating kernel.

    Below a split frequency the kernel is evaluated on a grid fine enough
    for its slowest period; above it only its average over a period is
    used, which is exact once many periods fit in each grid step.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = frequency[0], frequency[-1]
    split = min(high, PERIODS / shortest)

    decades = np.log10(split / low)
    logarithmic = np.logspace(np.log10(low), np.log10(split), max(2, int(decades * LOG_POINTS) + 1))
    linear = np.arange(low, split, 1.0 / (PERIOD_POINTS * longest))
    fine = np.unique(np.concatenate((logarithmic, linear, [split])))
    total = float(np.trapezoid(interpolate(frequency, density, fine) * kernel(fine), fine))

    if split < high:
        above = frequency > split
        tail_f = np.concatenate(([split], frequency[above]))
        tail_s = interpolate(frequency, density, tail_f) * average(tail_f)
        total += power_law_integral(tail_f, tail_s)
    return total


def cds_variance(frequency, density, interval):
    """Variance of n(t + interval) - n(t) for a one-sided density."""
    def kernel(f):
        return 4.0 * np.sin(np.pi * f * interval) ** 2

    def average(f):
        return np.full_like(f, 2.0)

    return weighted_integral(frequency, density, kernel, average, interval, interval)


def charge_variance(frequency, density, spacing, first, second):
    """Variance of the charge difference of two ramps fed by one current.

    The first ramp integrates from 0 to first, the second from spacing to
    spacing + second. density is the one-sided current density in A^2/Hz.
    """
    def kernel(f):
        omega = 2 * np.pi * f
        late = np.exp(1j * omega * spacing) * (np.exp(1j * omega * second) - 1)
        early = np.exp(1j * omega * first) - 1
        return np.abs(late - early) ** 2 / omega ** 2

    def average(f):
        return 4.0 / (2 * np.pi * f) ** 2

    return weighted_integral(frequency, density, kernel, average,
                             spacing + second, min(first, second, spacing))


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def spectrum(data, name):
    """Output power density, gain magnitude and parts of one noise run."""
    try:
        frequency = data["frequency"]
        output = data["onoise_spectrum"]
        referred = data["inoise_spectrum"]
    except KeyError as error:
        raise MeasureError(f"{name}: vector {error} missing") from None
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{name}: frequency not rising from above zero")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError(f"{name}: noise density not positive")

    parts = {}
    for part in PARTS[name]:
        density = data.get(f"part_{part}")
        if density is None:
            raise MeasureError(f"{name}: part {part} missing")
        bad = np.nonzero(density <= 0)[0]
        if bad.size:
            raise MeasureError(f"{name}: part {part} gives {density[bad[0]]:.3g} at {frequency[bad[0]]:.3g} Hz")
        parts[part] = density
    return frequency, output, np.sqrt(output / referred), parts


def operating_point(data):
    """Worst gate hold and drain balance of the comparator over the noise
    runs, each of which must have converged as a DC solution."""
    try:
        status, hold, balance = data["status"], data["hold"], data["balance"]
    except KeyError as error:
        raise MeasureError(f"operating points: vector {error} missing") from None
    if len(status) != len(SPECTRA):
        raise MeasureError(f"operating points: {len(status)} runs, expected {len(SPECTRA)}")
    for name, converged, gate, drain in zip(SPECTRA, status, hold, balance):
        if converged != 0:
            raise MeasureError(f"{name}: operating point did not converge as a DC solution")
        if gate > HOLD_LIMIT:
            raise MeasureError(f"{name}: comparator gate {gate * 1e3:.3g} mV from its drain")
        if drain > BALANCE_LIMIT:
            raise MeasureError(f"{name}: comparator drains {drain * 1e3:.3g} mV apart")
    return float(np.max(hold)), float(np.max(balance))


def ramp_slope(time, ramp, reset, vdd):
    """Slope of the ramp after the reset release, by a line fit."""
    release = first_crossing(time, reset, vdd / 2, "fall")
    window = (time >= release + FIT_START) & (time <= release + FIT_END)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few samples in the slope window")
    slope = np.polyfit(time[window], ramp[window], 1)[0]
    if slope <= 0:
        raise MeasureError(f"ramp does not rise after the release ({slope:.3g} V/s)")
    return float(slope)


def comparator_band(gain, frequency, lowest):
    """Low-frequency gain and the band shape, normalised to one, that the
    comparator puts on anything at its ramp input."""
    peak = int(np.argmax(gain))
    flat = gain[peak]
    check = PLATEAU_FRACTION / lowest
    if check < frequency[0] or np.interp(check, frequency, gain) < PLATEAU_TOLERANCE * flat:
        raise MeasureError(f"comparator gain not flat at {check:.3g} Hz")
    band = np.ones_like(gain)
    band[peak:] = (gain[peak:] / flat) ** 2
    return float(flat), band


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def held_reset(capacitance, temperature):
    """kT/C that the opening reset switch leaves on C_int, held through its
    ramp (V^2). Two ramps, each after its own reset, carry it twice."""
    if not capacitance > 0:
        raise MeasureError("C_int must be positive")
    if not temperature > -KELVIN:
        raise MeasureError(f"temperature {temperature} C is below absolute zero")
    return BOLTZMANN * (temperature + KELVIN) / capacitance


def contributions(frequency, spectra, slope, current, temperature, codes=CODES):
    """Each contributor in LSB rms after CDS at every code, the comparator's
    low-frequency gain and the band it puts on the ramp path.

    The reset switch's noise on the ramp bus is taken out of the V0 path and
    counted as the kT/C of C_int that each reset leaves held: it is a step
    that lasts the whole ramp, so the comparator's band does not filter it."""
    lsb = slope * COUNT
    spacing = RAMP_SPACING * COUNT
    first = RESET_TRIP * COUNT
    intervals = spacing + np.asarray(codes) * COUNT
    gain, band = comparator_band(spectra["comparator_gain"], frequency, intervals[-1])

    ramp = spectra["ramp"] * band
    buffer = spectra["buffer"] * band
    switch = spectra["ramp_reset_switch"] * band
    source = spectra["source"] * band
    comparator = spectra["comparator"] / gain ** 2
    held = np.sqrt(2 * held_reset(current / slope, temperature)) / lsb

    rows = []
    for code, interval in zip(codes, intervals):
        total = cds_variance(frequency, ramp, interval)
        alone = cds_variance(frequency, buffer, interval)
        sampled = cds_variance(frequency, switch, interval)
        if total < alone + sampled:
            raise MeasureError(f"ramp bus noise below the buffer's and the reset switch's at code {code:.0f}")
        charge = charge_variance(frequency, source, spacing, first, first + code * COUNT)
        rows.append({
            "noise_v0_lsb": np.sqrt(total - alone - sampled) / lsb,
            "noise_reset_lsb": held,
            "noise_buffer_lsb": np.sqrt(alone) / lsb,
            "noise_source_lsb": np.sqrt(charge) / (current * COUNT),
            "noise_comparator_lsb": np.sqrt(cds_variance(frequency, comparator, interval)) / lsb,
        })
    return rows, gain, band


def worst(rows, codes=CODES):
    """Worst of each contributor over the codes, and the worst of their
    root-sum-square with the code at which it falls."""
    names = list(rows[0])
    figures = {name: max(row[name] for row in rows) for name in names}
    totals = [np.sqrt(sum(row[name] ** 2 for name in names)) for row in rows]
    index = int(np.argmax(totals))
    figures["noise_lsb"] = float(totals[index])
    figures["noise_worst_code"] = float(codes[index])
    return figures


def part_figures(frequency, parts, slope, current, gain, band, code):
    """Each part in LSB rms after CDS at one code, weighted as the run it
    belongs to."""
    spacing = RAMP_SPACING * COUNT
    first = RESET_TRIP * COUNT
    interval = spacing + code * COUNT

    figures = {}
    for name, run in parts.items():
        for part, density in run.items():
            if name == "source":
                charge = charge_variance(frequency, density * band, spacing, first, first + code * COUNT)
                value = np.sqrt(charge) / (current * COUNT)
            else:
                weighted = density / gain ** 2 if name == "comparator" else density * band
                value = np.sqrt(cds_variance(frequency, weighted, interval)) / (slope * COUNT)
            figures[f"{name}_{part}_lsb"] = float(value)
    return figures


def analyse(spectra_data, slope_data, op_data, temperature):
    hold, balance = operating_point(op_data)

    frequency = None
    spectra = {}
    parts = {}
    for name in SPECTRA:
        grid, power, gain, parts[name] = spectrum(spectra_data[name], name)
        if frequency is None:
            frequency = grid
        elif len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-9):
            raise MeasureError(f"{name}: frequency grid differs from the ramp run")
        spectra[name] = power
        if name == "comparator":
            spectra["comparator_gain"] = gain
    spectra["ramp_reset_switch"] = parts["ramp"]["reset_switch"]

    try:
        time = slope_data["time"]
        slope = ramp_slope(time, slope_data["v(ramp)"], slope_data["v(int_rst_h)"],
                           float(np.median(slope_data["v(vdd)"])))
        current = abs(float(np.median(slope_data["i(vhold)"])))
    except KeyError as error:
        raise MeasureError(f"slope run: vector {error} missing") from None
    if current <= 0:
        raise MeasureError("no ramp source current")

    rows, gain, band = contributions(frequency, spectra, slope, current, temperature)
    figures = worst(rows)
    figures["lsb_mv"] = slope * COUNT * 1e3
    figures["c_int_pf"] = current / slope * 1e12
    figures["comparator_gain"] = gain
    figures["comparator_hold_mv"] = hold * 1e3
    figures["comparator_balance_mv"] = balance * 1e3
    figures |= part_figures(frequency, parts, slope, current, gain, band, figures["noise_worst_code"])
    return figures


def read_runs(folder):
    """Spectra, slope run and operating points that the deck wrote into
    folder. A run without a DC operating point writes no spectra, so its own
    failure is reported ahead of the missing files."""
    op = read_wrdata(os.path.join(folder, "adc_noise_op.dat"))
    operating_point(op)
    spectra = {name: read_wrdata(os.path.join(folder, f"adc_noise_{name}.dat")) for name in SPECTRA}
    slope = read_wrdata(os.path.join(folder, "adc_noise_slope.dat"))
    return spectra, slope, op


def main():
    spectra, slope, op = read_runs(os.path.dirname(run_file("adc_noise_op.dat")))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    for name, value in analyse(spectra, slope, op, float(temperature)).items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
