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


STEPS = bench.block_steps("typ")
AZ_OPEN = EDGES[0] + 1260e-9            # two counts before PRE ends
STORED = float(TRUE.bus(AZ_OPEN - EDGES[0]))


def block_data(steps=STEPS, delay=lambda level: DELAY, az_open=AZ_OPEN):
    time = np.arange(0.0, 18.3e-6, 1e-9)
    corners = [0.0, VDDL]
    for edge, end in zip(EDGES, ENDS):
        corners += [edge - 0.1e-9, VDDL, edge + 0.1e-9, 0.0, end - 0.1e-9, 0.0, end + 0.1e-9, VDDL]
    reset = np.interp(time, corners[0::2], corners[1::2])
    az = np.interp(time, [0.0, 500e-9, 500.1e-9, az_open - 0.1e-9, az_open + 0.1e-9],
                   [0.0, 0.0, VDDL, VDDL, 0.0])
    integrator = np.full_like(time, TRUE.v0)
    bus = np.full_like(time, TRUE.offset + TRUE.gain * TRUE.v0)
    for edge, end in zip(EDGES, ENDS):
        inside = (time >= edge) & (time < end + RETURN)
        integrator[inside] = TRUE.integrator(time[inside] - edge)
        bus[inside] = TRUE.bus(time[inside] - edge)
    data = {"time": time, "v(int_rst)": reset, "v(az)": az, "v(xcore.xramp.ramp_int)": integrator,
            "v(ramp)": bus, "v(vddl)": np.full_like(time, VDDL)}

    for column, step in enumerate(steps):
        comp = np.zeros_like(time)
        for edge, end, level, rise in ((EDGES[1], ENDS[1], STORED, 0.0), (EDGES[2], ENDS[2], STORED + step, step)):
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


def test_block_steps_follow_the_corner():
    assert bench.block_steps("typ") == (0.2001, 0.5502, 0.9604, 0.7603)
    assert bench.block_steps("wcs")[2] == pytest.approx(0.96 * 1024 * 0.888e-3, abs=1e-4)
    assert bench.block_steps("bcs")[2] == pytest.approx(0.96 * 1024 * 1.085e-3, abs=1e-4)
    assert bench.block_steps("bcs")[2] > 1.05 > bench.block_steps("wcs")[2]


def test_corner_cap_must_be_known(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    assert bench.corner_cap() == "wcs"
    monkeypatch.setenv("SIGNOFF_CAP", "nokit")
    with pytest.raises(bench.BenchError):
        bench.corner_cap()
    monkeypatch.delenv("SIGNOFF_CAP")
    with pytest.raises(bench.BenchError):
        bench.corner_cap()


def test_az_opens_two_counts_before_pre_ends():
    data = block_data()
    _, spans = bench.fit_ramps(data, VDDL / 2)
    assert bench.balance_check(data, VDDL / 2, spans) == pytest.approx(AZ_OPEN, abs=0.2e-9)
    late = block_data(az_open=ENDS[0])
    with pytest.raises(MeasureError):
        bench.balance_check(late, VDDL / 2, spans)


def test_trip_delays_are_positive_after_the_crossing():
    data = block_data()
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    stored, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, STEPS)
    assert stored == pytest.approx(STORED, abs=2e-6)
    assert len(rows) == 2 * len(STEPS)
    for level, delay, slope in rows:
        assert delay == pytest.approx(DELAY, abs=1.5e-9)
        assert slope == pytest.approx(TRUE.gain * TRUE.slope, rel=0.01)


def test_model_from_fit_repeats_the_trips():
    data = block_data()
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    _, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, STEPS)
    comparator = bench.fit_comparator(rows, 20e-9)
    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=comparator,
                                lsb=TRUE.slope * PERIOD)
    reset, signal = converter.trip_times(0.55)
    assert reset == pytest.approx(TRUE.crossing(STORED) + DELAY, abs=1e-9)
    assert signal == pytest.approx(TRUE.crossing(STORED + 0.55) + DELAY, abs=1e-9)


