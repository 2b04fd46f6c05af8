# ---------------------------------------------------------------------------
# model_bench.py
# Block runs, fit and figures of the converter model
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from kloramp import model
from kloramp.measure import MeasureError, crossings, emit, first_crossing, read_wrdata
from kloramp.post import adc_noise
from kloramp.post.adc import ramp_windows, result_codes
from kloramp.post.adc_inl import LEVELS

ROOT = Path.cwd()

# Block runs
BLOCK_DECK    = "benches/model_block.sp"
MISMATCH_DECK = "benches/model_mismatch.sp"
INL_DECK      = "benches/adc_inl.sp"
NOISE_DECK    = "benches/adc_noise.sp"
BLOCK_STEPS   = (0.20, 0.55, 0.95)
MISMATCH_STEPS = (0.25, 0.88)
MISMATCH_SEEDS = (11, 12, 13, 14, 15, 16)
SCHEDULE_START = 500e-9

# Fit windows after each ramp's int_rst edge
FIT_FROM  = 100e-9
FIT_GUARD = 10e-9
HELD      = 2e-9

# Transfer curve
STEP_LSB  = 0.1
SWEEP     = 1.2         # of full scale, so a compressed curve still ends
FPN_COLUMNS = 128
FPN_SEED  = 1

ERROR_LINE = re.compile(r"(?m)^(Error|ERROR)\b.*$|Timestep too small|simulation\(s\) aborted")
INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?([^\"\s]+)\"?\s*$")
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


class BenchError(RuntimeError):
    """A block run failed or gave nothing to fit."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def expand(text, folder):
    """Inline every .include, each path taken from the including file's
    folder first and then from the project root."""
    def inline(match):
        name = match.group(1)
        for base in (folder, ROOT):
            path = Path(base, name)
            if path.is_file():
                return expand(path.read_text(), path.parent)
        raise BenchError(f"include {name} not found")
    return INCLUDE.sub(inline, text)


def set_params(text, values):
    """Replace the default of each named .param line."""
    for name, value in values.items():
        text, found = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", f".param {name} = {value!r}", text)
        if found != 1:
            raise BenchError(f"parameter {name} is not set once in the deck")
    return text


def deck_text(deck, header, netlist, values=None):
    lines = (ROOT / deck).read_text().split("\n", 1)
    body = expand(lines[1], ROOT)
    body = body.replace("$ROOT", str(ROOT))
    if values:
        body = set_params(body, values)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed."""
    def section(match):
        path, name = match.group(1), match.group(2)
        if Path(path).name in MISMATCH_FILES and not name.endswith("_mismatch"):
            name += "_mismatch"
        return f".lib {path} {name}"
    text, found = re.subn(r"(?m)^\.lib\s+(\S+)\s+(\S+)\s*$", section, text)
    if not found:
        raise BenchError("the header loads no model sections")
    text, found = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)
    if found != 1:
        raise BenchError("the header sets no seed")
    return text


class Run:
    """One ngspice run in a folder of its own, on one thread."""

    started = []

    def __init__(self, folder, text, data):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(text)
        self.data = data
        self.log = self.folder / "run.log"
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)
        Run.started.append(self.process)

    @classmethod
    def stop_all(cls):
        for process in cls.started:
            if process.poll() is None:
                process.kill()
                process.wait()

    def wait(self):
        code = self.process.wait()
        found = ERROR_LINE.search(self.log.read_text(errors="replace"))
        if code != 0 or found:
            reason = found.group(0) if found else f"exit {code}"
            raise BenchError(f"{self.folder.name}: {reason}")
        for name in self.data:
            if not (self.folder / name).is_file():
                raise BenchError(f"{self.folder.name}: no {name}")
        return self.folder


# ---------------------------------------------------------------------------
# Ramp fit
# ---------------------------------------------------------------------------

def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"missing vectors {' '.join(missing)}")


def segments(data, threshold):
    """(edge, end) of the PRE, PRAMP and DRAMP ramps from int_rst."""
    time, reset = data["time"], data["v(int_rst)"]
    falls = list(crossings(time, reset, threshold, "fall"))
    rises = list(crossings(time, reset, threshold, "rise"))
    if len(falls) != 3:
        raise MeasureError(f"{len(falls)} ramps in the block run, three expected")
    ends = []
    for edge in falls:
        later = [t for t in rises if t > edge]
        if not later:
            raise MeasureError("a ramp has no end in the block run")
        ends.append(later[0])
    return list(zip(falls, ends))


def window(time, edge, end):
    inside = (time >= edge + FIT_FROM) & (time <= end - FIT_GUARD)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few samples in a ramp's fit window")
    return inside


