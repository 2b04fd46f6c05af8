# ---------------------------------------------------------------------------
# test_logic_flow.py
# Tests of the control logic's routing and slack figures
# ---------------------------------------------------------------------------

import json

import pytest

from kloramp import logic_flow
from kloramp.measure import MeasureError

PATH = """\
Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.4580    0.4580   clock network delay (propagated)
   0.4010    0.8589 ^ {start}/Q (sg13g2_dfrbpq_1)
             0.8589   data arrival time
-------------------------------------------------------------
   {slack:>7}   slack ({verdict})

"""


def timing_path(kind, slack, start="phase[0]", end="code[3]"):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return PATH.format(kind=kind, slack=slack, verdict=verdict, start=start, end=end)


def write_report(folder, corner, setup, hold, name=None):
    """A report in the form the flow script writes: a corner line, then the
    setup paths and the hold paths, each group worst first as OpenSTA gives."""
    text = f"corner {corner}\n"
    text += "".join(timing_path("max", slack) for slack in setup)
    text += "".join(timing_path("min", slack) for slack in hold)
    path = folder / (name or f"timing_{corner}.rpt")
    path.write_text(text)
    return str(path)


def write_metrics(folder, count=0):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 115,
                                "detailedroute__route__drc_errors": count}))
    return str(path)


ANNOTATION = """Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
driver clkload0/Y net -
driver clkload1/Y net -
"""


def write_annotation(folder, text=ANNOTATION, name="annotation.rpt"):
    path = folder / name
    path.write_text(text)
    return str(path)


@pytest.fixture
def run(tmp_path):
    return {
        "annotation": write_annotation(tmp_path),
        "route": write_metrics(tmp_path, 3),
        "slow": write_report(tmp_path, "slow", ["6.2996", "6.3041"], ["0.3695", "0.5761"]),
        "fast": write_report(tmp_path, "fast", ["7.1767"], ["0.1276", "0.2000"]),
    }


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_answer(run):
    values = dict(logic_flow.figures(run["route"], run))
    assert values == {
        "route_violations": 3,
        "setup_slack_slow_ns": pytest.approx(6.2996, abs=1e-9),
        "hold_slack_slow_ns": pytest.approx(0.3695, abs=1e-9),
        "setup_slack_fast_ns": pytest.approx(7.1767, abs=1e-9),
        "hold_slack_fast_ns": pytest.approx(0.1276, abs=1e-9),
    }


def test_printed_figures(run, capsys):
    assert logic_flow.main(["--route", run["route"], "--slow", run["slow"], "--fast", run["fast"],
                            "--annotation", run["annotation"], run["annotation"]]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 6.2996",
        "hold_slack_slow_ns = 0.3695",
        "setup_slack_fast_ns = 7.1767",
        "hold_slack_fast_ns = 0.1276",
    ]


def test_negative_slack_keeps_its_sign(tmp_path):
    report = write_report(tmp_path, "slow", ["-0.4120", "1.5000"], ["-0.0310"])
    assert logic_flow.worst_slacks(report, "slow") == {"setup": pytest.approx(-0.412),
                                                       "hold": pytest.approx(-0.031)}


def test_violation_rounded_to_zero_stays_below_zero(tmp_path):
    report = write_report(tmp_path, "fast", ["2.0000"], ["-0.0000"])
    assert logic_flow.worst_slacks(report, "fast")["hold"] == pytest.approx(-1e-4)


def test_slow_and_fast_not_swapped(tmp_path):
    slow = write_report(tmp_path, "slow", ["1.1000"], ["0.9000"])
    fast = write_report(tmp_path, "fast", ["4.4000"], ["0.2000"])
    values = dict(logic_flow.figures(write_metrics(tmp_path), {"slow": slow, "fast": fast}))
    assert values["setup_slack_slow_ns"] == pytest.approx(1.1)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.9)
    assert values["setup_slack_fast_ns"] == pytest.approx(4.4)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.2)

    # A report handed over under the other corner's name is refused
    with pytest.raises(MeasureError, match="fast corner"):
        logic_flow.figures(write_metrics(tmp_path), {"slow": slow, "fast": slow})


def test_setup_and_hold_not_swapped(tmp_path):
    report = write_report(tmp_path, "slow", ["3.0000"], ["0.5000"])
    assert logic_flow.worst_slacks(report, "slow") == {"setup": pytest.approx(3.0),
                                                       "hold": pytest.approx(0.5)}


