# ---------------------------------------------------------------------------
# test_model_bench.py
# Fits and figures of the model bench on known waveforms
# ---------------------------------------------------------------------------

import json

import numpy as np
import pytest

from kloramp import model
from kloramp import model_bench as bench
from kloramp.measure import MeasureError, read_wrdata

PERIOD = model.CLOCK_PERIOD
VDDL = 1.2
EDGES = (820e-9, 2500e-9, 5460e-9)      # PRE, PRAMP and DRAMP starts
ENDS = (2100e-9, 5060e-9, 18260e-9)
TRUE = model.Ramp(v0=0.45, start=7e-9, slope=0.0975e6, droop=300.0,
                  gain=0.99998, lag=11e-9, offset=-0.6e-3)
DELAY = 32e-9
RETURN = 15e-9                          # bus still rising after int_rst


# ---------------------------------------------------------------------------
# Synthetic block run
# ---------------------------------------------------------------------------

def quadratic_delay(level):
    """Comparator delay that grows with the column step, 32 ns at the reset
    level and 47 ns at 1 V."""
    return DELAY + 3e-9 * level + 12e-9 * level ** 2


def block_data(steps=bench.BLOCK_STEPS, delay=lambda level: DELAY):
    time = np.arange(0.0, 18.3e-6, 1e-9)
    corners = [0.0, VDDL]
    for edge, end in zip(EDGES, ENDS):
        corners += [edge - 0.1e-9, VDDL, edge + 0.1e-9, 0.0, end - 0.1e-9, 0.0, end + 0.1e-9, VDDL]
    reset = np.interp(time, corners[0::2], corners[1::2])
    integrator = np.full_like(time, TRUE.v0)
    bus = np.full_like(time, TRUE.offset + TRUE.gain * TRUE.v0)
    for edge, end in zip(EDGES, ENDS):
        inside = (time >= edge) & (time < end + RETURN)
        integrator[inside] = TRUE.integrator(time[inside] - edge)
        bus[inside] = TRUE.bus(time[inside] - edge)
    data = {"time": time, "v(int_rst)": reset, "v(xcore.xramp.ramp_int)": integrator,
            "v(ramp)": bus, "v(vddl)": np.full_like(time, VDDL)}

    stored = float(TRUE.bus(ENDS[0] - EDGES[0]))
    for column, step in enumerate(steps):
        comp = np.zeros_like(time)
        for edge, end, level, rise in ((EDGES[1], ENDS[1], stored, 0.0), (EDGES[2], ENDS[2], stored + step, step)):
            trip = edge + TRUE.crossing(level) + delay(rise)
            comp[(time >= trip) & (time < end)] = VDDL
        data[f"v(comp_out{column})"] = comp
        data[f"v(pix{column})"] = np.where(time > 4.6e-6, 1.2 + step, 1.2)
    return data


def test_ramp_fit_recovers_the_ramp():
    ramps, spans = bench.fit_ramps(block_data(), VDDL / 2)
    signal = ramps[2]
    assert spans[2][0] == pytest.approx(EDGES[2], abs=1e-9)
    assert signal.slope == pytest.approx(TRUE.slope, rel=1e-3)
    assert signal.droop == pytest.approx(TRUE.droop, rel=0.05)
    assert signal.lag == pytest.approx(TRUE.lag, abs=0.5e-9)
    assert signal.offset == pytest.approx(TRUE.offset, abs=2e-5)
    for ramp, instant in zip(ramps, (1e-6, 2e-6, 10e-6)):
        assert ramp.bus(instant) == pytest.approx(TRUE.bus(instant), abs=2e-5)


def test_trip_delays_are_positive_after_the_crossing():
    data = block_data()
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    stored, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, bench.BLOCK_STEPS)
    assert stored == pytest.approx(TRUE.bus(ENDS[0] - EDGES[0]), abs=1e-6)
    assert len(rows) == 2 * len(bench.BLOCK_STEPS)
    for level, delay, slope in rows:
        assert delay == pytest.approx(DELAY, abs=1.5e-9)
        assert slope == pytest.approx(TRUE.gain * TRUE.slope, rel=0.01)


def test_model_from_fit_repeats_the_trips():
    data = block_data()
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    _, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, bench.BLOCK_STEPS)
    comparator = bench.fit_comparator(rows, 20e-9)
    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=comparator,
                                lsb=TRUE.slope * PERIOD)
    reset, signal = converter.trip_times(0.55)
    stored = float(TRUE.bus(ENDS[0] - EDGES[0]))
    assert reset == pytest.approx(TRUE.crossing(stored) + DELAY, abs=1e-9)
    assert signal == pytest.approx(TRUE.crossing(stored + 0.55) + DELAY, abs=1e-9)


