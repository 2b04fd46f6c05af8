# ---------------------------------------------------------------------------
# inl_bench.py
# Transistor INL and the model's agreement with it
# ---------------------------------------------------------------------------

import os
import tomllib

import numpy as np

from kloramp import model
from kloramp.measure import MeasureError, first_crossing, read_wrdata
from kloramp.model_bench import (ROOT, BenchError, block_converter, block_figures, command_main, corner_cap,
                                 fit_blocks, run_deck)
from kloramp.post import adc_inl
from kloramp.post.adc import ramp_windows, result_codes

INL_DECK = "benches/adc_inl.sp"
LEVELS   = adc_inl.LEVELS

# Deck parameters that a point of `signoff sim --at` may set
DECK_PARAMS = ("ripple", "ripple_phase")

# Rows whose limits the wrong models are held to, by figure
LIMIT_FILES = ("signoff/kloramp.limits.toml", "signoff/kloramp.toml")
AGREEMENT   = {"trip": "adc_inl.trip_diff_lsb", "code": "adc_inl.code_diff_lsb", "inl": "adc_inl.inl_diff_lsb"}


# ---------------------------------------------------------------------------
# Transistor conversion
# ---------------------------------------------------------------------------

def transistor_trips(data, threshold, levels=LEVELS):
    """Reset and signal trip counts of each column, with its fractional code
    (their difference) and its latched code."""
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    pramp, pramp_end, dramp, dramp_end = windows[0]
    codes = result_codes(data, threshold, range(len(levels)), windows[0])
    trips = []
    for column in range(len(levels)):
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
# Agreement
# ---------------------------------------------------------------------------

def agreement(converter, trips, fractional, levels=LEVELS):
    """Largest differences between a model and the transistors at the given
    levels (LSB): trip counts of both ramps before CDS, fractional codes
    after CDS, and end-point INL. The model's INL is read from its
    continuous code, whose integer crossings are its exact transitions."""
    levels = np.asarray(levels, dtype=float)
    trips = np.asarray(trips, dtype=float)
    fractional = np.asarray(fractional, dtype=float)
    predicted = np.array([converter.trip_counts(level) for level in levels])
    if predicted.shape != trips.shape or fractional.shape != levels.shape:
        raise MeasureError("model and transistor trips do not pair up")
    model_inl = model.endpoint_deviation(levels, model.code_position(converter, levels))
    transistor_inl = model.endpoint_deviation(levels, fractional)
    return {
        "trip_diff_lsb": float(np.max(np.abs(predicted - trips))),
        "code_diff_lsb": float(np.max(np.abs(predicted[:, 1] - predicted[:, 0] - fractional))),
        "inl_diff_lsb": float(np.max(np.abs(model_inl - transistor_inl))),
        "predicted": predicted,
    }


def row_limits(files=LIMIT_FILES, figures=AGREEMENT):
    """Upper limit of the row that holds each agreement figure."""
    rows = []
    for name in files:
        with open(ROOT / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    limits = {}
    for key, figure in figures.items():
        found = [row["max"] for row in rows if row.get("figure") == figure and "max" in row]
        if len(found) != 1:
            raise BenchError(f"{len(found)} rows with a limit on {figure}, one expected")
        limits[key] = float(found[0])
    return limits


def wrong_model_figures(name, found, limits):
    """A wrong model's agreement figures, each with a flag that is 1 where
    it still meets the row."""
    figures = {}
    for key, limit in limits.items():
        value = found[f"{key}_diff_lsb"]
        figures[f"{name}_{key}_diff_lsb"] = value
        figures[f"{name}_meets_{key}_row"] = int(value <= limit)
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def deck_values(environment=os.environ):
    """Conversion deck parameters given to this point by the sign-off, such
    as the supply ripple of the recorded ripple run."""
    values = {}
    for name in DECK_PARAMS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is not None:
            try:
                values[name] = float(text)
            except ValueError:
                raise BenchError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None
    return values


def build(folder, header, netlist, vddl):
    """Block runs, then the conversion, one after the other."""
    limits = row_limits()
    values = deck_values()
    blocks = fit_blocks(folder, header, netlist, vddl, corner_cap())
    run = run_deck(folder / "adc_inl", INL_DECK, header, netlist, ["adc.dat"], values)
    data = read_wrdata(run / "adc.dat")
    threshold = vddl / 2

    conversion = adc_inl.figures(data, threshold)
    trips, fractional, codes = transistor_trips(data, threshold)
    skew, matched, skew_width = fit_skew(trips, codes)
    converter = block_converter(blocks, skew=skew)
    ideal = model.ideal_converter(converter)
    constant = model.constant_delay_converter(converter)

    fitted = agreement(converter, trips, fractional)
    wrong = {"ideal": agreement(ideal, trips, fractional), "constant": agreement(constant, trips, fractional)}
    figures = {
        "inl_lsb": conversion["inl_lsb"],
        "code_error_lsb": conversion["code_error_lsb"],
        "full_scale_v": conversion["full_scale_v"],
        "trip_diff_lsb": fitted["trip_diff_lsb"],
        "code_diff_lsb": fitted["code_diff_lsb"],
        "inl_diff_lsb": fitted["inl_diff_lsb"],
        **wrong_model_figures("ideal", wrong["ideal"], limits),
        **wrong_model_figures("constant", wrong["constant"], limits),
        **block_figures(blocks),
        "logic_skew_ns": skew * 1e9,
        "logic_skew_window_ns": skew_width * 1e9,
        "skew_codes_matched": matched,
    }
    for column in range(len(LEVELS)):
        figures[f"frac_code{column}"] = conversion[f"frac_code{column}"]
        figures[f"code{column}"] = conversion[f"code{column}"]
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "converter": model.to_record(converter),
        "stored": blocks["stored"], "steps": list(blocks["steps"]),
        "delay_rows": blocks["rows"], "holdout_row": blocks["held"],
        "levels": list(LEVELS), "transistor_trips": trips.tolist(),
        "transistor_fractional": fractional.tolist(), "transistor_codes": codes.tolist(),
        "model_trips": fitted["predicted"].tolist(),
        "ideal_trips": wrong["ideal"]["predicted"].tolist(),
        "constant_trips": wrong["constant"]["predicted"].tolist(),
        "figures": figures,
    }
    return figures, record


def main():
    command_main("adc_inl", build, "adc_inl.json")


if __name__ == "__main__":
    main()
