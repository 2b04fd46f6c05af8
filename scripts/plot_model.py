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

SIZE = (6.4, 3.4)
DPI = 90
FPN_STEPS = 21


def load(path):
    with open(path) as handle:
        record = json.load(handle)
    return record, model.from_record(record["converter"])


def caption(record):
    return f"model fed by block runs at {record['corner']}, ramp buffer extracted (scripts/plot_model.py)"


def transfer_plot(record, converter, steps, codes, out):
    figure, axes = plt.subplots(figsize=SIZE)
    fractional = np.array([converter.fractional_code(step) for step in steps[::50]])
    axes.plot(steps * 1e3, codes, lw=0.8, label="code")
    axes.plot(steps[::50] * 1e3, fractional, lw=0.6, ls="--", label="trip-time code")
    levels = np.array(record["levels"])
    axes.plot(levels * 1e3, record["transistor_fractional"], "o", ms=4, label="transistors (adc_inl)")
    axes.set_xlabel("column step above reset level (mV)")
    axes.set_ylabel("code")
    axes.set_title("Transfer curve, " + caption(record), fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_transfer.png"), dpi=DPI)
    plt.close(figure)


def linearity_plot(record, converter, levels, out):
    dnl, inl = model.linearity(levels)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(np.arange(1, model.CODES), inl, lw=0.6)
    upper.set_ylabel("INL (LSB)")
    upper.set_title("INL and DNL at 0.1 LSB input steps, " + caption(record), fontsize=8)
    lower.plot(np.arange(1, model.CODES - 1), dnl, lw=0.6)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.set_ylim(-0.5, 0.5)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_inl_dnl.png"), dpi=DPI)
    plt.close(figure)


def fpn_plot(record, converter, out):
    steps = np.linspace(0, (model.CODES - 1) * converter.lsb, FPN_STEPS)
    spread = [model.fixed_pattern(converter, step) for step in steps]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(steps * 1e3, spread, "o-", ms=3)
    axes.set_xlabel("column step above reset level (mV)")
    axes.set_ylabel("FPN over 128 columns (LSB rms)")
    axes.set_title("Column fixed-pattern noise, " + caption(record), fontsize=8)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_fpn.png"), dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("out")
    arguments = parser.parse_args()

    record, converter = load(arguments.record)
    os.makedirs(arguments.out, exist_ok=True)
    steps = np.arange(-2.0, model.CODES + 4.0, 0.1) * converter.lsb
    codes = model.transfer(converter, steps)
    levels = model.transitions(steps, codes)
    transfer_plot(record, converter, steps, codes, arguments.out)
    linearity_plot(record, converter, levels, arguments.out)
    fpn_plot(record, converter, arguments.out)


if __name__ == "__main__":
    main()
