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

ROOT = Path.cwd()

# Block runs
BLOCK_DECK    = "benches/model_block.sp"
BAND_DECK     = "benches/model_band.sp"
NOISE_DECK    = "benches/adc_noise.sp"
POLL          = 0.2

# Column steps of the block run, as shares of the corner's full scale. The
# delay fit takes the first three, and the last is held out to test it.
FIT_SHARES    = (0.20, 0.55, 0.96)
HOLDOUT_SHARE = 0.76

# Design LSB of each capacitor corner with the bench current fixed
DESIGN_LSB = {"typ": 0.977e-3, "wcs": 0.888e-3, "bcs": 1.085e-3}

# Fit windows after each ramp's int_rst edge
FIT_FROM  = 100e-9
FIT_GUARD = 10e-9
HELD      = 2e-9

# az must fall this close to AZ_LEAD_COUNTS before the end of PRE
AZ_TOLERANCE = 3e-9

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
            self.process = subprocess.Popen(["ngspice", "-b", str(self.folder.resolve() / "run.sp")], cwd=self.folder,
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

def corner_cap():
    """Capacitor corner of the sign-off run, which sets the design LSB."""
    cap = os.environ.get("SIGNOFF_CAP")
    if cap not in DESIGN_LSB:
        raise BenchError(f"SIGNOFF_CAP is {cap!r}, not one of {' '.join(DESIGN_LSB)}")
    return cap


def block_steps(cap):
    """Column steps of the block run (V): those of the delay fit, then the
    held-out one."""
    full = model.CODES * DESIGN_LSB[cap]
    return tuple(round(share * full, 4) for share in (*FIT_SHARES, HOLDOUT_SHARE))


def band_time(frequency, gain):
    """Time constant of the preamp from the -3 dB point of its gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or frequency.shape != gain.shape or np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the comparator gain needs a rising frequency grid and positive values")
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < gain[peak] / np.sqrt(2))[0]
    if below.size == 0 or peak + below[0] == 0:
        raise MeasureError("the comparator gain has no -3 dB point")
    index = peak + below[0]
    corner = float(np.exp(np.interp(np.log(gain[peak] / np.sqrt(2)),
                                    np.log(gain[[index, index - 1]]),
                                    np.log(frequency[[index, index - 1]]))))
    return 1 / (2 * np.pi * corner)


def balance_check(data, threshold, spans):
    """az must open AZ_LEAD_COUNTS before the return that ends PRE."""
    require(data, ("v(az)",))
    edge, end = spans[0]
    opened = first_crossing(data["time"], data["v(az)"], threshold, "fall", edge, end)
    expected = edge + (model.PRE_COUNTS - model.AZ_LEAD_COUNTS) * model.CLOCK_PERIOD
    if abs(opened - expected) > AZ_TOLERANCE:
        raise MeasureError(f"az falls {(opened - edge) * 1e9:.1f} ns into PRE, not {(expected - edge) * 1e9:.1f} ns")
    return opened


def trip_delays(data, threshold, spans, ramps, steps):
    """Each column's delay after the bus crosses its trip level, for the
    reset ramp (step 0) and the signal ramp, with the bus slope there. The
    trip level is the model's own auto-zero level, so that the delays and
    the model's crossings share one reference."""
    time = data["time"]
    (_, _), (pramp, pramp_end), (dramp, dramp_end) = spans
    stored = float(ramps[0].bus((model.PRE_COUNTS - model.AZ_LEAD_COUNTS) * model.CLOCK_PERIOD))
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
            cross = edge + float(ramp.crossing(rise))
            rows.append((level, trip - cross, float(ramp.bus_slope(cross - edge))))
    return stored, rows


def fit_comparator(rows, band):
    """Overdrive polynomial in the column step, a quadratic through the
    reset trips and the signal trips."""
    levels = np.array([row[0] for row in rows])
    if np.unique(levels).size < 3:
        raise MeasureError("the delay fit needs three or more distinct levels")
    overdrive = np.array([(delay - band) * slope for _, delay, slope in rows])
    return model.Comparator(band_time=band, overdrive=tuple(np.polyfit(levels, overdrive, 2)))


def holdout_error(comparator, row):
    """Predicted less simulated delay at the held-out level (s)."""
    level, delay, slope = row
    return float(comparator.delay(level, slope) - delay)


# ---------------------------------------------------------------------------
# Block model
# ---------------------------------------------------------------------------

def run_deck(folder, deck, header, netlist, data, values=None):
    """One deck, waited for before the next starts: a command bench has one
    core."""
    return Run(folder, deck_text(deck, header, netlist, values), data).wait()


def fit_blocks(folder, header, netlist, vddl, cap):
    """Ramps and comparator from the block and band runs at the corner."""
    threshold = vddl / 2
    steps = block_steps(cap)
    values = {f"step{column}": step for column, step in enumerate(steps)}
    block = read_wrdata(run_deck(folder / "block", BLOCK_DECK, header, netlist, ["model_block.dat"], values)
                        / "model_block.dat")
    band_run = read_wrdata(run_deck(folder / "band", BAND_DECK, header, netlist, ["model_band.dat"]) / "model_band.dat")
    require(band_run, ("frequency", "gain"))
    band = band_time(band_run["frequency"], band_run["gain"])

    ramps, spans = fit_ramps(block, threshold)
    balance_check(block, threshold, spans)
    stored, rows = trip_delays(block, threshold, spans, ramps, steps)
    held = rows.pop(2 * len(FIT_SHARES) + 1)
    comparator = fit_comparator(rows, band)
    slope = float(ramps[2].bus_slope(ramps[2].start + ramps[2].lag + FIT_FROM))
    return {
        "ramps": ramps, "comparator": comparator, "band": band, "slope": slope, "stored": stored,
        "steps": steps, "rows": rows, "held": held, "holdout_error": holdout_error(comparator, held),
    }


def block_converter(blocks, skew=model.LOGIC_SKEW, noise_lsb=0.0):
    ramps = blocks["ramps"]
    return model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=blocks["comparator"],
                           lsb=blocks["slope"] * model.CLOCK_PERIOD, skew=skew, noise_lsb=noise_lsb)


