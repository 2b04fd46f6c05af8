# ---------------------------------------------------------------------------
# model.py
# Behavioural model of the converter's errors and noise
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

CLOCK_PERIOD = 10e-9
SYNC_STAGES  = 2
RST0_COUNTS  = 32
PRE_COUNTS   = 128
RET_COUNTS   = 40
RESET_COUNTS = 256
SIGNAL_COUNTS = 1280
CODES        = 1024
WRAP         = 2048

# Comparator output to the first synchroniser stage, less int_rst from its
# register to the bench's int_rst node: the kit buffer on comp_out and the
# bridges. It only moves the integer codes by their quantisation phase.
LOGIC_SKEW   = 0.3e-9


class ModelError(RuntimeError):
    """The model has no answer for the parameters or the input given."""


# ---------------------------------------------------------------------------
# Ramp: integrator and buffer
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ramp:
    """One ramp after its int_rst edge, time t in seconds from that edge.

    The integrator starts from v0 at t = start and is charged by I0 through
    an output conductance g, so with slope = I0/C and droop = g/C

        v_int(t) = v0 + (slope / droop) * (1 - exp(-droop * (t - start)))

    and the buffer follows with gain, lag and offset

        v_bus(t) = offset + gain * v_int(t - lag)
    """

    v0:     float
    start:  float
    slope:  float
    droop:  float = 0.0
    gain:   float = 1.0
    lag:    float = 0.0
    offset: float = 0.0

    def integrator(self, t):
        elapsed = np.maximum(np.asarray(t, dtype=float) - self.start, 0.0)
        if self.droop == 0:
            return self.v0 + self.slope * elapsed
        return self.v0 + self.slope / self.droop * -np.expm1(-self.droop * elapsed)

    def bus(self, t):
        return self.offset + self.gain * self.integrator(np.asarray(t, dtype=float) - self.lag)

    def bus_slope(self, t):
        elapsed = np.maximum(np.asarray(t, dtype=float) - self.lag - self.start, 0.0)
        return self.gain * self.slope * np.exp(-self.droop * elapsed)

    def crossing(self, level):
        """Time at which the bus reaches level (inverse of bus)."""
        rise = (np.asarray(level, dtype=float) - self.offset) / self.gain - self.v0
        if np.any(rise < 0):
            raise ModelError("level below the start of the ramp")
        if self.droop == 0:
            elapsed = rise / self.slope
        else:
            share = rise * self.droop / self.slope
            if np.any(share >= 1):
                raise ModelError("level above the ramp's final value")
            elapsed = -np.log1p(-share) / self.droop
        return self.start + self.lag + elapsed


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparator:
    """Trip after the bus crosses the auto-zeroed level plus the column step.

    The preamp is one pole of time constant band_time, so a ramp of slope s
    at its input trips it band_time plus overdrive/s after the crossing.
    The overdrive is a polynomial in the column step (highest power first)
    and holds the systematic offset, the trip overdrive and the gain of the
    two coupling dividers. gain scales the column step of one column.
    """

    band_time: float
    overdrive: tuple
    gain:      float = 1.0

    def delay(self, step, slope):
        return self.band_time + np.polyval(self.overdrive, step) / slope


# ---------------------------------------------------------------------------
# Converter
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Converter:
    """The three ramps of a conversion, the comparator and the column noise."""

    pre:        Ramp
    reset:      Ramp
    signal:     Ramp
    comparator: Comparator
    lsb:        float
    noise_lsb:  float = 0.0
    gain_sigma: float = 0.0
    delay_sigma: float = 0.0

    def balance(self):
        """Bus level stored by auto-zero as the return after PRE begins."""
        return float(self.pre.bus(PRE_COUNTS * CLOCK_PERIOD))

    def trip_times(self, step, gain=None, delay=0.0):
        """Reset and signal trips of comp_out after each ramp's int_rst edge
        (seconds), for a column step in volts above the reset level."""
        gain = self.comparator.gain if gain is None else gain
        step = np.asarray(step, dtype=float) * gain
        level = self.balance()
        reset_cross = self.reset.crossing(level)
        signal_cross = self.signal.crossing(level + step)
        reset = reset_cross + self.comparator.delay(0.0, self.reset.bus_slope(reset_cross))
        signal = signal_cross + self.comparator.delay(step, self.signal.bus_slope(signal_cross))
        return reset, signal + delay

    def trip_counts(self, step, **column):
        """Trip times in clock periods, as the transistor benches give them."""
        reset, signal = self.trip_times(step, **column)
        return reset / CLOCK_PERIOD, signal / CLOCK_PERIOD

    def fractional_code(self, step, **column):
        reset, signal = self.trip_counts(step, **column)
        return signal - reset

    def code(self, step, **column):
        reset, signal = self.trip_times(step, **column)
        return cds_code(window_count(reset, RESET_COUNTS), window_count(signal, SIGNAL_COUNTS))


# ---------------------------------------------------------------------------
# Counter, CDS and clip
# ---------------------------------------------------------------------------

