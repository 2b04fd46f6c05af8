# ---------------------------------------------------------------------------
# test_logic_tb.py
# Tests of the logic testbench's vectors and results
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from kloramp import logic_tb as bench
from kloramp import model
from kloramp.logic_reset import read_report
from kloramp.logic_tb import BenchError, at, reference_code

PERIOD = bench.PERIOD_PS


def lines(*text):
    return "\n".join(text) + "\n"


def counts_where(conversion, name, value, end=1840):
    index = bench.OUTPUTS.index(name)
    return [count for count in range(end) if conversion.levels(count)[index] == value]


def span(first, stop):
    return list(range(first, stop))


# ---------------------------------------------------------------------------
# Result reading
# ---------------------------------------------------------------------------

def test_results_come_back_in_case_order():
    output = lines("miss 1 count 1816 code 512 expected 511",
                   "result 1 70 1",
                   "result 0 63 0",
                   "done 2")
    assert bench.read_results(output, 2) == [(63, 0), (70, 1)]


def test_failed_checks_are_counted():
    output = lines("result 0 70 2", "result 1 84 0", "result 2 63 1", "done 3")
    assert sum(failed for _, failed in bench.read_results(output, 3)) == 3


@pytest.mark.parametrize("output", [
    lines("result 0 70 0", "done 2"),                    # a case missing
    lines("result 0 70 0", "result 1 seventy 0", "done 2"),
    lines("result 0 70 0", "result 1 70", "done 2"),
    lines("result 0 70 0", "result 0 70 0", "done 2"),   # repeated
    lines("result 0 70 0", "result 2 70 0", "done 2"),   # no such case
    lines("result 0 70 0", "result 1 0 0", "done 2"),    # nothing checked
    lines("result 0 70 0", "result 1 70 71", "done 2"),
    lines("result 0 70 0", "result 1 70 0"),             # cut short
    lines("result 0 70 0", "result 1 70 0", "done 3"),
    "",
])
def test_missing_or_garbled_results_fail(output):
    with pytest.raises(BenchError):
        bench.read_results(output, 2)


RESET_OK = ("unknown 0 reset 0 4", "unknown 1 reset 2 4", "unknown 0 released 0 8",
            "unknown 1 released 1 8", "running unknown 0 wrong 5", "stopped unknown 3 wrong 2", "done")


def test_reset_report_is_summed():
    assert read_report(lines(*RESET_OK)) == (6, 2)


def test_reset_report_in_any_order():
    assert read_report(lines(*reversed(RESET_OK))) == (6, 2)


@pytest.mark.parametrize("output", [
    lines(*RESET_OK[:3], *RESET_OK[4:]),                                 # a check missing
    lines(*RESET_OK[:3], "unknown 1 released x 8", *RESET_OK[4:]),      # garbled count
    lines(*RESET_OK[:3], "unknown 1 released 0 0", *RESET_OK[4:]),      # no edge checked
    lines(*RESET_OK[:-1]),                                               # cut short
    lines(*RESET_OK[:5], *RESET_OK[6:]),                                 # no stopped-clock reset
    lines(*RESET_OK[:4], "running unknown 0 wrong 0", *RESET_OK[5:]),   # taken while idle
    lines(*RESET_OK[:5], "stopped unknown 0 wrong 0", *RESET_OK[5:]),   # repeated
    "",
])
def test_incomplete_reset_report_fails(output):
    with pytest.raises(BenchError):
        read_report(output)


def test_a_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.simulate("tests/logic/no_such_tb.sv", tmp_path)


# ---------------------------------------------------------------------------
# Trips and expected codes
# ---------------------------------------------------------------------------

def test_guard_keeps_each_edge_in_its_period():
    assert bench.driven_ps((131 * PERIOD + 300) * 1e-12) == 131 * PERIOD + 1000
    assert bench.driven_ps((131 * PERIOD - 300) * 1e-12) == 131 * PERIOD - 1000
    # a time on an edge belongs to the period that it ends
    assert bench.driven_ps(131 * PERIOD * 1e-12) == 131 * PERIOD - 1000
    assert bench.driven_ps((131 * PERIOD + 5000) * 1e-12) == 131 * PERIOD + 5000


def test_design_converter_trips_and_codes():
    converter = model.design_converter()
    reset, signal = bench.model_trips(converter, 0.5)
    # 126 periods to balance (az opens two counts before PRE ends), 30 ns
    # delay and 0.3 ns skew, then the guard
    assert reset == 1291000
    assert reference_code(reset, signal) == 511
    for lsbs in (0, 1, 2, 1023):
        assert reference_code(*bench.model_trips(converter, lsbs * converter.lsb)) == lsbs


def test_window_counts_in_both_orders():
    assert reference_code(at(100.5), at(300.5)) == 200
    assert reference_code(at(300.5), at(100.5)) == 0
    assert reference_code(at(254.5), at(256.5)) == 2
    assert reference_code(at(256.5), at(254.5)) == 0


