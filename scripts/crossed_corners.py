#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed_corners.py
# Block benches at crossed supply and process corners
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import itertools
import json
import os
import re
import sys
import tomllib

from timed_run import timed_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROJECT = "signoff/kloramp.toml"
LIMITS = "signoff/kloramp.limits.toml"
FOLDER = "build/crossed"
CONFIG = f"{FOLDER}/crossed.toml"
RECORD = "doc/runs/crossed_corners.md"
PARTIAL = f"{FOLDER}/partial.md"
RESULTS = f"{FOLDER}/results.json"
GENERATOR = "scripts/crossed_corners.py"
TARGET = "crossed-corners"
PARALLEL = 2

# ---------------------------------------------------------------------------
# Corners and benches
# ---------------------------------------------------------------------------

# The locked corners pair slow with 3.0 V and fast with 3.6 V, and the
# passives follow the transistors. These cross them inside the
# specification's supply and temperature ranges.
CORNERS = [
    {"name": "ss_cold_hv", "process": "ss", "vdd": 3.6, "temp": -20,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
    {"name": "ff_hot_lv",  "process": "ff", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
    {"name": "ss_bcs",     "process": "ss", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
    {"name": "ff_wcs",     "process": "ff", "vdd": 3.6, "temp": -20,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
]

# longest first, so the two slots finish together
BENCHES = ["adc_inl", "adc_startup", "buf_settle", "buf_loop", "comp_delay"]

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

class RecordError(RuntimeError):
    """The configuration or a run's output cannot be turned into a record."""


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def bench_of(row):
    figure = row.get("figure", "")
    if "." not in figure:
        raise RecordError(f"row {row.get('name')} has no BENCH.NAME figure")
    return figure.split(".", 1)[0]


def crossed_rows(rows, benches, corners):
    """Rows printed by the benches, and those left out because the
    specification holds them only at corners that are not crossed."""
    names = {corner["name"] for corner in corners}
    kept, dropped = [], []
    for row in rows:
        if bench_of(row) not in benches:
            continue
        if "corners" in row and not names.intersection(row["corners"]):
            dropped.append(row)
        else:
            kept.append(dict(row))
    return kept, dropped


def crossed_config(project, limits, corners=CORNERS, benches=BENCHES):
    known = {bench["name"] for bench in project.get("bench", [])}
    missing = [name for name in benches if name not in known]
    if missing:
        raise RecordError(f"benches not in {PROJECT}: {' '.join(missing)}")

    rows, _ = crossed_rows(limits.get("spec", []) + project.get("spec", []), benches, corners)
    config = {"kind": limits["kind"], "kit": limits["kit"]}
    if "models" in limits:
        config["models"] = dict(limits["models"])
    for key in ("vars", "spice", "library"):
        if key in project:
            config[key] = project[key]
    config["corner"] = [dict(corner) for corner in corners]
    config["cell"] = [dict(cell) for cell in project.get("cell", [])]
    config["bench"] = [dict(bench) for bench in project.get("bench", [])]
    config["spec"] = rows
    return config


# ---------------------------------------------------------------------------
# TOML output
# ---------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}"
                               for key, item in value.items()) + "}"
    raise RecordError(f"no TOML form for {type(value).__name__}")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_body(table):
    width = max((len(toml_key(key)) for key in table), default=0)
    return [f"{toml_key(key):<{width}} = {toml_value(value)}" for key, value in table.items()]


def dumps(config):
    def is_array(value):
        return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)

    scalars = {key: value for key, value in config.items()
               if not isinstance(value, dict) and not is_array(value)}
    lines = toml_body(scalars)
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + toml_body(value)
    for key, value in config.items():
        if is_array(value):
            for item in value:
                lines += ["", f"[[{toml_key(key)}]]"] + toml_body(item)
    return "\n".join(lines) + "\n"


def write_config(config, path=CONFIG):
    header = [
        "# " + "-" * 75,
        f"# {os.path.basename(path)}",
        "# Crossed corners outside CI, scratch configuration",
        "# " + "-" * 75,
        "",
        f"# Generated by {GENERATOR} from {PROJECT} and {LIMITS}.",
        "",
        "",
    ]
    full = os.path.join(ROOT, path)
    os.makedirs(os.path.dirname(full), exist_ok=True)
    with open(full, "w") as handle:
        handle.write("\n".join(header) + dumps(config))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def points(rows, bench):
    """One entry per combination of the rows' at sweeps, run one at a time."""
    sweeps = {}
    for row in rows:
        if bench_of(row) == bench:
            for name, values in row.get("at", {}).items():
                values = values if isinstance(values, list) else [values]
                known = sweeps.setdefault(name, [])
                known += [value for value in values if value not in known]
    names = sorted(sweeps)
    return [dict(zip(names, combination))
            for combination in itertools.product(*(sweeps[name] for name in names))]


def run_plan(config, benches=BENCHES):
    plan = []
    for bench in benches:
        for corner in config["corner"]:
            for point in points(config["spec"], bench):
                plan.append({"bench": bench, "corner": corner["name"], "at": point})
    return plan


def run_label(run):
    point = "_".join(f"{name}{value}" for name, value in run["at"].items())
    return "_".join(part for part in (run["bench"], point, run["corner"]) if part)


def at_text(point):
    return ",".join(f"{name}={value}" for name, value in point.items())


def command(run, out):
    line = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"], "-j", "1",
            "--out", out]
    if run["at"]:
        line += ["--at", at_text(run["at"])]
    return line


def simulate(run):
    label = run_label(run)
    out = f"{FOLDER}/runs/{label}"
    log = os.path.join(ROOT, FOLDER, "logs", f"{label}.log")
    line = command(run, out)
    returncode, output, cpu = timed_run(line, log, ROOT)
    values = []
    path = os.path.join(ROOT, out, "spec", "values.csv")
    if os.path.isfile(path):
        try:
            values = read_values(path)
        except RecordError as error:
            output += f"\n{error}\n"
    return dict(run, label=label, command=" ".join(line), returncode=returncode,
                cpu_s=cpu, output=output, values=values)


# ---------------------------------------------------------------------------
# Reading what signoff printed
# ---------------------------------------------------------------------------

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def read_rows(output):
    """Status and text of each 'row NAME, STATUS: TEXT' line."""
    rows = {}
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match.group(1)] = {"status": match.group(2).strip(), "text": match.group(3).strip()}
    return rows