def test_model_from_fit_follows_a_quadratic_delay():
    """The fit sees the delay at 0, 0.20, 0.55 and 0.95 V only, and must
    give it at 0.75 V, where the bus slope hardly differs."""
    data = block_data(delay=quadratic_delay)
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    _, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, bench.BLOCK_STEPS)
    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2],
                                comparator=bench.fit_comparator(rows, 20e-9), lsb=TRUE.slope * PERIOD)
    stored = float(TRUE.bus(ENDS[0] - EDGES[0]))
    for level in (0.0, 0.75):
        _, signal = converter.trip_times(level)
        assert signal == pytest.approx(TRUE.crossing(stored + level) + quadratic_delay(level), abs=1e-9)
    constant = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2],
                               comparator=model.Comparator(band_time=DELAY, overdrive=(0.0,)), lsb=TRUE.slope * PERIOD)
    assert abs(constant.trip_times(0.75)[1] - converter.trip_times(0.75)[1]) > 7e-9


def test_a_column_with_the_wrong_step_fails():
    data = block_data()
    data["v(pix1)"] = np.where(data["time"] > 4.6e-6, 1.2 + 0.50, 1.2)
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    with pytest.raises(MeasureError):
        bench.trip_delays(data, VDDL / 2, spans, ramps, bench.BLOCK_STEPS)


def test_a_block_run_with_two_ramps_fails():
    data = block_data()
    data["v(int_rst)"] = np.where(data["time"] < EDGES[2], data["v(int_rst)"], VDDL)
    with pytest.raises(MeasureError):
        bench.fit_ramps(data, VDDL / 2)


# ---------------------------------------------------------------------------
# Comparator band and mismatch spread
# ---------------------------------------------------------------------------

def test_band_time_of_one_pole():
    frequency = np.logspace(0, 10, 201)
    corner = 10e6
    gain = 40 / np.sqrt(1 + (frequency / corner) ** 2)
    referred = np.full_like(frequency, 1e-16)
    data = {"frequency": frequency, "onoise_spectrum": referred * gain ** 2, "inoise_spectrum": referred}
    assert bench.band_time({"comparator": data}) == pytest.approx(1 / (2 * np.pi * corner), rel=0.02)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

LEVELS = (0.04, 0.25, 0.46, 0.67, 0.88)


def transistor_like(converter, errors):
    trips = np.array([converter.trip_counts(level) for level in LEVELS]) + np.asarray(errors)
    return trips, trips[:, 1] - trips[:, 0]


@pytest.mark.parametrize("errors, trip, inl", [
    ([[0, 0.3], [0, 0], [0, 0], [0, 0], [0, 0.1]], 0.3, 0.25),
    ([[0, 0.1], [0, 0], [0, 0], [0, 0], [0, 0.3]], 0.3, 0.25),
    ([[0.2, 0.2]] * 5, 0.2, 0.0),
    ([[0, 0], [0, 0], [0, 0.4], [0, 0], [0, 0]], 0.4, 0.4),
    ([[0, 0], [0, 0], [0, -0.4], [0, 0], [0, 0]], 0.4, 0.4),
])
def test_agreement_takes_the_largest_difference(errors, trip, inl):
    converter = model.design_converter()
    trips, fractional = transistor_like(converter, errors)
    found = bench.agreement(converter, trips, fractional, LEVELS)
    assert found["trip_diff_lsb"] == pytest.approx(trip)
    assert found["inl_diff_lsb"] == pytest.approx(inl, abs=1e-9)


