# ---------------------------------------------------------------------------
# measure.py
# Waveform measurements shared by the bench post scripts
# ---------------------------------------------------------------------------

import math
import os

import numpy as np


class MeasureError(RuntimeError):
    """A figure cannot be taken from the data given."""


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def run_file(name):
    """Path of a file written by the deck into the bench's run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def emit(name, value, digits=6):
    """Print one figure in the form the sign-off reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times where value crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    time = np.asarray(time)
    above = np.asarray(value) >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    value = np.asarray(value)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, after=-np.inf, before=np.inf):
    """First crossing inside a window; fails where there is none."""
    found = [t for t in crossings(time, value, level, edge) if after <= t <= before]
    if not found:
        raise MeasureError(f"no {edge} crossing of {level} between {after} and {before}")
    return found[0]


def value_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"time {instant} outside the record")
    return float(np.interp(instant, time, value))


def settle_time(time, value, start, final, tolerance, end=None):
    """Time after start until value stays within tolerance of final up to end."""
    time = np.asarray(time)
    value = np.asarray(value)
    end = time[-1] if end is None else end
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window outside the record")
    window = (time >= start) & (time <= end)
    t, v = time[window], value[window]
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("not settled by the end of the window")
    # interpolate the instant of entering the band
    error0 = abs(v[last] - final)
    error1 = abs(v[last + 1] - final)
    share = (error0 - tolerance) / (error0 - error1) if error0 != error1 else 1.0
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


# ---------------------------------------------------------------------------
# Frequency domain
# ---------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin and unity-gain frequency of a complex loop gain T(f).

    T is the return ratio of a negative-feedback loop, so T is positive
    and large at low frequency and the margin is 180 degrees plus its phase
    at |T| = 1.
    """
    frequency = np.asarray(frequency)
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = m0 / (m0 - m1)
    unity = 10 ** (f0 + share * (f1 - f0))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(at_unity)), float(unity)


# ---------------------------------------------------------------------------
# Converter figures
# ---------------------------------------------------------------------------

def endpoint_inl(level, code):
    """Largest deviation from the end-point line, in the code's unit."""
    level = np.asarray(level, dtype=float)
    code = np.asarray(code, dtype=float)
    if len(level) < 3 or len(level) != len(code):
        raise MeasureError("end-point INL needs three or more matching points")
    order = np.argsort(level)
    level, code = level[order], code[order]
    if level[-1] == level[0]:
        raise MeasureError("end points at the same level")
    line = code[0] + (code[-1] - code[0]) * (level - level[0]) / (level[-1] - level[0])
    return float(np.max(np.abs(code - line)))


def full_scale(level, code, codes=1024):
    """Input swing of the given number of codes, from the slope of the
    end-point line, in the level's unit."""
    level = np.asarray(level, dtype=float)
    code = np.asarray(code, dtype=float)
    if len(level) < 2 or len(level) != len(code) or not np.all(np.isfinite(code)):
        raise MeasureError("full scale needs two or more matching finite points")
    order = np.argsort(level)
    level, code = level[order], code[order]
    if level[-1] == level[0] or code[-1] <= code[0]:
        raise MeasureError("no rising end-point line")
    return float(codes * (level[-1] - level[0]) / (code[-1] - code[0]))


def clip_code(raw):
    """Clip of the 11-bit CDS result to 10 bits, as the logic does it."""
    raw = int(raw) % 2048
    if raw < 1024:
        return raw
    return 1023 if raw < 1536 else 0