def read_netlists(output):
    for line in output.splitlines():
        match = NETLIST_LINE.match(line.strip())
        if match:
            return match.group(1)
    return ""


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not need.issubset(reader.fieldnames):
            raise RecordError(f"{path}: expected columns {' '.join(sorted(need))}")
        entries = list(reader)
    for entry in entries:
        if not re.fullmatch(NUMBER, entry["value"] or ""):
            raise RecordError(f"{path}: row {entry['row']} has value '{entry['value']}'")
    return entries


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    raise RecordError(f"row {row['name']} has no limit")


def outcome(row, result):
    """One record line for a row in one run. A row passes only when signoff
    said it was met and the run printed its value; anything else fails."""
    printed = read_rows(result["output"]).get(row["name"])
    values = [entry for entry in result["values"] if entry["row"] == row["name"]]
    line = {"row": row["name"], "bench": result["bench"], "corner": result["corner"],
            "at": at_text(result["at"]), "limit": limit_text(row), "unit": row.get("unit", ""),
            "value": "", "netlist": "", "passed": False, "note": ""}
    if values:
        numbers = [float(entry["value"]) for entry in values]
        worst = numbers[0]
        if printed and re.match(NUMBER, printed["text"]):
            printed_worst = float(re.match(NUMBER, printed["text"]).group(0))
            worst = min(numbers, key=lambda number: abs(number - printed_worst))
        line["value"] = f"{worst:.4g}"
        line["netlist"] = ", ".join(sorted({entry["netlist"] for entry in values}))
        if len(values) > 1:
            line["note"] = f"worst of {len(values)} values"
    several = f", {line['note']}" if line["note"] else ""

    if printed is None:
        line["note"] = "no row line printed" if result["returncode"] == 0 else \
            f"run ended with exit status {result['returncode']} and no row line"
    elif not values:
        line["note"] = f"no value: {printed['status']}"
    elif printed["status"].startswith("met"):
        line["passed"] = True
    else:
        line["note"] = printed["status"] + several
    return line


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def netlist_sentence(project):
    cells = project.get("cell", [])
    drawn = [cell["name"] for cell in cells if "layout" in cell]
    drawn_text = ", ".join(drawn)
    drawn_verb = "is" if len(drawn) == 1 else "are"
    drawn_noun = "its extracted layout" if len(drawn) == 1 else "their extracted layouts"
    drawn_part = f"{drawn_text} {drawn_verb} simulated from {drawn_noun}" if drawn else ""
    schematic = [cell["name"] for cell in cells if "layout" not in cell and "schematic" in cell]
    kit = [cell["name"] for cell in cells if "layout" not in cell and "schematic" not in cell]
    parts = []
    if schematic:
        parts.append(f"The leaf cells {', '.join(schematic)} are simulated from their schematic "
                     "netlists.")
    if kit:
        parts.append(f"The kit cells {', '.join(kit)} come from the kit's SPICE netlists.")
    if drawn_part:
        parts.append(drawn_part + ".")
    if not parts:
        raise RecordError(f"no cells in {PROJECT}")
    return " ".join(parts)


