# ---------------------------------------------------------------------------
# model_bench.py
# Block runs, fit and figures of the converter model
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
import time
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
INL_DECK      = "benches/adc_inl.sp"
NOISE_DECK    = "benches/adc_noise.sp"
BLOCK_STEPS   = (0.20, 0.55, 0.95)
POLL          = 0.2

# Fit windows after each ramp's int_rst edge
FIT_FROM  = 100e-9
FIT_GUARD = 10e-9
HELD      = 2e-9

# Code-density run of the noisy transfer
DENSITY_PER_LSB = 256
DENSITY_SEED    = 1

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
    """One ngspice run in a folder of its own, on one thread. Runs wait in a
    queue and start while fewer are running than the cores this process
    may use."""

    started = []
    queued = []

    def __init__(self, folder, text, data):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(text)
        self.data = data
        self.log = self.folder / "run.log"
        self.process = None
        Run.queued.append(self)
        Run.pump()

    @staticmethod
    def cores():
        return max(1, len(os.sched_getaffinity(0)))

    @classmethod
    def pump(cls):
        while cls.queued and sum(run.process.poll() is None for run in cls.started) < cls.cores():
            cls.queued.pop(0).start()

    def start(self):
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)
        Run.started.append(self)

    @classmethod
    def stop_all(cls):
        cls.queued.clear()
        for run in cls.started:
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()

    def wait(self):
        while self.process is None or self.process.poll() is None:
            Run.pump()
            time.sleep(POLL)
        code = self.process.wait()
        Run.pump()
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
# Logic skew
# ---------------------------------------------------------------------------

def fit_skew(trips, codes, period=model.CLOCK_PERIOD):
    """Skew between comp_out and the counter, from the latched codes.

    Each count steps where a trip plus the skew crosses a clock edge, so the
    codes are constant between those marks. The skew is the middle of the
    widest interval that matches the most codes. Returns the skew (s), the
    number of codes matched and the interval's width (s). A skew is only
    known modulo one period, so it is given between -T/2 and T/2."""
    trips = np.asarray(trips, dtype=float)
    codes = np.asarray(codes)
    if trips.ndim != 2 or trips.shape[1] != 2 or trips.shape[0] != codes.size or codes.size == 0:
        raise MeasureError("the skew fit needs a reset and a signal trip for each latched code")
    marks = np.unique(np.mod(-trips.ravel(), 1.0))
    edges = np.append(marks, marks[0] + 1.0)
    best = None
    for left, right in zip(edges[:-1], edges[1:]):
        skew = 0.5 * (left + right) * period
        found = model.cds_code(model.window_count(trips[:, 0] * period, model.RESET_COUNTS, skew),
                               model.window_count(trips[:, 1] * period, model.SIGNAL_COUNTS, skew))
        key = (int(np.count_nonzero(found == codes)), right - left)
        if best is None or key > best[0]:
            best = (key, (skew + period / 2) % period - period / 2)
    (matched, width), skew = best
    return float(skew), matched, float(width * period)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement(converter, trips, fractional, levels=LEVELS):
    """Largest differences between model and transistors: trip counts of
    both ramps, and end-point INL at the given levels (LSB). The model's
    code at a level is its continuous code, whose integer crossings are the
    exact transitions that its INL is taken from."""
    predicted = np.array([converter.trip_counts(level) for level in levels])
    trips = np.asarray(trips, dtype=float)
    if predicted.shape != trips.shape:
        raise MeasureError("model and transistor trips do not pair up")
    model_inl = model.endpoint_deviation(levels, model.code_position(converter, np.asarray(levels)))
    transistor_inl = model.endpoint_deviation(levels, fractional)
    return {
        "trip_diff_lsb": float(np.max(np.abs(predicted - trips))),
        "inl_diff_lsb": float(np.max(np.abs(model_inl - transistor_inl))),
        "transistor_inl_lsb": float(np.max(np.abs(transistor_inl))),
        "predicted": predicted,
    }