def fit_integrator(time, value, edge, end):
    """Start, slope and droop of the integrator over one ramp."""
    v0 = float(np.interp(edge - HELD, time, value))
    inside = window(time, edge, end)
    t = time[inside] - edge
    v = value[inside]
    slope, intercept = np.polyfit(t, v, 1)
    if slope <= 0:
        raise MeasureError("the integrator does not rise")
    start_guess = -(intercept - v0) / slope

    def curve(t, start, slope, droop):
        return model.Ramp(v0=v0, start=start, slope=slope, droop=droop).integrator(t)

    scale = (1e-9, slope, 1e3)
    found, _ = curve_fit(lambda t, a, b, c: curve(t, a * scale[0], b * scale[1], c * scale[2]),
                         t, v, p0=[start_guess / scale[0], 1.0, 0.0])
    start, slope, droop = (value * factor for value, factor in zip(found, scale))
    return v0, float(start), float(slope), float(droop)


def fit_buffer(time, bus, integrator, edge, end):
    """Gain and lag of the buffer over one ramp, with its offset taken from
    the held level before the ramp."""
    v0_bus = float(np.interp(edge - HELD, time, bus))
    v0_int = integrator.v0
    inside = window(time, edge, end)
    t = time[inside] - edge
    v = bus[inside]

    def curve(t, gain, lag_ns):
        ramp = model.Ramp(v0=integrator.v0, start=integrator.start, slope=integrator.slope,
                          droop=integrator.droop, gain=gain, lag=lag_ns * 1e-9,
                          offset=v0_bus - gain * v0_int)
        return ramp.bus(t)

    (gain, lag_ns), _ = curve_fit(curve, t, v, p0=[1.0, 10.0])
    return float(gain), float(lag_ns * 1e-9), float(v0_bus - gain * v0_int)


def fit_ramps(data, threshold):
    """The three ramps of a conversion. Slope, droop and the buffer terms
    come from the long signal ramp, each ramp's own start and level from
    its own record."""
    require(data, ("time", "v(int_rst)", "v(xcore.xramp.ramp_int)", "v(ramp)"))
    time = data["time"]
    integrator, bus = data["v(xcore.xramp.ramp_int)"], data["v(ramp)"]
    spans = segments(data, threshold)

    v0, start, slope, droop = fit_integrator(time, integrator, *spans[2])
    signal_int = model.Ramp(v0=v0, start=start, slope=slope, droop=droop)
    gain, lag, offset = fit_buffer(time, bus, signal_int, *spans[2])

    ramps = []
    for edge, end in spans:
        level = float(np.interp(edge - HELD, time, integrator))
        inside = window(time, edge, end)
        t = time[inside] - edge

        def curve(t, start_ns):
            return model.Ramp(v0=level, start=start_ns * 1e-9, slope=slope, droop=droop).integrator(t)

        (start_ns,), _ = curve_fit(curve, t, integrator[inside], p0=[start * 1e9])
        ramps.append(model.Ramp(v0=level, start=start_ns * 1e-9, slope=slope, droop=droop,
                                gain=gain, lag=lag, offset=offset))
    return ramps, spans


# ---------------------------------------------------------------------------
# Comparator fit
# ---------------------------------------------------------------------------

def band_time(spectra_data):
    """Time constant of the preamp from its -3 dB frequency."""
    data = spectra_data["comparator"]
    frequency, _, gain, _ = adc_noise.spectrum(data, "comparator")
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < gain[peak] / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("the comparator gain has no -3 dB point")
    index = peak + below[0]
    corner = float(np.exp(np.interp(np.log(gain[peak] / np.sqrt(2)),
                                    np.log(gain[[index, index - 1]]),
                                    np.log(frequency[[index, index - 1]]))))
    return 1 / (2 * np.pi * corner)


def trip_delays(data, threshold, spans, ramps, steps):
    """Each column's delay after the bus crosses its trip level, for the
    reset ramp (step 0) and the signal ramp, with the bus slope there."""
    time, bus = data["time"], data["v(ramp)"]
    (_, _), (pramp, pramp_end), (dramp, dramp_end) = spans
    stored = float(np.interp(spans[0][1], time, bus))
    rows = []
    for column, step in enumerate(steps):
        require(data, (f"v(comp_out{column})", f"v(pix{column})"))
        comp = data[f"v(comp_out{column})"]
        pix = data[f"v(pix{column})"]
        measured = float(np.interp(dramp, time, pix) - pix[0])
        if abs(measured - step) > 1e-3:
            raise MeasureError(f"column {column} steps {measured:.4f} V, not {step} V")
        for ramp, edge, end, level, rise in ((ramps[1], pramp, pramp_end, 0.0, stored),
                                             (ramps[2], dramp, dramp_end, step, stored + step)):
            trip = first_crossing(time, comp, threshold, "rise", edge, end)
            cross = first_crossing(time, bus, rise, "rise", edge, end)
            rows.append((level, trip - cross, float(ramp.bus_slope(cross - edge))))
    return stored, rows


