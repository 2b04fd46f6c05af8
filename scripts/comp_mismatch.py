#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comp_mismatch.py
# Comparator offset and delays over 200 mismatch samples
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import statistics
import sys
import time

from timed_run import timed_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kloramp.toml"
BENCH = "comp_offset"
ROW = "comparator_offset"
CORNER = "tt"
SAMPLES = 200
CORES = 2
OUT = "build/mismatch/comp_offset"
RUN = "build/mismatch/run.json"
CI_SAMPLES = 30
RECORD = "doc/runs/comp_mismatch_200.md"
GENERATOR = "scripts/comp_mismatch.py"
TARGET = "comp-mismatch"

# figure, label, unit, how the worst sample is picked
FIGURES = [
    ("offset_mv",     "offset after auto-zero",        "mV", "magnitude"),
    ("delay_rise_ns", "rising edge delay, real slope",  "ns", "largest"),
    ("delay_fall_ns", "falling edge delay, real slope", "ns", "largest"),
]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class RecordError(RuntimeError):
    """A sample's output or the whole run cannot be recorded."""


# ---------------------------------------------------------------------------
# Reading samples
# ---------------------------------------------------------------------------

def read_figures(text):
    """Figures a post script printed as 'name = number'. A name printed
    twice or a value that is not one finite number makes the sample fail."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        if name in figures:
            raise RecordError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{name} = {word} is not finite")
        figures[name] = value
    return figures


def sample_folder(out, seed):
    return os.path.join(out, "spec", BENCH, f"{CORNER}_sample_{seed}")


def read_sample(folder, names):
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise RecordError("no post.log")
    with open(log) as handle:
        figures = read_figures(handle.read())
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"no {' '.join(missing)}")
    return {name: figures[name] for name in names}


def read_samples(out, seeds, names):
    """Figures of each good sample, and the reason each other one failed."""
    good, failed = {}, {}
    for seed in seeds:
        try:
            good[seed] = read_sample(sample_folder(out, seed), names)
        except RecordError as error:
            failed[seed] = str(error)
    return good, failed


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def summary(values, worst="largest"):
    """Count, mean, sample standard deviation and worst sample."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples, a sigma needs two or more")
    if worst == "magnitude":
        pick = max(values, key=abs)
    elif worst == "largest":
        pick = max(values)
    else:
        raise RecordError(f"unknown worst {worst}")
    return {"count": len(values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values), "worst": pick}


def figure_table(good):
    table = []
    for name, label, unit, worst in FIGURES:
        values = [figures[name] for _, figures in sorted(good.items())]
        table.append(dict(summary(values, worst), name=name, label=label, unit=unit, pick=worst))
    return table


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def markdown_table(head, lines):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def printed_lines(output):
    """The row line of the offset and the netlists line, as signoff printed them."""
    row_line, netlists = None, ""
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match and match.group(1) == ROW:
            row_line = {"status": match.group(2), "text": match.group(3)}
        match = NETLIST_LINE.match(line.strip())
        if match:
            netlists = match.group(1)
    return row_line, netlists


def record_text(table, ci_offset, failed, run):
    row_line, netlists = printed_lines(run["output"])
    status = f"{row_line['status']}: {row_line['text']}" if row_line else "no row line printed (failure)"
    lines = [
        "<!--",
        "  " + "-" * 75,
        "  comp_mismatch_200.md",
        "  Comparator mismatch over 200 samples, generated record",
        "  " + "-" * 75,
        "-->",
        "",
        "# Comparator mismatch, 200 samples",
        "",
        f"Generated by {GENERATOR} (make {TARGET}). Do not edit by hand.",
        "",
        f"The comparator offset bench ({BENCH}) was run over {SAMPLES} mismatch samples at {CORNER} "
        f"by `{run['command']}`, outside CI. The samples use the sign-off's fixed seeds 1 to "
        f"{SAMPLES}, so the first {CI_SAMPLES} are those of the {ROW} row in CI. signoff reported "
        f"the netlists as: {netlists or 'none printed'}. The run took {run['cpu_s']:.0f} s of CPU "
        f"time on {CORES} cores (exit status {run['returncode']}).",
        "",
        "## 1 Results",
        "",
        "The statistics of each figure over the samples that gave it are listed below. The sigma is "
        "the sample standard deviation. The worst offset is the sample of largest magnitude, and the "
        "worst delay the longest. The delays are those of the bench's sweep at the real ramp slope.",
        "",
    ]
    lines += markdown_table(
        ["figure", "samples", "mean", "sigma", "worst", "unit"],
        [[f"{entry['label']} ({entry['name']})", entry["count"], f"{entry['mean']:.4g}",
          f"{entry['sigma']:.4g}", f"{entry['worst']:.4g}", entry["unit"]] for entry in table])
    lines += ["", f"The sign-off reported the {ROW} row over the same run as {status}."]
    if ci_offset:
        lines += ["", f"Over samples 1 to {CI_SAMPLES} alone ({ci_offset['count']} good), the offset "
                  f"mean is {ci_offset['mean']:.4g} mV and its sigma {ci_offset['sigma']:.4g} mV."]
    lines += ["", "## 2 Failed samples", ""]
    if failed:
        lines += [f"{len(failed)} of {SAMPLES} samples gave no figures and are counted as failures. "
                  "They are listed below.", ""]
        lines += markdown_table(["sample", "reason"], [[seed, reason] for seed, reason in sorted(failed.items())])
    else:
        lines += [f"Every one of the {SAMPLES} samples gave all three figures."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def simulate():
    line = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES),
            "-j", str(CORES), "--out", OUT]
    log = os.path.join(ROOT, os.path.dirname(OUT), "run.log")
    start = time.monotonic()
    returncode, output, cpu = timed_run(line, log, ROOT)
    return {"command": " ".join(line[:-2]), "returncode": returncode, "output": output,
            "cpu_s": cpu, "wall_s": time.monotonic() - start}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record-only", action="store_true",
                        help=f"write the record from the last run in {os.path.dirname(OUT)}")
    args = parser.parse_args(argv)

    path = os.path.join(ROOT, RUN)
    if args.record_only:
        with open(path) as handle:
            run = json.load(handle)
    else:
        run = simulate()
        with open(path, "w") as handle:
            json.dump(run, handle, indent=1)

    names = [name for name, *_ in FIGURES]
    good, failed = read_samples(os.path.join(ROOT, OUT), range(1, SAMPLES + 1), names)
    first = [figures["offset_mv"] for seed, figures in good.items() if seed <= CI_SAMPLES]
    ci_offset = summary(first, "magnitude") if len(first) > 1 else None
    text = record_text(figure_table(good), ci_offset, failed, run)
    record = os.path.join(ROOT, RECORD)
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
