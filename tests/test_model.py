# ---------------------------------------------------------------------------
# test_model.py
# Known answers of the converter model
# ---------------------------------------------------------------------------

import dataclasses
import math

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
    found = model.summarise(model.exact_transitions(converter))
    assert (found.low, found.high, found.missing) == (0, 1023, 0)
    assert np.max(np.abs(found.inl)) < 1e-9
    assert np.max(np.abs(found.dnl)) < 1e-9


def test_transitions_fall_where_the_count_steps_on_no_grid():
    """An LSB that no input grid divides: each transition lies exactly one
    fitted LSB after the last, with the offset that the comparator delay
    and the skew give."""
    lsb = 0.9813719e-3
    converter = dataclasses.replace(model.design_converter(lsb=lsb), skew=0.37e-9)
    levels = model.exact_transitions(converter)
    delay = converter.comparator.band_time + converter.skew
    reset = model.window_count(126 * model.CLOCK_PERIOD + converter.comparator.band_time, 256, converter.skew)
    codes = np.arange(1, 1024)
    expected = ((codes + reset) * model.CLOCK_PERIOD - 126 * model.CLOCK_PERIOD - delay) / model.CLOCK_PERIOD * lsb
    assert levels == pytest.approx(expected, abs=1e-9 * lsb)
    assert converter.code(levels[499] * (1 + 1e-12)) == 500
    assert converter.code(levels[499] * (1 - 1e-9)) == 499


def test_trip_counts_carry_the_comparator_delay():
    """Auto-zero opens two counts before PRE ends, so both trips come two
    counts earlier than the end of PRE."""
    converter = model.design_converter(lsb=LSB)
    reset, signal = converter.trip_counts(100 * LSB)
    assert reset == pytest.approx(126 + 3.0)
    assert signal == pytest.approx(126 + 100 + 3.0)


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

    found = model.summarise(model.exact_transitions(converter))
    assert found.high == 1023
    assert np.max(np.abs(found.inl)) == pytest.approx(expected, rel=0.03)
    assert found.inl[511] == pytest.approx(expected, rel=0.03)

    fractional = [converter.fractional_code(step) for step in np.linspace(0, full, 5)]
    bow = model.endpoint_deviation(np.linspace(0, full, 5), fractional)
    assert bow[2] == pytest.approx(-expected, rel=0.05)


def test_continuous_code_runs_through_the_exact_transitions():
    """The agreement rows read the continuous code at a level, and INL reads
    the transitions: both must be one curve."""
    converter = with_droop(model.design_converter(lsb=LSB), 3000.0)
    levels = model.exact_transitions(converter)
    codes = np.arange(1, 1024)
    assert model.code_position(converter, levels[[0, 200, 700, 1022]]) == pytest.approx(codes[[0, 200, 700, 1022]], abs=1e-6)
    between = np.array([0.04, 0.25, 0.46, 0.67, 0.88])
    assert model.code_position(converter, between) == pytest.approx(np.interp(between, levels, codes), abs=1e-3)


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

def test_lost_range_stays_out_of_inl():
    """A column gain of 0.6 reaches about 0.6 of the codes over the sweep:
    the range shows it and the INL over the codes reached stays zero."""
    converter = model.design_converter(lsb=LSB)
    converter = dataclasses.replace(converter, comparator=dataclasses.replace(converter.comparator, gain=0.6))
    found = model.summarise(model.exact_transitions(converter))
    assert found.low == 0
    assert found.high == int(model.SWEEP_ABOVE * 0.6)
    assert found.missing == 0
    assert np.max(np.abs(found.inl)) < 1e-9
    assert found.full_scale == pytest.approx(found.high / 0.6 * LSB, abs=3 * LSB)


def test_a_bend_shows_in_inl_with_lost_range():
    """Lost range and a bend together: INL over the codes reached keeps the
    bend of a quadratic overdrive and nothing of the range."""
    converter = model.design_converter(lsb=LSB)
    bend = 8.0
    top = 0.6 * model.SWEEP_ABOVE * LSB       # largest column step at the comparator
    curvature = 4 * bend * LSB / top ** 2
    comparator = dataclasses.replace(converter.comparator, gain=0.6, overdrive=(curvature, 0.0, 0.0))
    converter = dataclasses.replace(converter, comparator=comparator)
    found = model.summarise(model.exact_transitions(converter))
    assert found.high < 1023
    assert np.max(np.abs(found.inl)) == pytest.approx(bend, rel=0.05)