def test_last_counts_and_clip():
    assert reference_code(at(255.5), at(900.5)) == 645
    assert reference_code(at(256.5), at(900.5)) == 644
    assert reference_code(None, at(900.5)) == 644
    assert reference_code(None, at(1278.5)) == 1022
    assert reference_code(at(0.5), at(1023.5)) == 1023
    assert reference_code(at(0.5), at(1024.5)) == 1023
    assert reference_code(None, None) == 1023
    assert reference_code(at(129.5), at(128.5)) == 0


def test_ramp_that_never_reaches_the_level_has_no_trip():
    converter = model.design_converter()
    # the signal ramp now flattens out near 645 mV, short of balance plus 0.1 V
    drooping = dataclasses.replace(converter, signal=dataclasses.replace(converter.signal, droop=5e5))
    reset, signal = bench.model_trips(drooping, 0.1)
    assert reset == 1291000 and signal is None
    assert reference_code(reset, signal) == 1023
    assert bench.model_trips(drooping, 0.05)[1] is not None
    with pytest.raises(model.ModelError):
        bench.model_trips(converter, -0.2)


# ---------------------------------------------------------------------------
# Schedule and vectors
# ---------------------------------------------------------------------------

def test_test_mode_schedule():
    conversion = bench.Conversion(mode=1, reset_ps=at(100.5), signal_ps=at(600.5))
    assert counts_where(conversion, "int_rst", 0) == span(32, 160) + span(200, 456) + span(496, 1776)
    assert counts_where(conversion, "az", 1) == span(0, 158)
    assert counts_where(conversion, "sel_col", 0) == span(456, 1817)
    assert counts_where(conversion, "sel_tst", 1) == span(457, 1816)
    assert counts_where(conversion, "test_en", 1) == span(0, 1840)
    assert counts_where(conversion, "code_valid", 1) == span(1816, 1840)
    assert counts_where(conversion, "code", 500) == span(1816, 1840)


def test_normal_mode_keeps_the_column_switch():
    conversion = bench.Conversion(mode=0, reset_ps=at(100.5), signal_ps=at(600.5))
    assert counts_where(conversion, "sel_col", 1) == span(0, 1840)
    assert counts_where(conversion, "sel_tst", 1) == []
    assert counts_where(conversion, "test_en", 1) == []


def test_reset_levels_until_the_synchroniser_releases():
    conversion = bench.Conversion(reset_ps=at(100.5), signal_ps=at(600.5), reset=(300, 3))
    assert conversion.levels(300)[0] == 0
    assert [conversion.levels(count) for count in range(301, 306)] == [bench.RESET_LEVELS] * 5
    assert conversion.levels(306) == bench.IDLE_AFTER_RESET
    assert conversion.all_inputs() == [(300, bench.RST_N, 0), (303, bench.RST_N, 1)]


def test_first_count_keeps_the_previous_result_flag():
    first = bench.Conversion(reset_ps=at(100.5), signal_ps=at(600.5), tail=1)
    second = bench.Conversion(mode=1, reset_ps=at(100.5), signal_ps=at(700.5), gap=0)
    runs = bench.expectations(second, first)
    valid = bench.OUTPUTS.index("code_valid")
    assert runs[0][:2] == (0, 0) and runs[0][2][valid] == 1
    assert runs[1][0] == 1 and runs[1][2][valid] == 0
    assert runs[0][2][bench.OUTPUTS.index("test_en")] == 1


def test_comparator_edge_near_a_clock_edge_is_refused():
    conversion = bench.Conversion(reset_ps=at(100.05), signal_ps=at(600.5))
    with pytest.raises(BenchError):
        bench.write_vectors([bench.Case("near", [conversion])])


def test_chatter_ahead_of_the_trip_is_refused():
    conversion = bench.Conversion(reset_ps=at(100.5), signal_ps=at(600.5),
                                  extra=[(bench.PRAMP_FALL, at(50.5), 1),
                                         (bench.PRAMP_FALL, at(51.5), 0)])
    with pytest.raises(BenchError):
        bench.write_vectors([bench.Case("early", [conversion])])


def test_cases_cover_every_count_the_clip_and_every_phase():
    cases = bench.cases()
    previous = bench.PowerUp()
    for case in cases:
        for conversion in case.conversions:
            runs = bench.expectations(conversion, previous)
            firsts = [first for first, _, _ in runs]
            lasts = [last for _, last, _ in runs]
            assert firsts[0] == -conversion.gap and lasts[-1] == conversion.length - 1
            assert all(first == last + 1 for first, last in zip(firsts[1:], lasts[:-1]))
            previous = conversion
    codes = {conversion.code for case in cases for conversion in case.conversions}
    assert {0, 1, 511, 1022, 1023} <= codes
    names = " | ".join(case.name for case in cases)
    for phase in ("RST0", "PRE", "RET0", "PRAMP", "RET1", "DRAMP", "RET2", "idle"):
        assert f"raised and restored in {phase} " in names + " "
        assert f"dropped and restored in {phase} " in names + " "