def fit_comparator(rows, band):
    """Overdrive polynomial in the column step, a quadratic through the
    reset trips and the three signal trips."""
    levels = np.array([row[0] for row in rows])
    overdrive = np.array([(delay - band) * slope for _, delay, slope in rows])
    return model.Comparator(band_time=band, overdrive=tuple(np.polyfit(levels, overdrive, 2)))


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def cds_times(data, threshold, tpramp, tdramp, columns):
    """Signal trip less reset trip of each comparator, in seconds."""
    require(data, ["time"] + [f"v(comp_out{column})" for column in range(columns)])
    time = data["time"]
    result = []
    for column in range(columns):
        comp = data[f"v(comp_out{column})"]
        reset = first_crossing(time, comp, threshold, "rise", tpramp, tdramp)
        signal = first_crossing(time, comp, threshold, "rise", tdramp)
        result.append((signal - tdramp) - (reset - tpramp))
    return result


def spread(samples, steps, slope):
    """Column gain sigma (relative) and CDS delay sigma (s) from the spread
    of the CDS times at two steps: sigma_t(L)^2 = sigma_d^2 + (sigma_g L / s)^2.
    A negative variance from so few samples is taken as zero."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 3 or samples.shape[1] != 2:
        raise MeasureError("the mismatch run needs three or more samples of two steps")
    low, high = np.var(samples, axis=0, ddof=1)
    first, second = steps
    gain = max((high - low) / (second ** 2 - first ** 2), 0.0) * slope ** 2
    delay = max(low - gain * first ** 2 / slope ** 2, 0.0)
    return float(np.sqrt(gain)), float(np.sqrt(delay))


# ---------------------------------------------------------------------------
# Transistor conversion
# ---------------------------------------------------------------------------

def transistor_trips(data, threshold):
    """Reset and signal trip counts of each column, with its fractional code
    (their difference) and its latched code."""
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    pramp, pramp_end, dramp, dramp_end = windows[0]
    codes = result_codes(data, threshold, range(len(LEVELS)), windows[0])
    trips = []
    for column in range(len(LEVELS)):
        comp = data[f"v(comp_out{column})"]
        reset = first_crossing(time, comp, threshold, "rise", pramp, pramp_end)
        signal = first_crossing(time, comp, threshold, "rise", dramp, dramp_end)
        trips.append(((reset - pramp) / model.CLOCK_PERIOD, (signal - dramp) / model.CLOCK_PERIOD))
    trips = np.array(trips)
    return trips, trips[:, 1] - trips[:, 0], np.array(codes)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement(converter, trips, fractional, levels=LEVELS):
    """Largest differences between model and transistors: trip counts of
    both ramps, and end-point INL at the given levels (LSB)."""
    predicted = np.array([converter.trip_counts(level) for level in levels])
    trips = np.asarray(trips, dtype=float)
    if predicted.shape != trips.shape:
        raise MeasureError("model and transistor trips do not pair up")
    model_inl = model.endpoint_deviation(levels, predicted[:, 1] - predicted[:, 0])
    transistor_inl = model.endpoint_deviation(levels, fractional)
    return {
        "trip_diff_lsb": float(np.max(np.abs(predicted - trips))),
        "inl_diff_lsb": float(np.max(np.abs(model_inl - transistor_inl))),
        "transistor_inl_lsb": float(np.max(np.abs(transistor_inl))),
        "predicted": predicted,
    }


def transfer_figures(converter):
    """INL and DNL of the whole transfer curve, at 0.1 LSB input steps."""
    steps = np.arange(-2.0, SWEEP * model.CODES, STEP_LSB) * converter.lsb
    codes = model.transfer(converter, steps)
    levels = model.transitions(steps, codes)
    dnl, inl = model.linearity(levels)
    return steps, codes, levels, dnl, inl


def build(folder, header, netlist, vddl):
    """Run the blocks, fit the model and return its figures and record."""
    threshold = vddl / 2
    header_text = Path(header).read_text()
    runs = {
        "block": Run(folder / "block", deck_text(BLOCK_DECK, header, netlist), ["model_block.dat"]),
        "adc_inl": Run(folder / "adc_inl", deck_text(INL_DECK, header, netlist), ["adc.dat"]),
        "noise": Run(folder / "noise", deck_text(NOISE_DECK, header, netlist),
                     [f"adc_noise_{name}.dat" for name in adc_noise.SPECTRA]),
    }

    # Ramp first, so the mismatch runs see this corner's bus
    block = read_wrdata(runs["block"].wait() / "model_block.dat")
    ramps, spans = fit_ramps(block, threshold)
    slope = float(ramps[2].bus_slope(ramps[2].start + ramps[2].lag + FIT_FROM))
    params = {"vstart": float(ramps[1].bus(0.0)), "slope": slope}
    for seed in MISMATCH_SEEDS:
        seed_header = folder / f"header_seed{seed}.spice"
        seed_header.write_text(mismatch_header(header_text, seed))
        runs[f"seed{seed}"] = Run(folder / f"seed{seed}",
                                  deck_text(MISMATCH_DECK, seed_header, netlist, params),
                                  ["model_mismatch.dat"])

    noise_folder = runs["noise"].wait()
    op = read_wrdata(noise_folder / "adc_noise_op.dat")
    spectra = {name: read_wrdata(noise_folder / f"adc_noise_{name}.dat") for name in adc_noise.SPECTRA}
    slope_run = read_wrdata(noise_folder / "adc_noise_slope.dat")
    noise = adc_noise.analyse(spectra, slope_run, op)
    band = band_time(spectra)
    stored, rows = trip_delays(block, threshold, spans, ramps, BLOCK_STEPS)
    comparator = fit_comparator(rows, band)

    tpramp = SCHEDULE_START + (model.RST0_COUNTS + model.PRE_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
    tdramp = tpramp + (model.RESET_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
    samples = []
    for seed in MISMATCH_SEEDS:
        data = read_wrdata(runs[f"seed{seed}"].wait() / "model_mismatch.dat")
        samples.append(cds_times(data, threshold, tpramp, tdramp, len(MISMATCH_STEPS)))
    gain_sigma, delay_sigma = spread(samples, MISMATCH_STEPS, slope)

    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=comparator,
                                lsb=slope * model.CLOCK_PERIOD, noise_lsb=noise["noise_lsb"],
                                gain_sigma=gain_sigma, delay_sigma=delay_sigma)

    trips, fractional, codes = transistor_trips(read_wrdata(runs["adc_inl"].wait() / "adc.dat"), threshold)
    agree = agreement(converter, trips, fractional)
    steps, curve, levels, dnl, inl = transfer_figures(converter)
    full = (model.CODES - 1) * converter.lsb
    figures = {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": model.missing_codes(curve),
        "inl_diff_lsb": agree["inl_diff_lsb"],
        "trip_diff_lsb": agree["trip_diff_lsb"],
        "transistor_inl_lsb": agree["transistor_inl_lsb"],
        "fpn_lsb": model.fixed_pattern(converter, full, FPN_COLUMNS, FPN_SEED),
        "fpn_mid_lsb": model.fixed_pattern(converter, full / 2, FPN_COLUMNS, FPN_SEED),
        "noise_lsb": noise["noise_lsb"],
        "noise_v0_lsb": noise["noise_v0_lsb"],
        "noise_buffer_lsb": noise["noise_buffer_lsb"],
        "noise_source_lsb": noise["noise_source_lsb"],
        "noise_comparator_lsb": noise["noise_comparator_lsb"],
        "lsb_mv": converter.lsb * 1e3,
        "droop_pct": float(ramps[2].droop * model.SIGNAL_COUNTS * model.CLOCK_PERIOD * 100),
        "buffer_lag_ns": ramps[2].lag * 1e9,
        "buffer_offset_mv": ramps[2].offset * 1e3,
        "buffer_gain_error_ppm": (ramps[2].gain - 1) * 1e6,
        "band_time_ns": band * 1e9,
        "delay_reset_ns": float(comparator.delay(0.0, slope) * 1e9),
        "delay_full_ns": float(comparator.delay(full, slope) * 1e9),
        "gain_sigma_pct": gain_sigma * 100,
        "delay_sigma_ns": delay_sigma * 1e9,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "converter": model.to_record(converter),
        "stored": stored, "delay_rows": rows,
        "levels": list(LEVELS), "transistor_trips": trips.tolist(),
        "model_trips": agree["predicted"].tolist(), "transistor_fractional": fractional.tolist(),
        "transistor_codes": codes.tolist(), "mismatch_samples": samples,
        "figures": figures,
    }
    return figures, record


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as error:
        sys.exit(f"model: {error} is not set")
    try:
        figures, record = build(folder, header, netlist, vddl)
    except (BenchError, MeasureError, model.ModelError, RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")
    finally:
        Run.stop_all()
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        emit(name, value, digits=5)


if __name__ == "__main__":
    main()