def test_summary_needs_every_transition_slot():
    with pytest.raises(model.ModelError):
        model.summarise(np.arange(1.0, 100.0))
    with pytest.raises(model.ModelError):
        model.summarise(np.full(1023, np.nan))


def test_missing_code_inside_the_range():
    levels = np.arange(1, 1024, dtype=float)
    levels[500] = levels[499]
    found = model.summarise(levels)
    assert (found.low, found.high, found.missing) == (0, 1023, 1)
    assert found.dnl[499] == pytest.approx(-1, abs=0.01)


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
# Noisy transfer
# ---------------------------------------------------------------------------

def test_noisy_codes_carry_the_fitted_rms():
    converter = dataclasses.replace(model.design_converter(lsb=LSB), noise_lsb=0.8)
    steps = np.full(20000, 400.5 * LSB)
    codes = converter.noisy_code(steps, np.random.default_rng(3))
    assert np.std(codes) == pytest.approx(np.hypot(0.8, 1 / np.sqrt(6)), rel=0.08)
    assert np.mean(codes) == pytest.approx(converter.fractional_code(400.5 * LSB), abs=0.05)
    again = converter.noisy_code(steps, np.random.default_rng(3))
    assert np.array_equal(codes, again)


def test_density_of_a_noiseless_converter_matches_the_exact_transitions():
    converter = model.design_converter(lsb=LSB)
    exact = model.exact_transitions(converter)
    density = model.density_transitions(converter, per_lsb=64)
    reached = np.isfinite(density)
    assert np.max(np.abs(density[reached] - exact[reached])) < LSB / 64 + 1e-12


def test_noise_widens_the_density_dnl():
    quiet = model.design_converter(lsb=LSB)
    noisy = dataclasses.replace(quiet, noise_lsb=0.5)
    dnl_quiet = model.summarise(model.density_transitions(quiet, per_lsb=64)).dnl
    dnl_noisy = model.summarise(model.density_transitions(noisy, per_lsb=64)).dnl
    assert np.max(np.abs(dnl_quiet)) < 0.02
    assert 0.1 < np.max(np.abs(dnl_noisy)) < 0.8


# ---------------------------------------------------------------------------
# Ideal converter
# ---------------------------------------------------------------------------

def test_ideal_converter_keeps_lsb_and_counter():
    converter = dataclasses.replace(with_droop(model.design_converter(lsb=LSB), 500.0), skew=0.41e-9, noise_lsb=0.3)
    ideal = model.ideal_converter(converter)
    assert (ideal.lsb, ideal.skew, ideal.noise_lsb) == (converter.lsb, converter.skew, converter.noise_lsb)
    reset, signal = ideal.trip_counts(300 * LSB)
    assert reset == pytest.approx(126.0)
    assert signal == pytest.approx(426.0)
    assert np.max(np.abs(model.summarise(model.exact_transitions(ideal)).inl)) < 1e-9


# ---------------------------------------------------------------------------
# Fixed-pattern and temporal noise
# ---------------------------------------------------------------------------

def test_fixed_pattern_of_offset_and_gain():
    offsets, gains = model.column_draws(0.5, 0.0, columns=128, seed=1)
    assert model.fixed_pattern(offsets, gains, 0) == pytest.approx(0.5, rel=0.2)
    assert model.fixed_pattern(offsets, gains, 1023) == pytest.approx(model.fixed_pattern(offsets, gains, 0))
    offsets, gains = model.column_draws(0.0, 1e-3, columns=128, seed=1)
    assert model.fixed_pattern(offsets, gains, 0) == 0
    assert model.fixed_pattern(offsets, gains, 1000) == pytest.approx(1.0, rel=0.2)


def test_column_draws_follow_their_correlation():
    offsets, gains = model.column_draws(1.0, 1.0, correlation=-0.8, columns=20000, seed=2)
    assert np.corrcoef(offsets, gains)[0, 1] == pytest.approx(-0.8, abs=0.02)
    with pytest.raises(model.ModelError):
        model.column_draws(-0.1, 1e-3)
    with pytest.raises(model.ModelError):
        model.fixed_pattern([0.1], [0.0], 10)


def test_temporal_noise_adds_in_power():
    assert model.temporal_noise(0.3, 0.4) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.temporal_noise(0.3, -0.1)
    with pytest.raises(model.ModelError):
        model.temporal_noise(0.3, float("nan"))


