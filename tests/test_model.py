# ---------------------------------------------------------------------------
# test_model.py
# Known answers of the converter model
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from kloramp import model

LSB = 0.977e-3


def with_droop(converter, droop):
    ramps = {name: dataclasses.replace(getattr(converter, name), droop=droop)
             for name in ("pre", "reset", "signal")}
    return dataclasses.replace(converter, **ramps)


# ---------------------------------------------------------------------------
# Ideal ramp
# ---------------------------------------------------------------------------

def test_ideal_ramp_gives_exact_codes():
    converter = model.design_converter(lsb=LSB)
    for code in (0, 1, 2, 511, 512, 1022, 1023):
        assert converter.code(code * LSB) == code
        assert converter.fractional_code(code * LSB) == pytest.approx(code, abs=1e-9)


def test_ideal_ramp_gives_zero_inl_and_dnl():
    converter = model.design_converter(lsb=LSB)
    steps = np.arange(-2.0, 1030.0, 0.1) * LSB
    levels = model.transitions(steps, model.transfer(converter, steps))
    dnl, inl = model.linearity(levels)
    assert np.max(np.abs(inl)) < 1e-6
    assert np.max(np.abs(dnl)) < 1e-6


def test_trip_counts_carry_the_comparator_delay():
    converter = model.design_converter(lsb=LSB)
    reset, signal = converter.trip_counts(100 * LSB)
    assert reset == pytest.approx(128 + 3.0)
    assert signal == pytest.approx(128 + 100 + 3.0)


# ---------------------------------------------------------------------------
# Output conductance
# ---------------------------------------------------------------------------

def test_output_conductance_gives_its_parabolic_inl():
    """A droop d bows the code by d L^2 / (2 s^2 T); against the end-point
    line the peak is d L_max^2 / (8 s^2 T) at mid-scale."""
    slope = LSB / model.CLOCK_PERIOD
    full = 1023 * LSB
    expected = 2.0
    droop = expected * 8 * slope ** 2 * model.CLOCK_PERIOD / full ** 2
    converter = with_droop(model.design_converter(lsb=LSB), droop)

    steps = np.arange(-2.0, 1030.0, 0.1) * LSB
    levels = model.transitions(steps, model.transfer(converter, steps))
    _, inl = model.linearity(levels)
    assert np.max(np.abs(inl)) == pytest.approx(expected, abs=0.15)
    assert abs(inl[511]) == pytest.approx(expected, abs=0.15)

    fractional = [converter.fractional_code(step) for step in np.linspace(0, full, 5)]
    bow = model.endpoint_deviation(np.linspace(0, full, 5), fractional)
    assert bow[2] == pytest.approx(-expected, rel=0.05)


def test_crossing_inverts_the_bus():
    ramp = model.Ramp(v0=0.45, start=5e-9, slope=1e5, droop=2e3, gain=0.999, lag=11e-9, offset=-1e-3)
    t = np.array([50e-9, 1e-6, 10e-6])
    assert ramp.crossing(ramp.bus(t)) == pytest.approx(t, rel=1e-9)


def test_crossing_below_the_start_fails():
    ramp = model.Ramp(v0=0.45, start=0.0, slope=1e5)
    with pytest.raises(model.ModelError):
        ramp.crossing(0.40)


# ---------------------------------------------------------------------------
# Counter, CDS and clip
# ---------------------------------------------------------------------------

def test_window_count_whole_periods_less_one():
    period = model.CLOCK_PERIOD
    assert model.window_count(2.5 * period, 256, skew=0) == 2
    assert model.window_count(0.5 * period, 256, skew=0) == 0
    assert model.window_count(257.5 * period, 256, skew=0) == 256
    assert model.window_count(2.5 * period - 0.6 * period, 256, skew=0.6 * period) == 2


@pytest.mark.parametrize("reset, signal, code", [
    (128, 628, 500), (128, 128, 0), (0, 1023, 1023), (0, 1100, 1023),
    (256, 1280, 1023), (200, 150, 0), (256, 0, 0), (10, 1034, 1023),
])
def test_cds_code_wraps_and_clips(reset, signal, code):
    assert model.cds_code(reset, signal) == code


def test_cds_code_keeps_order_of_ramps():
    assert model.cds_code(100, 400) == 300
    assert model.cds_code(400, 100) == 0


# ---------------------------------------------------------------------------
# Transfer and linearity
# ---------------------------------------------------------------------------

def test_transitions_need_a_rising_grid():
    with pytest.raises(model.ModelError):
        model.transitions(np.array([0.0, 0.0, 1.0]), np.array([0, 1, 2]))


def test_unreached_codes_sit_at_the_last_step():
    converter = model.design_converter(lsb=LSB)
    steps = np.arange(-2.0, 900.0, 0.1) * LSB
    codes = model.transfer(converter, steps)
    levels = model.transitions(steps, codes)
    assert levels[898] == pytest.approx(899 * LSB, abs=0.1 * LSB)
    assert np.all(levels[899:] == steps[-1])
    assert model.missing_codes(codes) == 1023 - 900 + 1
    _, inl = model.linearity(levels)
    assert np.max(np.abs(inl)) > 50


def test_linearity_of_one_wide_code():
    levels = np.arange(1, 1024, dtype=float)
    levels[500:] += 1.0
    dnl, inl = model.linearity(levels)
    width = 1023 / 1022
    assert np.argmax(dnl) == 499
    assert dnl[499] == pytest.approx(2 / width - 1)
    assert dnl[0] == pytest.approx(1 / width - 1)
    assert inl[499] == pytest.approx((500 - (1 + 499 * width)) / width)


# ---------------------------------------------------------------------------
# Fixed-pattern and temporal noise
# ---------------------------------------------------------------------------

def test_fixed_pattern_scales_with_gain_sigma():
    converter = dataclasses.replace(model.design_converter(lsb=LSB), gain_sigma=1e-3)
    full = 1000 * LSB
    spread = model.fixed_pattern(converter, full, 128, seed=1)
    assert spread == pytest.approx(1.0, rel=0.2)
    assert model.fixed_pattern(converter, full / 2, 128, seed=1) == pytest.approx(spread / 2, rel=1e-6)


def test_fixed_pattern_adds_delay_sigma():
    converter = dataclasses.replace(model.design_converter(lsb=LSB), delay_sigma=2 * model.CLOCK_PERIOD)
    assert model.fixed_pattern(converter, 0.0, 128, seed=1) == pytest.approx(2.0, rel=0.2)


def test_temporal_noise_adds_in_power():
    assert model.temporal_noise(0.3, 0.4) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.temporal_noise(0.3, -0.1)
    with pytest.raises(model.ModelError):
        model.temporal_noise(0.3, float("nan"))


def test_record_gives_the_same_converter():
    converter = dataclasses.replace(model.design_converter(), gain_sigma=1e-4)
    assert model.from_record(model.to_record(converter)) == converter


def test_broken_record_fails():
    record = model.to_record(model.design_converter())
    del record["signal"]["slope"]
    with pytest.raises(model.ModelError):
        model.from_record(record)