def test_ideal_converter_fails_the_trip_row_and_not_the_inl_row():
    converter = model.design_converter()
    trips, fractional = transistor_like(converter, np.zeros((5, 2)))
    ideal = bench.agreement(model.ideal_converter(converter), trips, fractional, LEVELS)
    assert ideal["trip_diff_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert ideal["inl_diff_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_agreement_needs_every_level():
    converter = model.design_converter()
    trips, fractional = transistor_like(converter, np.zeros((5, 2)))
    with pytest.raises(MeasureError):
        bench.agreement(converter, trips[:4], fractional[:4], LEVELS)


# ---------------------------------------------------------------------------
# Logic skew
# ---------------------------------------------------------------------------

def codes_at(trips, skew):
    trips = np.asarray(trips)
    return model.cds_code(model.window_count(trips[:, 0] * PERIOD, 256, skew),
                          model.window_count(trips[:, 1] * PERIOD, 1280, skew))


TRIPS = np.array([[131.20, 172.05], [131.20, 387.45], [131.20, 602.90], [131.20, 817.62], [131.20, 1033.71]])


@pytest.mark.parametrize("skew", [0.1e-9, 0.3e-9, 0.65e-9, 0.9e-9, 9.8e-9, -0.2e-9])
def test_skew_fit_lands_in_the_window_that_repeats_the_codes(skew):
    found, matched, width = bench.fit_skew(TRIPS, codes_at(TRIPS, skew))
    assert matched == 5
    assert np.array_equal(codes_at(TRIPS, found), codes_at(TRIPS, skew))
    assert 0 < width < PERIOD
    assert -PERIOD / 2 <= found < PERIOD / 2


def test_skew_fit_takes_the_most_codes_in_either_order():
    codes = codes_at(TRIPS, 0.3e-9)
    wrong = codes.copy()
    wrong[0] += 7
    for order in (slice(None), slice(None, None, -1)):
        found, matched, _ = bench.fit_skew(TRIPS[order], wrong[order])
        assert matched == 4
        assert np.array_equal(codes_at(TRIPS, found)[1:], codes[1:])


def test_skew_fit_needs_pairs():
    with pytest.raises(MeasureError):
        bench.fit_skew(TRIPS[:, 0], codes_at(TRIPS, 0.3e-9))
    with pytest.raises(MeasureError):
        bench.fit_skew(TRIPS, codes_at(TRIPS, 0.3e-9)[:3])


# ---------------------------------------------------------------------------
# Side-by-side runs
# ---------------------------------------------------------------------------

def test_runs_wait_for_a_free_core(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.Run, "cores", staticmethod(lambda: 1))
    monkeypatch.setattr(bench.Run, "started", [])
    monkeypatch.setattr(bench.Run, "queued", [])
    deck = "queued run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.dat v(a)\n.endc\n.end\n"
    first = bench.Run(tmp_path / "first", deck, ["out.dat"])
    second = bench.Run(tmp_path / "second", deck, ["out.dat"])
    assert first.process is not None and second.process is None
    second.wait()
    assert first.process.poll() is not None
    assert (tmp_path / "second" / "out.dat").is_file()


# ---------------------------------------------------------------------------
# Decks and headers
# ---------------------------------------------------------------------------

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 
.temp 27
"""


def test_mismatch_header_switches_sections_and_seed():
    text = bench.mismatch_header(HEADER, 13)
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".option seed=13" in text and "seed=1 " not in text


def test_mismatch_header_without_models_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(".option seed=1\n", 13)


def test_set_params_replaces_one_default():
    text = bench.set_params(".param slope = 1\n.param vstart = 2\n", {"slope": 0.5})
    assert ".param slope = 0.5" in text and ".param vstart = 2" in text
    with pytest.raises(bench.BenchError):
        bench.set_params(".param vstart = 2\n", {"slope": 0.5})


# ---------------------------------------------------------------------------
# Missing and garbled block runs
# ---------------------------------------------------------------------------

def test_missing_block_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "model_block.dat")


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "model_block.dat"
    path.write_text("time v(ramp)\n0 0.45\n1e-9 zero\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_block_file_without_a_vector_fails():
    data = block_data()
    del data["v(xcore.xramp.ramp_int)"]
    with pytest.raises(MeasureError):
        bench.fit_ramps(data, VDDL / 2)


def test_failed_ngspice_run_fails(tmp_path):
    run = bench.Run(tmp_path / "broken", "broken deck\nv1 a 0 1\nr1 a 0 undefined_value\n.end\n",
                    ["nothing.dat"])
    with pytest.raises(bench.BenchError):
        run.wait()


def test_command_main_writes_record_and_figures(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, value)
    seen = []

    def build(folder, header, netlist, vddl):
        seen.append((folder, header, netlist, vddl))
        return {"first_lsb": 0.5, "second_lsb": 2.0}, {"kept": 1}

    bench.command_main("trial", build, "trial.json")
    assert seen == [(tmp_path, "h.spice", "n.spice", 1.2)]
    assert json.loads((tmp_path / "trial.json").read_text()) == {"kept": 1}
    assert capsys.readouterr().out.splitlines() == ["first_lsb = 0.5", "second_lsb = 2"]


def test_command_main_fails_on_a_missing_setting_or_a_failed_build(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.command_main("trial", lambda *arguments: ({}, {}), "trial.json")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, value)

    def failing(*arguments):
        raise bench.BenchError("no trip")

    with pytest.raises(SystemExit, match="trial: no trip"):
        bench.command_main("trial", failing, "trial.json")
    assert not (tmp_path / "trial.json").exists()