def test_record_gives_the_same_converter():
    converter = dataclasses.replace(model.design_converter(), skew=0.5e-9, noise_lsb=0.3)
    assert model.from_record(model.to_record(converter)) == converter


def test_broken_record_fails():
    record = model.to_record(model.design_converter())
    del record["signal"]["slope"]
    with pytest.raises(model.ModelError):
        model.from_record(record)


# ---------------------------------------------------------------------------
# Distinct ramps, worked by hand
# ---------------------------------------------------------------------------

# Three straight ramps that differ in start level, start delay, slope, lag
# and offset, and a comparator whose delay grows with the column step.
PRE    = model.Ramp(v0=0.40, start=5e-9, slope=1.00e5, lag=10e-9)
RESET  = model.Ramp(v0=0.41, start=3e-9, slope=0.98e5, lag=12e-9, offset=-1e-3)
SIGNAL = model.Ramp(v0=0.39, start=4e-9, slope=1.02e5, lag=9e-9, offset=2e-3)
HAND   = model.Comparator(band_time=30e-9, overdrive=(4e-3, 0.0, 1e-3))


def hand_converter():
    return model.Converter(pre=PRE, reset=RESET, signal=SIGNAL, comparator=HAND, lsb=1.0e-3, skew=0.0)


def test_auto_zero_stores_the_pre_ramp_two_counts_before_its_end():
    # 0.40 + 1e5 * (1260 - 5 - 10) ns
    assert hand_converter().balance() == pytest.approx(0.5245, abs=1e-12)


def test_reset_trip_on_the_reset_ramp_with_the_reset_delay():
    """(0.5245 + 0.001 - 0.41) / 0.98e5 + 15 ns crosses at 1193.5714 ns, and
    the delay at zero step is 30 ns + 1 mV / 0.98e5 V/s."""
    reset, _ = hand_converter().trip_times(0.3)
    assert reset == pytest.approx(1193.5714286e-9 + 30e-9 + 10.2040816e-9, abs=1e-15)


def test_signal_trip_on_the_signal_ramp_with_the_signal_delay():
    """(0.8245 - 0.002 - 0.39) / 1.02e5 + 13 ns crosses at 4253.1961 ns, and
    the delay at 0.3 V is 30 ns + (4e-3 * 0.09 + 1e-3) V / 1.02e5 V/s."""
    _, signal = hand_converter().trip_times(0.3)
    assert signal == pytest.approx(4253.1960784e-9 + 30e-9 + 13.3333333e-9, abs=1e-15)


def test_fractional_code_of_distinct_ramps():
    assert hand_converter().fractional_code(0.3) == pytest.approx(
        (4253.1960784 + 43.3333333 - 1193.5714286 - 40.2040816) / 10, abs=1e-7)


def test_constant_delay_model_holds_the_reset_delay():
    converter = hand_converter()
    constant = model.constant_delay_converter(converter)
    assert constant.trip_times(0.3)[0] == converter.trip_times(0.3)[0]
    _, signal = constant.trip_times(0.3)
    assert signal == pytest.approx(4253.1960784e-9 + 30e-9 + 9.8039216e-9, abs=1e-15)


def test_bus_slope_carries_gain_droop_and_lag():
    """0.9 * 1e5 * exp(-1e3 * (1000 - 15) ns) = 89911.39 V/s."""
    ramp = model.Ramp(v0=0.45, start=5e-9, slope=1e5, droop=1e3, gain=0.9, lag=10e-9)
    assert ramp.bus_slope(1e-6) == pytest.approx(89911.3936, abs=1e-3)
    assert ramp.bus_slope(12e-9) == pytest.approx(9e4)


def test_delay_follows_the_bus_slope_at_each_crossing():
    """A drooping signal ramp slows the bus at the signal crossing, which
    lengthens the overdrive part of the delay there."""
    signal = dataclasses.replace(SIGNAL, droop=2e4)
    converter = dataclasses.replace(hand_converter(), signal=signal)
    _, trip = converter.trip_times(0.3)
    cross = signal.crossing(0.8245)
    slope = 1.02e5 * math.exp(-2e4 * (cross - 13e-9))
    assert trip == pytest.approx(cross + 30e-9 + 1.36e-3 / slope, abs=1e-15)
    assert 1.36e-3 / slope - 13.3333e-9 > 1e-9
