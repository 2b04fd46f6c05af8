# ---------------------------------------------------------------------------
# test_crossed_corners.py
# Tests of the crossed-corner configuration and record
# ---------------------------------------------------------------------------

import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import crossed_corners as crossed  # noqa: E402

LIMITS = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "an analog macro"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"vddl": 1.2}}],
    "spec": [
        {"name": "settle", "figure": "buf_settle.settle_ns", "max": 300, "unit": "ns"},
        {"name": "recovery", "figure": "buf_settle.settle_ns", "max": 150, "unit": "ns",
         "corners": ["tt"], "reason": "typical only"},
        {"name": "margin", "figure": "buf_loop.pm_deg", "min": 50, "unit": "deg",
         "at": {"cload": ["1p", "12p"]}},
        {"name": "offset", "figure": "comp_offset.offset_mv", "max": 2, "unit": "mV", "samples": 30},
    ],
}

PROJECT = {
    "include": "signoff/kloramp.limits.toml",
    "spice": {"options": "reltol=1e-4"},
    "cell": [
        {"name": "ramp_buffer", "schematic": "build/xschem/ramp_buffer.spice",
         "layout": "layout/ramp_buffer.gds", "parasitics": "c", "bench": "buf_loop", "reason": "r"},
        {"name": "comparator", "schematic": "build/xschem/comparator.spice", "bench": "comp_offset",
         "reason": "r"},
        {"name": "sg13g2_buf_1", "bench": "comp_offset", "reason": "r"},
    ],
    "bench": [{"name": name, "deck": f"benches/{name}.sp"}
              for name in ("buf_settle", "buf_loop", "comp_offset", "comp_delay")],
    "spec": [{"name": "rise", "figure": "comp_delay.delay_rise_ns", "max": 100, "unit": "ns"}],
    "fault": [{"patch": "tests/faults/x.patch", "fails": "spec:rise"}],
}

BENCHES = ["buf_settle", "buf_loop", "comp_delay"]


def config():
    return crossed.crossed_config(PROJECT, LIMITS, benches=BENCHES)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_config_takes_crossed_corners_and_their_rows():
    made = config()
    assert made["kind"] == "models" and made["kit"] == "ihp-sg13g2"
    assert [corner["name"] for corner in made["corner"]] == \
        ["ss_cold_hv", "ff_hot_lv", "ss_bcs", "ff_wcs"]
    assert [row["name"] for row in made["spec"]] == ["settle", "margin", "rise"]
    assert made["spice"] == PROJECT["spice"]
    assert "include" not in made and "fault" not in made


def test_cell_keys_carried_over_unchanged():
    made = config()
    assert made["cell"] == PROJECT["cell"]
    assert made["cell"][0]["layout"] == "layout/ramp_buffer.gds"


def test_typical_only_row_dropped_and_named():
    kept, dropped = crossed.crossed_rows(LIMITS["spec"], BENCHES, crossed.CORNERS)
    assert [row["name"] for row in dropped] == ["recovery"]
    assert "recovery" not in [row["name"] for row in kept]


def test_crossed_corners_are_crossed():
    by_name = {corner["name"]: corner for corner in crossed.CORNERS}
    assert by_name["ss_cold_hv"]["vdd"] == 3.6 and by_name["ss_cold_hv"]["res"] == "wcs"
    assert by_name["ff_hot_lv"]["vdd"] == 3.0 and by_name["ff_hot_lv"]["params"]["vddl"] == 1.08
    assert by_name["ss_bcs"]["process"] == "ss" and by_name["ss_bcs"]["cap"] == "bcs"
    assert by_name["ff_wcs"]["process"] == "ff" and by_name["ff_wcs"]["hbt"] == "wcs"


def test_unknown_bench_fails():
    with pytest.raises(crossed.RecordError):
        crossed.crossed_config(PROJECT, LIMITS, benches=["nokit_bench"])


def test_toml_round_trip():
    made = config()
    made["spec"][0]["stretch"] = True
    made["spec"][0]["about"] = 'a "quoted" word and a backslash \\'
    assert tomllib.loads(crossed.dumps(made)) == made


def test_toml_refuses_unknown_type():
    with pytest.raises(crossed.RecordError):
        crossed.toml_value(object())


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_sweep_points():
    made = config()
    assert crossed.points(made["spec"], "buf_loop") == [{"cload": "1p"}, {"cload": "12p"}]
    assert crossed.points(made["spec"], "comp_delay") == [{}]


def test_plan_has_every_bench_corner_and_point():
    plan = crossed.run_plan(config(), BENCHES)
    assert len(plan) == 4 * (1 + 2 + 1)
    labels = {crossed.run_label(run) for run in plan}
    assert "buf_loop_cload12p_ff_wcs" in labels and "comp_delay_ss_bcs" in labels
    run = {"bench": "buf_loop", "corner": "ss_bcs", "at": {"cload": "12p"}}
    line = crossed.command(run, "build/crossed/runs/x")
    assert line[:6] == ["signoff", "sim", crossed.CONFIG, "buf_loop", "--corner", "ss_bcs"]
    assert line[-2:] == ["--at", "cload=12p"]