def window_count(trip, counts, skew=LOGIC_SKEW, period=CLOCK_PERIOD):
    """Counts of one ramp's window before a trip at time trip after the
    ramp's clock edge.

    The window opens and closes SYNC_STAGES periods after the ramp, and the
    trip reaches the counter SYNC_STAGES edges after the first edge that
    sees it, so the count is the number of whole periods begun before the
    trip, less one. A ramp with no trip counts the whole window.
    """
    trip = np.asarray(trip, dtype=float)
    count = np.ceil((trip + skew) / period) - 1
    return np.clip(count, 0, counts).astype(int)


def cds_code(reset_count, signal_count):
    """Signal count less reset count, modulo 2048, clipped to 10 bits.

    Differences of 1024 to 1535 read as over-range (1023) and 1536 to 2047
    as a negative difference (0)."""
    raw = np.mod(np.asarray(signal_count) - np.asarray(reset_count), WRAP)
    return np.where(raw < CODES, raw, np.where(raw < 1536, CODES - 1, 0)).astype(int)


# ---------------------------------------------------------------------------
# Transfer curve
# ---------------------------------------------------------------------------

def transfer(converter, steps, **column):
    return np.asarray(converter.code(steps, **column))


def transitions(steps, codes):
    """Input level of each code transition 1 to 1023 (first step whose code
    reaches it), from a curve taken on a fine, rising grid of steps.

    A code that the curve never reaches is placed at the last step, and one
    already passed at the first step, so a clipped curve shows in DNL and
    INL rather than hiding."""
    steps = np.asarray(steps, dtype=float)
    codes = np.asarray(codes)
    if steps.size < 2 or steps.size != codes.size or np.any(np.diff(steps) <= 0):
        raise ModelError("steps must rise, one for each code")
    reached = np.maximum.accumulate(codes)
    index = np.searchsorted(reached, np.arange(1, CODES), side="left")
    return steps[np.minimum(index, steps.size - 1)]


def missing_codes(codes):
    """Codes 1 to 1023 that a transfer curve never shows."""
    return int(np.count_nonzero(~np.isin(np.arange(1, CODES), np.asarray(codes))))


def linearity(levels):
    """DNL and INL of each code from its transitions, against the end-point
    line through the first and last transition, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    width = (levels[-1] - levels[0]) / (levels.size - 1)
    if width <= 0:
        raise ModelError("the transfer curve does not rise")
    dnl = np.diff(levels) / width - 1
    inl = (levels - (levels[0] + width * np.arange(levels.size))) / width
    return dnl, inl


def endpoint_deviation(levels, codes):
    """Deviation of each point from the line through the end points."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.size < 3 or levels.size != codes.size:
        raise ModelError("end-point deviation needs three or more matching points")
    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]
    line = codes[0] + (codes[-1] - codes[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    deviation = np.empty_like(codes)
    deviation[order] = codes - line
    return deviation


# ---------------------------------------------------------------------------
# Fixed-pattern noise
# ---------------------------------------------------------------------------

def column_draws(converter, columns=128, seed=1):
    """Gain and CDS delay of each column, drawn with a fixed seed."""
    generator = np.random.default_rng(seed)
    gains = converter.comparator.gain * (1 + converter.gain_sigma * generator.standard_normal(columns))
    delays = converter.delay_sigma * generator.standard_normal(columns)
    return gains, delays


def fixed_pattern(converter, step, columns=128, seed=1):
    """Spread over the columns of their fractional codes at one step (LSB)."""
    gains, delays = column_draws(converter, columns, seed)
    codes = [converter.fractional_code(step, gain=gain, delay=delay) for gain, delay in zip(gains, delays)]
    return float(np.std(codes, ddof=1))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def temporal_noise(*contributors):
    """Root sum of squares of independent noise contributors (LSB rms)."""
    values = np.asarray(contributors, dtype=float)
    if values.size == 0 or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise ModelError("noise contributors must be finite and not negative")
    return float(math.sqrt(np.sum(values ** 2)))


# ---------------------------------------------------------------------------
# Design values
# ---------------------------------------------------------------------------

def design_converter(lsb=0.977e-3, v0=0.45):
    """The converter as planned at typical: an ideal ramp of one LSB per
    period, a 30 ns comparator delay, no droop, lag or mismatch."""
    slope = lsb / CLOCK_PERIOD
    ramps = [Ramp(v0=v0, start=0.0, slope=slope) for _ in range(3)]
    return Converter(pre=ramps[0], reset=ramps[1], signal=ramps[2],
                     comparator=Comparator(band_time=30e-9, overdrive=(0.0,)), lsb=lsb)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def to_record(converter):
    return dataclasses.asdict(converter)


def from_record(record):
    """A converter from the dictionary that to_record wrote."""
    try:
        ramps = {name: Ramp(**record[name]) for name in ("pre", "reset", "signal")}
        comparator = Comparator(band_time=record["comparator"]["band_time"],
                                overdrive=tuple(record["comparator"]["overdrive"]),
                                gain=record["comparator"]["gain"])
        others = {name: record[name] for name in ("lsb", "noise_lsb", "gain_sigma", "delay_sigma")}
    except (KeyError, TypeError) as error:
        raise ModelError(f"converter record: {error}") from None
    return Converter(comparator=comparator, **ramps, **others)