@pytest.mark.parametrize("setup, hold", [
    (["2.5000", "0.7500"], ["0.3000", "0.1500"]),
    (["0.7500", "2.5000"], ["0.1500", "0.3000"]),
])
def test_worst_of_two_paths_in_either_order(tmp_path, setup, hold):
    report = write_report(tmp_path, "slow", setup, hold)
    assert logic_flow.worst_slacks(report, "slow") == {"setup": pytest.approx(0.75),
                                                       "hold": pytest.approx(0.15)}


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_missing_files_fail(run, tmp_path, capsys):
    with pytest.raises(MeasureError):
        logic_flow.route_violations(str(tmp_path / "absent.json"))
    with pytest.raises(MeasureError):
        logic_flow.worst_slacks(str(tmp_path / "absent.rpt"), "slow")
    missing = ["--route", run["route"], "--slow", run["slow"], "--fast", str(tmp_path / "absent.rpt"),
               "--annotation", run["annotation"]]
    assert logic_flow.main(missing) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("metrics", [
    "",
    "{\"detailedroute__route__drc_errors__iter:3\": 0}",
    "{\"detailedroute__route__drc_errors\": \"ERR\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 1.5}",
    "[0]",
])
def test_garbled_router_metrics_fail(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(metrics)
    with pytest.raises(MeasureError):
        logic_flow.route_violations(str(path))


def test_missing_hold_section_fails(tmp_path):
    report = write_report(tmp_path, "slow", ["3.0000"], [])
    with pytest.raises(MeasureError, match="no hold paths"):
        logic_flow.worst_slacks(report, "slow")


def test_report_without_paths_fails(tmp_path):
    path = tmp_path / "timing_slow.rpt"
    path.write_text("corner slow\nNo paths found.\nNo paths found.\n")
    with pytest.raises(MeasureError, match="no setup paths"):
        logic_flow.worst_slacks(str(path), "slow")


def test_report_without_corner_line_fails(tmp_path):
    path = tmp_path / "timing_slow.rpt"
    path.write_text(timing_path("max", "1.0000") + timing_path("min", "0.2000"))
    with pytest.raises(MeasureError, match="slow corner"):
        logic_flow.worst_slacks(str(path), "slow")


@pytest.mark.parametrize("old, new", [
    ("   0.3695   slack (MET)", "   0.36x5   slack (MET)"),
    ("   0.3695   slack (MET)", "   0.3695   slack (MET"),
    ("   0.3695   slack (MET)", "   0.3695   slack (VIOLATED)"),
    ("   0.3695   slack (MET)", "   nan   slack (MET)"),
    ("Path Type: min", "Path Type: minimum"),
    ("Path Type: min\n", ""),
])
def test_garbled_report_fails(tmp_path, old, new):
    report = write_report(tmp_path, "slow", ["6.2996"], ["0.3695"])
    with open(report) as handle:
        text = handle.read()
    assert old in text
    with open(report, "w") as handle:
        handle.write(text.replace(old, new))
    with pytest.raises(MeasureError):
        logic_flow.worst_slacks(report, "slow")


# ---------------------------------------------------------------------------
# Parasitic annotation
# ---------------------------------------------------------------------------

def test_dummy_loads_pass(tmp_path):
    assert logic_flow.unannotated_nets(write_annotation(tmp_path)) == 2


def test_nothing_unannotated_passes(tmp_path):
    text = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    assert logic_flow.unannotated_nets(write_annotation(tmp_path, text)) == 0


@pytest.mark.parametrize("text", [
    ANNOTATION.replace("clkload1/Y net -", "clkload1/Y net code[3]"),
    "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n _101_/X\n"
    "driver _101_/X net _042_\n",
])
def test_signal_net_without_parasitics_fails(tmp_path, text):
    with pytest.raises(MeasureError, match="without parasitics"):
        logic_flow.unannotated_nets(write_annotation(tmp_path, text))


@pytest.mark.parametrize("text", [
    "",
    ANNOTATION.replace("Found 2", "Found 3"),
    ANNOTATION.replace("driver clkload1/Y net -\n", ""),
    ANNOTATION.replace("Found 0 partially unannotated drivers.\n", ""),
    ANNOTATION + "driver clkload1/Y net -\n",
    ANNOTATION + "Warning: something else\n",
])
def test_garbled_annotation_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        logic_flow.unannotated_nets(write_annotation(tmp_path, text))


def test_missing_annotation_fails(run, tmp_path, capsys):
    with pytest.raises(MeasureError):
        logic_flow.unannotated_nets(str(tmp_path / "absent.rpt"))
    arguments = ["--route", run["route"], "--slow", run["slow"], "--fast", run["fast"],
                 "--annotation", str(tmp_path / "absent.rpt")]
    assert logic_flow.main(arguments) == 1
    assert capsys.readouterr().out == ""
