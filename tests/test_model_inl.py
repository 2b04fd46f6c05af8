# ---------------------------------------------------------------------------
# test_model_inl.py
# Agreement, skew and row flags of the INL bench
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from kloramp import inl_bench as bench
from kloramp import model
from kloramp.measure import MeasureError

PERIOD = model.CLOCK_PERIOD
LEVELS = (0.04, 0.25, 0.46, 0.67, 0.88)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def transistor_like(converter, errors):
    trips = np.array([converter.trip_counts(level) for level in LEVELS]) + np.asarray(errors)
    return trips, trips[:, 1] - trips[:, 0]


@pytest.mark.parametrize("errors, trip, code, inl", [
    ([[0, 0.3], [0, 0], [0, 0], [0, 0], [0, 0.1]], 0.3, 0.3, 0.25),
    ([[0, 0.1], [0, 0], [0, 0], [0, 0], [0, 0.3]], 0.3, 0.3, 0.25),
    ([[0.2, 0.2]] * 5, 0.2, 0.0, 0.0),
    ([[0.2, 0.0]] * 5, 0.2, 0.2, 0.0),
    ([[0, 0], [0, 0], [0, 0.4], [0, 0], [0, 0]], 0.4, 0.4, 0.4),
    ([[0, 0], [0, 0], [0, -0.4], [0, 0], [0, 0]], 0.4, 0.4, 0.4),
])
def test_agreement_takes_the_largest_difference(errors, trip, code, inl):
    converter = model.design_converter()
    trips, fractional = transistor_like(converter, errors)
    found = bench.agreement(converter, trips, fractional, LEVELS)
    assert found["trip_diff_lsb"] == pytest.approx(trip)
    assert found["code_diff_lsb"] == pytest.approx(code)
    assert found["inl_diff_lsb"] == pytest.approx(inl, abs=1e-9)


def bent_converter():
    """A comparator whose delay falls by 2 ns over the first volt of column
    step, so its codes bend by 0.2 LSB at the top."""
    converter = model.design_converter()
    slope = converter.lsb / PERIOD
    comparator = dataclasses.replace(converter.comparator, overdrive=(0.0, -2e-9 * slope, 0.0))
    return dataclasses.replace(converter, comparator=comparator)


def test_wrong_models_fail_the_code_row_and_pass_the_inl_row():
    converter = bent_converter()
    trips, fractional = transistor_like(converter, np.zeros((5, 2)))
    ideal = bench.agreement(model.ideal_converter(converter), trips, fractional, LEVELS)
    constant = bench.agreement(model.constant_delay_converter(converter), trips, fractional, LEVELS)
    assert ideal["trip_diff_lsb"] == pytest.approx(3.0, abs=0.2)
    assert ideal["code_diff_lsb"] == pytest.approx(0.88 / 1.0 * 0.2, abs=1e-6)
    assert constant["trip_diff_lsb"] == pytest.approx(0.176, abs=1e-6)
    assert constant["code_diff_lsb"] == pytest.approx(0.176, abs=1e-6)
    assert constant["inl_diff_lsb"] < 1e-6


def test_agreement_needs_every_level():
    converter = model.design_converter()
    trips, fractional = transistor_like(converter, np.zeros((5, 2)))
    with pytest.raises(MeasureError):
        bench.agreement(converter, trips[:4], fractional[:4], LEVELS)
    with pytest.raises(MeasureError):
        bench.agreement(converter, trips, fractional[:4], LEVELS)


# ---------------------------------------------------------------------------
# Row flags
# ---------------------------------------------------------------------------

def test_wrong_model_flags_each_row():
    limits = {"trip": 0.5, "code": 0.05, "inl": 0.5}
    found = {"trip_diff_lsb": 3.1, "code_diff_lsb": 0.04, "inl_diff_lsb": 0.6}
    figures = bench.wrong_model_figures("ideal", found, limits)
    assert figures["ideal_code_diff_lsb"] == 0.04
    assert (figures["ideal_meets_trip_row"], figures["ideal_meets_code_row"], figures["ideal_meets_inl_row"]) == (0, 1, 0)
    found = {"trip_diff_lsb": 0.4, "code_diff_lsb": 0.06, "inl_diff_lsb": 0.5}
    figures = bench.wrong_model_figures("constant", found, limits)
    assert (figures["constant_meets_trip_row"], figures["constant_meets_code_row"],
            figures["constant_meets_inl_row"]) == (1, 0, 1)


def test_row_limits_from_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "a"\nfigure = "adc_inl.inl_diff_lsb"\nmax = 0.5\n')
    (tmp_path / "own.toml").write_text('[[spec]]\nname = "b"\nfigure = "adc_inl.code_diff_lsb"\nmax = 0.05\n'
                                       '[[spec]]\nname = "c"\nfigure = "adc_inl.trip_diff_lsb"\nmax = 0.5\n')
    assert bench.row_limits(("locked.toml", "own.toml")) == {"trip": 0.5, "code": 0.05, "inl": 0.5}
    with pytest.raises(bench.BenchError):
        bench.row_limits(("locked.toml",))
    with pytest.raises(FileNotFoundError):
        bench.row_limits(("locked.toml", "missing.toml"))


def test_project_rows_hold_every_agreement_figure():
    assert bench.row_limits() == {"trip": 0.5, "code": 0.05, "inl": 0.5}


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
# Deck parameters
# ---------------------------------------------------------------------------

def test_deck_values_take_only_the_ripple_settings():
    assert bench.deck_values({"SIGNOFF_RIPPLE": "0.01", "SIGNOFF_RIPPLE_PHASE": "90", "SIGNOFF_VDDL": "1.2"}) == \
        {"ripple": 0.01, "ripple_phase": 90.0}
    assert bench.deck_values({"SIGNOFF_VDDL": "1.2"}) == {}
    with pytest.raises(bench.BenchError):
        bench.deck_values({"SIGNOFF_RIPPLE": "ten millivolts"})