# ---------------------------------------------------------------------------
# Reading what signoff printed
# ---------------------------------------------------------------------------

ROW = {"name": "rise", "figure": "comp_delay.delay_rise_ns", "max": 100, "unit": "ns"}


def result(output, values, returncode=0):
    return {"bench": "comp_delay", "corner": "ss_bcs", "at": {}, "output": output,
            "values": values, "returncode": returncode}


def value(number, where="ss_bcs"):
    return {"row": "rise", "where": where, "value": number, "unit": "ns", "netlist": "schematic"}


def test_met_row_passes():
    line = crossed.outcome(ROW, result(
        "row rise, met on the schematic: 44.77 ns (at most 100) at ss_bcs\n", [value("44.77")]))
    assert line["passed"] and line["value"] == "44.77" and line["netlist"] == "schematic"
    assert line["limit"] == "at most 100"


def test_missed_row_fails():
    line = crossed.outcome(ROW, result(
        "row rise, missed on the schematic: 144.8 ns (at most 100) at ss_bcs\n", [value("144.8")], 1))
    assert not line["passed"] and line["value"] == "144.8"
    assert line["note"] == "missed on the schematic"


def test_unmeasured_row_fails():
    line = crossed.outcome(ROW, result(
        "row rise, not measured: 1 of 1 runs gave no value: at ss_bcs, ngspice died\n", [], 1))
    assert not line["passed"] and line["value"] == ""


def test_crash_without_row_line_fails():
    line = crossed.outcome(ROW, result("Traceback (most recent call last):\n", [], 2))
    assert not line["passed"] and "exit status 2" in line["note"]


def test_met_without_value_fails():
    line = crossed.outcome(ROW, result("row rise, met on the schematic: 44.77 ns\n", []))
    assert not line["passed"]


def test_worst_of_several_values_is_the_printed_one():
    for values in ([value("60.1"), value("80.2")], [value("80.2"), value("60.1")]):
        line = crossed.outcome(ROW, result(
            "row rise, met on the schematic: 80.2 ns (at most 100) at ss_bcs; 2 values\n", values))
        assert line["value"] == "80.2" and line["note"] == "worst of 2 values"


def test_values_file_needs_its_columns(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("row,where,value,unit,netlist\nrise,ss_bcs,44.77,ns,schematic\n")
    assert crossed.read_values(good)[0]["value"] == "44.77"
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nrise;44.77\n")
    with pytest.raises(crossed.RecordError):
        crossed.read_values(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\nrise,ss_bcs,,ns,schematic\n")
    with pytest.raises(crossed.RecordError):
        crossed.read_values(empty)


def test_value_rounded_like_the_printed_worst():
    line = crossed.outcome(ROW, result(
        "row rise, met on the schematic: 0.018159 ns (at most 100) at ss_bcs\n",
        [value("0.0181589"), value("0.0072")]))
    assert line["value"] == "0.01816"


def test_limit_text():
    assert crossed.limit_text({"name": "x", "min": 0.85, "max": 1.15}) == "0.85 to 1.15"
    assert crossed.limit_text({"name": "x", "min": 50}) == "at least 50"
    with pytest.raises(crossed.RecordError):
        crossed.limit_text({"name": "x"})


def test_netlist_sentence_names_extracted_cells():
    text = crossed.netlist_sentence(PROJECT)
    assert "ramp_buffer is simulated from its extracted layout" in text
    assert "comparator are simulated from their schematic" in text
    assert "sg13g2_buf_1" in text.split("kit's SPICE")[0]


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_lists_failures_and_crashes():
    made = config()
    made["spec"] = [row for row in made["spec"] if row["name"] == "rise"]
    run = dict(result("row rise, missed on the schematic: 144.8 ns (at most 100) at ss_bcs\n",
                      [value("144.8")], 1), label="comp_delay_ss_bcs", cpu_s=5.2)
    crash = dict(result("", [], 2), corner="ff_wcs", label="comp_delay_ff_wcs", cpu_s=0.4)
    text, failed = crossed.record_text(PROJECT, made, [], [run, crash])
    assert len(failed) == 2
    assert "0 of 2 figures meet" in text
    assert text.count("| FAIL |") == 2
    assert "Generated by scripts/crossed_corners.py (make crossed-corners)" in text


def test_missed_row_with_several_values_keeps_its_status():
    line = crossed.outcome(ROW, result(
        "row rise, missed on the schematic: 144.8 ns (at most 100) at ss_bcs; 2 values\n",
        [value("60.1"), value("144.8")], 1))
    assert not line["passed"] and line["value"] == "144.8"
    assert line["note"] == "missed on the schematic, worst of 2 values"
