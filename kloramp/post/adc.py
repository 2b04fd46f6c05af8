# ---------------------------------------------------------------------------
# adc.py
# Conversion results from whole-circuit runs
# ---------------------------------------------------------------------------

import os

import numpy as np

from kloramp.measure import (MeasureError, crossings, emit, first_crossing, read_wrdata,
                             run_file, value_at)

CLOCK_PERIOD = 10e-9
LSB = 0.977e-3
MID_SCALE = 0.5
RAMPS_PER_CONVERSION = 3     # int_rst falls at PRE, PRAMP and DRAMP


# ---------------------------------------------------------------------------
# Schedule from the ramp reset line
# ---------------------------------------------------------------------------

def ramp_windows(time, int_rst, threshold, after=0.0):
    """(PRAMP start, PRAMP end, DRAMP start, DRAMP end) of each conversion."""
    falls = [t for t in crossings(time, int_rst, threshold, "fall") if t > after]
    rises = [t for t in crossings(time, int_rst, threshold, "rise") if t > after]
    if len(falls) == 0 or len(falls) % RAMPS_PER_CONVERSION:
        raise MeasureError(f"{len(falls)} ramp starts, not a whole number of conversions")
    windows = []
    for index in range(0, len(falls), RAMPS_PER_CONVERSION):
        pramp, dramp = falls[index + 1], falls[index + 2]
        pramp_end = min((t for t in rises if t > pramp), default=None)
        dramp_end = min((t for t in rises if t > dramp), default=None)
        if pramp_end is None or dramp_end is None or pramp_end > dramp:
            raise MeasureError("a ramp has no end in the record")
        windows.append((pramp, pramp_end, dramp, dramp_end))
    return windows


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def fractional_code(time, comp, threshold, window):
    """CDS result from the comparator's trip times, in clock periods."""
    pramp, pramp_end, dramp, dramp_end = window
    trip_reset = first_crossing(time, comp, threshold, "rise", pramp, pramp_end)
    trip_signal = first_crossing(time, comp, threshold, "rise", dramp, dramp_end)
    return ((trip_signal - dramp) - (trip_reset - pramp)) / CLOCK_PERIOD


def latched_code(time, code, instant):
    """Integer code read from the bench's code node (1 V per LSB)."""
    value = value_at(time, code, instant)
    rounded = round(value)
    if abs(value - rounded) > 0.1 or not 0 <= rounded <= 1023:
        raise MeasureError(f"code node reads {value:.3f}, not a code")
    return int(rounded)


def code_errors(integer, fractional):
    """Largest distance between integer and fractional codes."""
    integer = np.asarray(integer, dtype=float)
    fractional = np.asarray(fractional, dtype=float)
    if integer.shape != fractional.shape or integer.size == 0:
        raise MeasureError("integer and fractional codes do not pair up")
    return float(np.max(np.abs(integer - fractional)))


# ---------------------------------------------------------------------------
# Run data
# ---------------------------------------------------------------------------

def main(figures):
    """Read the run's adc.dat, take the bench's figures and print them."""
    data = read_wrdata(run_file("adc.dat"))
    for name, value in figures(data, logic_threshold()).items():
        emit(name, value)


def logic_threshold():
    """Half the corner's logic supply, from the environment of the run."""
    value = os.environ.get("SIGNOFF_VDDL")
    if value is None:
        raise MeasureError("SIGNOFF_VDDL is not set")
    return float(value) / 2


def result_codes(data, threshold, columns, window, before=np.inf):
    """Latched codes of each column, read once code_valid rises after the
    conversion and before the given time."""
    time = data["time"]
    valid = first_crossing(time, data["v(code_valid)"], threshold, "rise", window[3], before)
    return [latched_code(time, data[f"v(code{column})"], valid + 20e-9) for column in columns]


def column_results(data, threshold, columns, window, before=np.inf):
    """Fractional and integer codes of each column for one conversion."""
    fractional = [fractional_code(data["time"], data[f"v(comp_out{column})"], threshold, window)
                  for column in columns]
    return fractional, result_codes(data, threshold, columns, window, before)