def test_model_from_fit_follows_a_quadratic_delay():
    """The fit sees the delay at 0, 0.20, 0.55 and 0.96 V only, and must
    give it at the held-out 0.76 V, where the bus slope hardly differs."""
    data = block_data(delay=quadratic_delay)
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    _, rows = bench.trip_delays(data, VDDL / 2, spans, ramps, STEPS)
    held = rows.pop(7)
    comparator = bench.fit_comparator(rows, 20e-9)
    converter = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2], comparator=comparator,
                                lsb=TRUE.slope * PERIOD)
    for level in (0.0, 0.7603):
        _, signal = converter.trip_times(level)
        assert signal == pytest.approx(TRUE.crossing(STORED + level) + quadratic_delay(level), abs=1e-9)
    assert abs(bench.holdout_error(comparator, held)) < 0.15e-9
    constant = model.Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2],
                               comparator=model.Comparator(band_time=DELAY, overdrive=(0.0,)), lsb=TRUE.slope * PERIOD)
    assert abs(constant.trip_times(0.75)[1] - converter.trip_times(0.75)[1]) > 7e-9


def test_a_column_with_the_wrong_step_fails():
    data = block_data()
    data["v(pix1)"] = np.where(data["time"] > 4.6e-6, 1.2 + 0.50, 1.2)
    ramps, spans = bench.fit_ramps(data, VDDL / 2)
    with pytest.raises(MeasureError):
        bench.trip_delays(data, VDDL / 2, spans, ramps, STEPS)


# ---------------------------------------------------------------------------
# Delay law, worked by hand
# ---------------------------------------------------------------------------

# Overdrive 1.2e-3 L^2 - 0.8e-3 L + 2e-3 V behind a 40 ns band, read at bus
# slopes that differ between the reset and the signal ramp.
BAND = 40e-9


def hand_rows(levels, slopes):
    overdrive = np.poly1d([1.2e-3, -0.8e-3, 2e-3])
    return [(level, BAND + overdrive(level) / slope, slope) for level, slope in zip(levels, slopes)]


def test_quadratic_delay_between_its_points():
    """At 0.37 V and 1e5 V/s: 40 ns + (1.6428e-4 - 2.96e-4 + 2e-3) V / 1e5
    V/s = 58.6828 ns."""
    rows = hand_rows((0.0, 0.2, 0.0, 0.55, 0.0, 0.96), (1.01e5, 0.99e5, 1.01e5, 0.985e5, 1.01e5, 0.98e5))
    comparator = bench.fit_comparator(rows, BAND)
    assert comparator.delay(0.37, 1e5) == pytest.approx(58.6828e-9, abs=1e-11)
    assert comparator.delay(0.0, 1.01e5) == pytest.approx(BAND + 2e-3 / 1.01e5, abs=1e-11)


def test_held_out_delay_error_has_its_sign():
    rows = hand_rows((0.0, 0.2, 0.55, 0.96), (1e5,) * 4)
    comparator = bench.fit_comparator(rows, BAND)
    level, delay, slope = hand_rows((0.76,), (1e5,))[0]
    assert bench.holdout_error(comparator, (level, delay, slope)) == pytest.approx(0.0, abs=1e-12)
    assert bench.holdout_error(comparator, (level, delay - 0.3e-9, slope)) == pytest.approx(0.3e-9, abs=1e-12)
    assert bench.holdout_error(comparator, (level, delay + 0.3e-9, slope)) == pytest.approx(-0.3e-9, abs=1e-12)


def test_delay_fit_needs_three_levels():
    with pytest.raises(MeasureError):
        bench.fit_comparator(hand_rows((0.0, 0.2, 0.0, 0.2), (1e5,) * 4), BAND)


def test_a_block_run_with_two_ramps_fails():
    data = block_data()
    data["v(int_rst)"] = np.where(data["time"] < EDGES[2], data["v(int_rst)"], VDDL)
    with pytest.raises(MeasureError):
        bench.fit_ramps(data, VDDL / 2)


# ---------------------------------------------------------------------------
# Comparator band and mismatch spread
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [3.5e6, 10e6])
def test_band_time_of_one_pole(corner):
    frequency = np.logspace(3, 10, 141)
    gain = 40 / np.sqrt(1 + (frequency / corner) ** 2)
    assert bench.band_time(frequency, gain) == pytest.approx(1 / (2 * np.pi * corner), rel=0.02)


def test_band_time_without_a_corner_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        bench.band_time(frequency, np.full_like(frequency, 40.0))
    with pytest.raises(MeasureError):
        bench.band_time(frequency[:2], np.array([40.0, 1.0]))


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