def block_figures(blocks):
    """Fitted ramp and comparator, and the delay at the held-out level."""
    ramp = blocks["ramps"][2]
    comparator = blocks["comparator"]
    slope = blocks["slope"]
    full = (model.CODES - 1) * slope * model.CLOCK_PERIOD
    return {
        "delay_holdout_ns": abs(blocks["holdout_error"]) * 1e9,
        "delay_holdout_error_ns": blocks["holdout_error"] * 1e9,
        "holdout_step_v": blocks["held"][0],
        "lsb_mv": slope * model.CLOCK_PERIOD * 1e3,
        "droop_pct": float(ramp.droop * model.SIGNAL_COUNTS * model.CLOCK_PERIOD * 100),
        "buffer_lag_ns": ramp.lag * 1e9,
        "buffer_offset_mv": ramp.offset * 1e3,
        "buffer_gain_error_ppm": (ramp.gain - 1) * 1e6,
        "band_time_ns": blocks["band"] * 1e9,
        "delay_reset_ns": float(comparator.delay(0.0, slope) * 1e9),
        "delay_full_ns": float(comparator.delay(full, slope) * 1e9),
    }


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------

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


def corner_temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    return float(value)


def build(folder, header, netlist, vddl):
    """Run the blocks and the noise decks, fit the model and return its
    figures and record."""
    blocks = fit_blocks(folder, header, netlist, vddl, corner_cap())

    noise_folder = run_deck(folder / "noise", NOISE_DECK, header, netlist,
                            [f"adc_noise_{name}.dat" for name in adc_noise.SPECTRA])
    spectra, slope_run, op = adc_noise.read_runs(noise_folder)
    noise = adc_noise.analyse(spectra, slope_run, op, corner_temperature())

    converter = block_converter(blocks, noise_lsb=noise["noise_lsb"])
    own, exact = transfer_figures(converter)
    reference, _ = transfer_figures(model.ideal_converter(converter), "ideal_")
    figures = {
        **own,
        **reference,
        **{name: value for name, value in noise.items() if name.startswith("noise_")},
        **block_figures(blocks),
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "converter": model.to_record(converter),
        "stored": blocks["stored"], "steps": list(blocks["steps"]),
        "delay_rows": blocks["rows"], "holdout_row": blocks["held"],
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
