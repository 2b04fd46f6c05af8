# ---------------------------------------------------------------------------
# model_fpn.py
# Column fixed-pattern noise from seeded mismatch runs
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from kloramp import model
from kloramp.measure import MeasureError, read_wrdata
from kloramp.model_bench import Run, command_main, deck_text, mismatch_header
from kloramp.post.adc import fractional_code

DECK       = "benches/model_mismatch.sp"
SEEDS      = tuple(range(201, 231))
LEVELS     = (0.0, 0.45, 0.88)
LSB        = 0.977e-3
COLUMNS    = 128
DRAW_SEED  = 1
CONFIDENCE = 0.95

# Schedule of the deck, one conversion a period
START      = 500e-9
PRAMP      = START + (model.RST0_COUNTS + model.PRE_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
DRAMP      = PRAMP + (model.RESET_COUNTS + model.RET_COUNTS) * model.CLOCK_PERIOD
PERIOD     = START + 1816 * model.CLOCK_PERIOD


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
    header_text = Path(header).read_text()
    runs = []
    for seed in SEEDS:
        seed_header = folder / f"header_seed{seed}.spice"
        seed_header.write_text(mismatch_header(header_text, seed))
        runs.append(Run(folder / f"seed{seed}", deck_text(DECK, seed_header, netlist), ["model_mismatch.dat"]))
    codes = [column_codes(read_wrdata(run.wait() / "model_mismatch.dat"), vddl / 2) for run in runs]
    figures = statistics(codes)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seeds": list(SEEDS), "levels": list(LEVELS),
              "lsb": LSB, "codes": [[None if math.isnan(code) else code for code in row] for row in codes],
              "figures": figures}
    return figures, record


def main():
    command_main("model_fpn", build, "model_fpn.json")


if __name__ == "__main__":
    main()
