#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py
# Transfer, linearity and FPN plots from the model
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kloramp import model  # noqa: E402
from kloramp import model_bench  # noqa: E402
from kloramp import model_fpn  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 90
FPN_CODES = 33


def load(path):
    with open(path) as handle:
        return json.load(handle)


def caption(record, bench):
    return f"bench {bench} at {record['corner']} (scripts/plot_model.py)"


def transfer_plot(record, converter, out, inl=None):
    low, high = model.sweep(converter)
    steps = np.linspace(low, high, 4001)
    noisy = converter.noisy_code(steps, np.random.default_rng(model_bench.DENSITY_SEED))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(steps * 1e3, noisy, lw=0.4, color="0.6", label="code with temporal noise")
    axes.plot(steps * 1e3, model.transfer(converter, steps), lw=0.8, label="code")
    if inl is not None:
        levels = np.array(inl["levels"])
        axes.plot(levels * 1e3, inl["transistor_fractional"], "o", ms=4,
                  label=f"transistors, trip-time code (adc_inl at {inl['corner']})")
    axes.set_xlabel("column step above reset level (mV)")
    axes.set_ylabel("code")
    axes.set_title("Transfer curve, " + caption(record, "model"), fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_transfer.png"), dpi=DPI)
    plt.close(figure)


def linearity_plot(record, converter, out):
    exact = model.summarise(model.exact_transitions(converter))
    noisy = model.summarise(model.density_transitions(converter, per_lsb=model_bench.DENSITY_PER_LSB,
                                                       seed=model_bench.DENSITY_SEED))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for found, label, style in ((noisy, "with temporal noise, code density", dict(lw=0.4, color="0.6")),
                                (exact, "exact transitions", dict(lw=0.8))):
        codes = np.arange(found.low + 1, found.high + 1)
        upper.plot(codes, found.inl, label=label, **style)
        lower.plot(codes[:-1], found.dnl, label=label, **style)
    upper.set_ylabel("INL (LSB)")
    upper.set_title("INL and DNL, " + caption(record, "model"), fontsize=8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_inl_dnl.png"), dpi=DPI)
    plt.close(figure)


def fpn_plot(record, out):
    figures = record["figures"]
    codes = np.array([[np.nan if code is None else code for code in row] for row in record["codes"]])
    good = np.all(np.isfinite(codes), axis=1)
    offsets, slopes, _ = model_fpn.line_fit(codes[good], record["levels"], record["lsb"])
    gains = slopes / np.mean(slopes) - 1
    correlation = figures["offset_gain_correlation"]
    drawn = model.column_draws(figures["offset_sigma_lsb"], figures["gain_sigma_pct"] / 100, correlation)
    grid = np.linspace(0, model.CODES - 1, FPN_CODES)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(grid, [np.std(offsets + gains * code, ddof=1) for code in grid], "o", ms=3,
              label=f"{int(np.count_nonzero(good))} seeded columns")
    axes.plot(grid, [model.fixed_pattern(*drawn, code) for code in grid], lw=0.8, label="128 columns drawn from their sigmas")
    axes.set_xlabel("code")
    axes.set_ylabel("FPN (LSB rms)")
    axes.set_title("Column fixed-pattern noise, 30 seeds on a source ramp, " + caption(record, "model_fpn"), fontsize=8)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_fpn.png"), dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="model.json of a model run")
    parser.add_argument("fpn", help="model_fpn.json of a model_fpn run")
    parser.add_argument("out")
    parser.add_argument("--inl", help="adc_inl.json of an adc_inl run, for the transistor codes")
    arguments = parser.parse_args()

    record = load(arguments.record)
    converter = model.from_record(record["converter"])
    os.makedirs(arguments.out, exist_ok=True)
    transfer_plot(record, converter, arguments.out, load(arguments.inl) if arguments.inl else None)
    linearity_plot(record, converter, arguments.out)
    fpn_plot(load(arguments.fpn), arguments.out)


if __name__ == "__main__":
    main()
