# ---------------------------------------------------------------------------
# model_fpn.py
# Column fixed-pattern noise from seeded mismatch runs
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from kloramp import model
from kloramp.measure import MeasureError, read_wrdata
from kloramp.model_bench import DESIGN_LSB, Run, command_main, corner_cap, deck_text, mismatch_header
from kloramp.post.adc import fractional_code

DECK       = "benches/model_mismatch.sp"
SEEDS      = tuple(range(201, 231))
COLUMNS    = 128
DRAW_SEED  = 1
CONFIDENCE = 0.95

# Levels as shares of the corner's full scale: dark, mid-scale and near full
# scale, so the top level converts at every corner without extrapolation.
SHARES     = (0.0, 0.46, 0.96)
LSB        = DESIGN_LSB["typ"]
LEVELS     = tuple(round(share * model.CODES * LSB, 4) for share in SHARES)

# Ramp start level of each capacitor corner
DESIGN_V0  = {"typ": 0.45, "wcs": 0.50, "bcs": 0.40}

# Schedule of the deck, one conversion a period
START      = 500e-9
PRAMP      = START + (model.RST0_COUNTS + model.PRE_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
DRAMP      = PRAMP + (model.RESET_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
PERIOD     = START + 1816 * model.CLOCK_PERIOD

# Slope fit of the deck's ramp, inside the first signal ramp
SLOPE_FROM = 100e-9
SLOPE_TO   = (model.SIGNAL_COUNTS - 5) * model.CLOCK_PERIOD
MIN_RISE   = 0.1

# Record of every corner
CONFIG     = "signoff/kloramp.toml"
CORNERS    = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


# ---------------------------------------------------------------------------
# One column
# ---------------------------------------------------------------------------

def column_codes(data, threshold):
    """Fractional code of each conversion: signal trip less reset trip, in
    clock periods after each ramp's start. A conversion whose comparator
    never trips gives nan."""
    for name in ("time", "v(comp_out)"):
        if name not in data:
            raise MeasureError(f"missing vector {name}")
    time, comp = data["time"], data["v(comp_out)"]
    if time[-1] < (len(LEVELS) - 1) * PERIOD + DRAMP + model.SIGNAL_COUNTS * model.CLOCK_PERIOD:
        raise MeasureError("the run ends before its last conversion")
    codes = []
    for index in range(len(LEVELS)):
        pramp, dramp = PRAMP + index * PERIOD, DRAMP + index * PERIOD
        window = (pramp, pramp + model.RESET_COUNTS * model.CLOCK_PERIOD,
                  dramp, dramp + model.SIGNAL_COUNTS * model.CLOCK_PERIOD)
        try:
            codes.append(fractional_code(time, comp, threshold, window))
        except MeasureError:
            codes.append(math.nan)
    return codes


def ramp_lsb(data):
    """LSB of the deck's ramp: its slope over the first signal ramp times
    one clock period."""
    for name in ("time", "v(ramp)"):
        if name not in data:
            raise MeasureError(f"missing vector {name}")
    time, ramp = data["time"], data["v(ramp)"]
    inside = (time >= DRAMP + SLOPE_FROM) & (time <= DRAMP + SLOPE_TO)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few samples of the signal ramp")
    slope = np.polyfit(time[inside], ramp[inside], 1)[0]
    if not slope * (SLOPE_TO - SLOPE_FROM) > MIN_RISE:
        raise MeasureError("the deck's ramp does not rise")
    return float(slope * model.CLOCK_PERIOD)


def corner_deck(cap):
    """Ramp and levels of the mismatch deck at a capacitor corner."""
    lsb = DESIGN_LSB[cap]
    levels = tuple(round(share * model.CODES * lsb, 4) for share in SHARES)
    values = {"vstart": DESIGN_V0[cap], "slope": lsb / model.CLOCK_PERIOD}
    values |= {f"level{index}": level for index, level in enumerate(levels)}
    return levels, values


def line_fit(codes, levels=LEVELS, lsb=LSB):
    """Offset (LSB) and slope (codes per LSB of input) of each column, with
    the rms residual of its fit."""
    codes = np.asarray(codes, dtype=float)
    steps = np.asarray(levels, dtype=float) / lsb
    if codes.ndim != 2 or codes.shape[1] != steps.size or steps.size < 2:
        raise MeasureError("each column needs a code at every level")
    design = np.column_stack([np.ones_like(steps), steps])
    found, _, _, _ = np.linalg.lstsq(design, codes.T, rcond=None)
    residual = codes - (design @ found).T
    return found[0], found[1], np.sqrt(np.mean(residual ** 2, axis=1))


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def sigma_bounds(values, confidence=CONFIDENCE):
    """Sample sigma and its two-sided confidence bounds for a normal
    population, from the chi-square law of the sample variance."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a sigma needs three or more finite samples")
    sigma = float(np.std(values, ddof=1))
    dof = values.size - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(dof / chi2.ppf(1 - tail, dof))
    high = sigma * math.sqrt(dof / chi2.ppf(tail, dof))
    return sigma, low, high


def statistics(codes, levels=LEVELS, lsb=LSB, columns=COLUMNS, seed=DRAW_SEED):
    """Figures of the spread of the columns that converted every level."""
    codes = np.asarray(codes, dtype=float)
    good = np.all(np.isfinite(codes), axis=1)
    offsets, slopes, residual = line_fit(codes[good], levels, lsb)
    gains = slopes / np.mean(slopes) - 1
    full = model.CODES - 1
    offset = sigma_bounds(offsets)
    gain = sigma_bounds(gains)
    top = sigma_bounds(offsets + slopes * full)
    correlation = float(np.corrcoef(offsets, gains)[0, 1])
    drawn_offsets, drawn_gains = model.column_draws(offset[0], gain[0], correlation, columns, seed)
    return {
        "columns_converted": int(np.count_nonzero(good)),
        "failed_columns": int(np.count_nonzero(~good)),
        "offset_sigma_lsb": offset[0], "offset_sigma_low_lsb": offset[1], "offset_sigma_high_lsb": offset[2],
        "gain_sigma_pct": gain[0] * 100, "gain_sigma_low_pct": gain[1] * 100, "gain_sigma_high_pct": gain[2] * 100,
        "offset_gain_correlation": correlation,
        "column_gain": float(np.mean(slopes)),
        "fit_residual_lsb": float(np.max(residual)),
        "fpn_dark_lsb": model.fixed_pattern(drawn_offsets, drawn_gains, 0),
        "fpn_full_lsb": model.fixed_pattern(drawn_offsets, drawn_gains, full),
        "fpn_full_sigma_lsb": top[0], "fpn_full_low_lsb": top[1], "fpn_full_high_lsb": top[2],
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def build(folder, header, netlist, vddl):
    levels, values = corner_deck(corner_cap())
    header_text = Path(header).read_text()
    runs = []
    for seed in SEEDS:
        seed_header = folder / f"header_seed{seed}.spice"
        seed_header.write_text(mismatch_header(header_text, seed))
        runs.append(Run(folder / f"seed{seed}", deck_text(DECK, seed_header, netlist, values), ["model_mismatch.dat"]))
    codes = []
    steps = []
    for run in runs:
        data = read_wrdata(run.wait() / "model_mismatch.dat")
        codes.append(column_codes(data, vddl / 2))
        steps.append(ramp_lsb(data))
    lsb = float(np.median(steps))
    figures = statistics(codes, levels, lsb)
    figures["lsb_mv"] = lsb * 1e3
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seeds": list(SEEDS), "levels": list(levels),
              "lsb": lsb, "codes": [[None if math.isnan(code) else code for code in row] for row in codes],
              "figures": figures}
    return figures, record


# ---------------------------------------------------------------------------
# Record of every corner
# ---------------------------------------------------------------------------

RECORD_ROWS = (
    ("columns that missed a trip", "failed_columns", "{:.0f}"),
    ("LSB of the deck's ramp (mV)", "lsb_mv", "{:.4f}"),
    ("offset after CDS, sigma (LSB)", "offset_sigma_lsb", "{:.4f}"),
    ("gain error, sigma (%)", "gain_sigma_pct", "{:.4f}"),
    ("offset and gain correlation", "offset_gain_correlation", "{:.2f}"),
    ("FPN at dark, 128 columns (LSB rms)", "fpn_dark_lsb", "{:.4f}"),
    ("FPN at code 1023, 128 columns (LSB rms)", "fpn_full_lsb", "{:.3f}"),
    ("spread of the samples at code 1023 (LSB)", "fpn_full_sigma_lsb", "{:.3f}"),
    ("its 95 % bounds (LSB)", ("fpn_full_low_lsb", "fpn_full_high_lsb"), "{:.3f} to {:.3f}"),
    ("largest rms residual of a column's line (LSB)", "fit_residual_lsb", "{:.4f}"),
)


def record_table(records):
    """Markdown table of the figures of each corner's record."""
    corners = [record["corner"] for record in records]
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, names, form in RECORD_ROWS:
        cells = []
        for record in records:
            figures = record["figures"]
            keys = names if isinstance(names, tuple) else (names,)
            try:
                cells.append(form.format(*(figures[key] for key in keys)))
            except KeyError as error:
                raise MeasureError(f"{record['corner']}: figure {error} missing from the record") from None
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def record_text(records, failures):
    levels = ", ".join(f"{record['corner']} " + " / ".join(f"{level:g}" for level in record["levels"])
                       for record in records)
    text = [
        "# Column fixed-pattern noise at every corner",
        "",
        "This record is written by `make model-fpn-record` (kloramp/model_fpn.py), which runs the model_fpn bench "
        f"with `signoff sim {CONFIG} model_fpn --corner C` at each corner, two ngspice runs at a time. Each run "
        "converts one column at 30 fixed mismatch seeds (201 to 230), on a source ramp of the corner's design slope, "
        "with the shared bias diode held at its nominal device. The comparator is simulated from its extracted "
        "layout, the test switches from their schematics and the kit buffer from the kit's layout.",
        "",
        f"The levels converted above the reset level (V) were {levels}.",
        "",
    ]
    if records:
        text += ["The figures of each corner are listed below.", "", record_table(records), ""]
    for corner, reason in failures:
        text += [f"The run at {corner} gave no record: {reason}", ""]
    return "\n".join(text)


def record(corners, out, folder, reuse=False):
    """Run the bench at each corner and write the record. With reuse, a
    corner whose run folder already holds a record is not run again."""
    records, failures = [], []
    for corner in corners:
        run = Path(folder, corner)
        path = run / "spec" / "model_fpn" / corner / "model_fpn.json"
        if not (reuse and path.is_file()):
            done = subprocess.run(["signoff", "sim", CONFIG, "model_fpn", "--corner", corner, "--out", str(run)],
                                  capture_output=True, text=True)
            if done.returncode != 0 or not path.is_file():
                failures.append((corner, f"signoff sim exited with {done.returncode}"))
                continue
        records.append(json.loads(path.read_text()))
    Path(out).write_text(record_text(records, failures))
    return 1 if failures else 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "record":
        parser = argparse.ArgumentParser(prog="python3 -m kloramp.model_fpn record")
        parser.add_argument("--corners", nargs="+", default=list(CORNERS))
        parser.add_argument("--out", default="doc/runs/model_fpn.md")
        parser.add_argument("--folder", default="build/model_fpn")
        parser.add_argument("--reuse", action="store_true", help="keep corners already run in the folder")
        arguments = parser.parse_args(sys.argv[2:])
        sys.exit(record(arguments.corners, arguments.out, arguments.folder, arguments.reuse))
    command_main("model_fpn", build, "model_fpn.json")


if __name__ == "__main__":
    main()