def transfer_figures(converter, prefix=""):
    """Range, INL and DNL of the exact transfer and of a noisy code-density
    run of it."""
    exact = model.summarise(model.exact_transitions(converter))
    noisy = model.summarise(model.density_transitions(converter, per_lsb=DENSITY_PER_LSB, seed=DENSITY_SEED))
    return {
        f"{prefix}inl_lsb": float(np.max(np.abs(exact.inl))),
        f"{prefix}dnl_lsb": float(np.max(np.abs(exact.dnl))),
        f"{prefix}code_low": exact.low,
        f"{prefix}code_high": exact.high,
        f"{prefix}missing_codes": exact.missing,
        f"{prefix}full_scale_mv": exact.full_scale * 1e3,
        f"{prefix}inl_noisy_lsb": float(np.max(np.abs(noisy.inl))),
        f"{prefix}dnl_noisy_lsb": float(np.max(np.abs(noisy.dnl))),
        f"{prefix}missing_noisy_codes": noisy.missing,
    }, exact


def build(folder, header, netlist, vddl):
    """Run the blocks, fit the model and return its figures and record."""
    threshold = vddl / 2

    # Longest run first
    runs = {
        "adc_inl": Run(folder / "adc_inl", deck_text(INL_DECK, header, netlist), ["adc.dat"]),
        "block": Run(folder / "block", deck_text(BLOCK_DECK, header, netlist), ["model_block.dat"]),
        "noise": Run(folder / "noise", deck_text(NOISE_DECK, header, netlist),
                     [f"adc_noise_{name}.dat" for name in adc_noise.SPECTRA]),
    }

    block = read_wrdata(runs["block"].wait() / "model_block.dat")
    ramps, spans = fit_ramps(block, threshold)
    slope = float(ramps[2].bus_slope(ramps[2].start + ramps[2].lag + FIT_FROM))

    noise_folder = runs["noise"].wait()
    op = read_wrdata(noise_folder / "adc_noise_op.dat")
    spectra = {name: read_wrdata(noise_folder / f"adc_noise_{name}.dat") for name in adc_noise.SPECTRA}
    slope_run = read_wrdata(noise_folder / "adc_noise_slope.dat")
    noise = adc_noise.analyse(spectra, slope_run, op)
    band = band_time(spectra)
    stored, rows = trip_delays(block, threshold, spans, ramps, BLOCK_STEPS)
    comparator = fit_comparator(rows, band)

    trips, fractional, codes = transistor_trips(read_wrdata(runs["adc_inl"].wait() / "adc.dat"), threshold)
    skew, matched, skew_width = fit_skew(trips, codes)
    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=comparator,
                                lsb=slope * model.CLOCK_PERIOD, skew=skew, noise_lsb=noise["noise_lsb"])
    ideal = model.ideal_converter(converter)

    agree = agreement(converter, trips, fractional)
    agree_ideal = agreement(ideal, trips, fractional)
    own, exact = transfer_figures(converter)
    reference, _ = transfer_figures(ideal, "ideal_")
    full = (model.CODES - 1) * converter.lsb
    figures = {
        **own,
        "inl_diff_lsb": agree["inl_diff_lsb"],
        "trip_diff_lsb": agree["trip_diff_lsb"],
        "transistor_inl_lsb": agree["transistor_inl_lsb"],
        **reference,
        "ideal_inl_diff_lsb": agree_ideal["inl_diff_lsb"],
        "ideal_trip_diff_lsb": agree_ideal["trip_diff_lsb"],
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
        "logic_skew_ns": skew * 1e9,
        "logic_skew_window_ns": skew_width * 1e9,
        "skew_codes_matched": matched,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "converter": model.to_record(converter),
        "stored": stored, "delay_rows": rows,
        "levels": list(LEVELS), "transistor_trips": trips.tolist(),
        "model_trips": agree["predicted"].tolist(), "ideal_trips": agree_ideal["predicted"].tolist(),
        "transistor_fractional": fractional.tolist(), "transistor_codes": codes.tolist(),
        "transitions": [None if not np.isfinite(level) else float(level) for level in exact.levels],
        "figures": figures,
    }
    return figures, record


def command_main(name, build_figures, record_name):
    """Run a command bench of the sign-off: build_figures(folder, header,
    netlist, vddl) gives the figures and a record, which is written to the
    run folder before the figures are printed."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as error:
        sys.exit(f"{name}: {error} is not set")
    try:
        figures, record = build_figures(folder, header, netlist, vddl)
    except (BenchError, MeasureError, model.ModelError, RuntimeError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    finally:
        Run.stop_all()
    (folder / record_name).write_text(json.dumps(record, indent=1))
    for figure, value in figures.items():
        emit(figure, value, digits=5)


def main():
    command_main("model", build, "model.json")


if __name__ == "__main__":
    main()