def table(head, lines):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def record_text(project, config, dropped, results):
    corners = config["corner"]
    lines = [
        "<!--",
        "  " + "-" * 75,
        "  crossed_corners.md",
        "  Block benches at crossed corners, generated record",
        "  " + "-" * 75,
        "-->",
        "",
        "# Crossed corners",
        "",
        f"Generated by {GENERATOR} (make {TARGET}) from {PROJECT}. Do not edit by hand.",
        "",
        "The locked corners pair the slow process with the low supplies and the fast process "
        "with the high supplies, and the passives follow the transistors. The runs below cross "
        "them within the specification's ranges (vdd 3.0 to 3.6 V, vddl 1.08 to 1.32 V, -20 to "
        f"85 C), through the scratch configuration {CONFIG}. They are recorded outside CI.",
        "",
        netlist_sentence(project),
        "",
        "## 1 Corners",
        "",
        "The crossed corners are listed below.",
        "",
    ]
    lines += table(["corner", "process", "temp (C)", "vdd (V)", "vddl (V)", "res, cap, hbt"],
                   [[c["name"], c["process"], c["temp"], c["vdd"], c["params"]["vddl"],
                     ", ".join(c[key] for key in ("res", "cap", "hbt"))] for c in corners])

    lines += ["", "## 2 Runs", "",
              "Each run is one bench at one corner and one point of its sweep, made by "
              f"`signoff sim {CONFIG} BENCH --corner CORNER` on one core (-j 1), with a folder of "
              "its own (--out) and --at for a point of a sweep, two runs at a time. "
              "The CPU time includes the ngspice runs and post scripts.", ""]
    lines += table(["run", "bench", "corner", "point", "exit", "CPU (s)", "netlists"],
                   [[r["label"], r["bench"], r["corner"], at_text(r["at"]) or "-",
                     r["returncode"], f"{r['cpu_s']:.0f}", read_netlists(r["output"]) or "none printed"]
                    for r in results])
    lines += ["", f"The runs took {sum(r['cpu_s'] for r in results):.0f} s of CPU time in all. "
              "The netlists column is signoff's own line. It names the cells of the bench taken "
              "from their schematics, and a cell with a layout key is left out of it because it "
              "is simulated from its extracted layout."]

    outcomes = [outcome(row, result) for result in results for row in config["spec"]
                if bench_of(row) == result["bench"]]
    failed = [line for line in outcomes if not line["passed"]]
    lines += ["", "## 3 Results", "",
              f"{len(outcomes) - len(failed)} of {len(outcomes)} figures meet the specification's "
              "limits. A figure passes only where signoff reported its row as met. A crashed run "
              "or a missing figure is a failure. The netlist column is signoff's word for the "
              "values: schematic where at least one cell of the bench comes from its schematic, "
              "configured where every cell comes from its layout key.", ""]
    lines += table(["row", "corner", "point", "figure", "unit", "limit", "result", "netlist", "note"],
                   [[o["row"], o["corner"], o["at"] or "-", o["value"] or "none", o["unit"],
                     o["limit"], "pass" if o["passed"] else "FAIL", o["netlist"] or "-",
                     o["note"] or "-"] for o in outcomes])
    if dropped:
        lines += ["", "The specification holds the rows below only at corners other than the "
                  "crossed ones, so they are not run here: "
                  + ", ".join(row["name"] for row in dropped) + "."]
    return "\n".join(lines) + "\n", failed


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config-only", action="store_true",
                        help="write the scratch configuration and stop")
    parser.add_argument("--bench", action="append", help="only this bench, recorded in " + PARTIAL)
    parser.add_argument("--corner", action="append", help="only this corner, recorded in " + PARTIAL)
    parser.add_argument("--record-only", action="store_true",
                        help=f"write the record again from the runs kept in {RESULTS}")
    args = parser.parse_args(argv)

    project = load(PROJECT)
    limits = load(LIMITS)
    config = crossed_config(project, limits)
    write_config(config)
    if args.config_only:
        print(f"wrote {CONFIG}")
        return 0

    # A partial run never overwrites the committed record.
    benches = args.bench or BENCHES
    plan = [run for run in run_plan(config, benches)
            if not args.corner or run["corner"] in args.corner]
    target = PARTIAL if args.bench or args.corner else RECORD
    if not plan:
        raise RecordError("nothing to run")

    kept = os.path.join(ROOT, RESULTS)
    if args.record_only:
        with open(kept) as handle:
            results = json.load(handle)
        if [run_label(run) for run in plan] != [result["label"] for result in results]:
            raise RecordError(f"{RESULTS} does not hold the runs asked for")
    else:
        results = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            for result in pool.map(simulate, plan):
                print(f"{result['label']}: exit {result['returncode']}, "
                      f"{result['cpu_s']:.0f} s CPU", flush=True)
                results.append(result)
        with open(kept, "w") as handle:
            json.dump(results, handle, indent=1)

    _, dropped = crossed_rows(limits.get("spec", []) + project.get("spec", []), benches,
                              config["corner"])
    config["spec"] = [row for row in config["spec"] if bench_of(row) in benches]
    text, failed = record_text(project, config, dropped, results)
    path = os.path.join(ROOT, target)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"wrote {target}: {len(failed)} failing figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
