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
AZ_LEAD_COUNTS = 2
RET_COUNTS   = 40
RESET_COUNTS = 256
SIGNAL_COUNTS = 1280
CODES        = 1024
WRAP         = 2048

# Comparator output to the first synchroniser stage, less int_rst from its
# register to the bench's int_rst node: the kit buffer on comp_out and the
# bridges. It only moves the integer codes by their quantisation phase. The
# model bench fits its own from the latched codes, and this value serves the
# design converter and the logic testbench.
LOGIC_SKEW   = 0.3e-9

# Transfer sweep, in LSB of the fitted slope
SWEEP_BELOW  = 16.0
SWEEP_ABOVE  = 1.25 * CODES
BRACKETS     = 4097
BISECTIONS   = 64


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
    """The three ramps of a conversion, the comparator, the counter's skew
    and the temporal noise after CDS."""

    pre:        Ramp
    reset:      Ramp
    signal:     Ramp
    comparator: Comparator
    lsb:        float
    skew:       float = LOGIC_SKEW
    noise_lsb:  float = 0.0

    def balance(self):
        """Bus level stored by auto-zero, which opens AZ_LEAD_COUNTS before
        the return at the end of PRE."""
        return float(self.pre.bus((PRE_COUNTS - AZ_LEAD_COUNTS) * CLOCK_PERIOD))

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

    def reset_count(self):
        reset, _ = self.trip_times(0.0)
        return int(window_count(reset, RESET_COUNTS, self.skew))

    def signal_position(self, step):
        """Continuous count of the signal window at a trip: the signal count
        is the next integer below it, so code k begins where it passes
        k plus the reset count."""
        _, signal = self.trip_times(step)
        return (signal + self.skew) / CLOCK_PERIOD

    def code(self, step, **column):
        reset, signal = self.trip_times(step, **column)
        return cds_code(window_count(reset, RESET_COUNTS, self.skew),
                        window_count(signal, SIGNAL_COUNTS, self.skew))

    def noisy_code(self, step, generator):
        """Codes with independent trip noise on both ramps, so that their
        difference carries noise_lsb rms."""
        reset, signal = self.trip_times(step)
        shape = np.shape(signal)
        sigma = self.noise_lsb / math.sqrt(2) * CLOCK_PERIOD
        reset = reset + sigma * generator.standard_normal(shape)
        signal = signal + sigma * generator.standard_normal(shape)
        return cds_code(window_count(reset, RESET_COUNTS, self.skew),
                        window_count(signal, SIGNAL_COUNTS, self.skew))


def ideal_converter(converter):
    """Same LSB, counter, skew and noise, with straight ramps from the reset
    ramp's start level and a comparator that trips on the crossing."""
    slope = converter.lsb / CLOCK_PERIOD
    v0 = float(converter.reset.bus(0.0))
    ramp = Ramp(v0=v0, start=0.0, slope=slope)
    return Converter(pre=ramp, reset=ramp, signal=ramp, comparator=Comparator(band_time=0.0, overdrive=(0.0,)),
                     lsb=converter.lsb, skew=converter.skew, noise_lsb=converter.noise_lsb)


def constant_delay_converter(converter):
    """The converter with the comparator delay of its reset trip at every
    column step, the wrong model that the agreement rows must reject."""
    comparator = converter.comparator
    held = (float(np.polyval(comparator.overdrive, 0.0)),)
    return dataclasses.replace(converter, comparator=dataclasses.replace(comparator, overdrive=held))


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

@dataclasses.dataclass(frozen=True)
class Transfer:
    """Transitions of codes 1 to 1023 (input in volts, nan where the sweep
    never reaches the code) and the linearity over the codes reached."""

    levels:  np.ndarray
    low:     int
    high:    int
    missing: int
    dnl:     np.ndarray
    inl:     np.ndarray

    @property
    def full_scale(self):
        """Input of the last transition reached."""
        return float(self.levels[self.high - 1])


def transfer(converter, steps, **column):
    """Sampled curve, for plots."""
    return np.asarray(converter.code(steps, **column))


def sweep(converter):
    return -SWEEP_BELOW * converter.lsb, SWEEP_ABOVE * converter.lsb


def exact_transitions(converter, low=None, high=None):
    """Input at which each code 1 to 1023 begins, solved on the continuous
    signal count.

    A coarse grid brackets the first input at which the count passes each
    target, and bisection closes the bracket to the float resolution, so
    the transitions carry no grid error. A code already passed at the
    lowest input or never reached by the highest is nan."""
    if low is None or high is None:
        low, high = sweep(converter)
    targets = np.arange(1, CODES) + converter.reset_count()
    grid = np.linspace(low, high, BRACKETS)
    reached = np.maximum.accumulate(converter.signal_position(grid))
    index = np.searchsorted(reached, targets, side="right")
    found = (index > 0) & (index < BRACKETS) & (targets <= SIGNAL_COUNTS)
    lower = grid[np.clip(index - 1, 0, BRACKETS - 1)]
    upper = grid[np.clip(index, 0, BRACKETS - 1)]
    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        above = converter.signal_position(middle) > targets
        upper = np.where(above, middle, upper)
        lower = np.where(above, lower, middle)
    return np.where(found, upper, np.nan)


def density_transitions(converter, low=None, high=None, per_lsb=64, seed=1):
    """Transitions of a noisy converter from a seeded code-density run: a
    fine, even ramp of inputs, each converted once with trip noise, and
    each transition placed after the samples that read below it."""
    if low is None or high is None:
        low, high = sweep(converter)
    spacing = converter.lsb / per_lsb
    count = int(math.ceil((high - low) / spacing))
    steps = low + (np.arange(count) + 0.5) * spacing
    codes = converter.noisy_code(steps, np.random.default_rng(seed))
    below = np.cumsum(np.bincount(codes, minlength=CODES))[:-1]
    levels = low + spacing * below
    shown = np.arange(1, CODES)
    levels[(shown <= codes.min()) | (shown > codes.max())] = np.nan
    return levels


def summarise(levels):
    """Range and linearity of a set of transitions. The codes reached run
    from the code below the first transition to the code of the last, and
    DNL and INL are taken over them alone, so lost range shows in the range
    and not in INL."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != CODES - 1:
        raise ModelError(f"{levels.size} transitions, {CODES - 1} expected")
    reached = np.nonzero(np.isfinite(levels))[0]
    if reached.size < 3:
        raise ModelError("fewer than three code transitions reached")
    low, high = int(reached[0]), int(reached[-1]) + 1
    inside = levels[low:high]
    if not np.all(np.isfinite(inside)):
        raise ModelError("a code inside the range has no transition")
    missing = int(np.count_nonzero(~(np.diff(inside) > 0)))
    dnl, inl = linearity(inside)
    return Transfer(levels=levels, low=low, high=high, missing=missing, dnl=dnl, inl=inl)


def linearity(levels):
    """DNL and INL of each code from its transitions, against the end-point
    line through the first and last transition, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    width = (levels[-1] - levels[0]) / (levels.size - 1)
    if not width > 0:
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


def code_position(converter, step):
    """Continuous code at a step: the signal count less the reset count,
    whose integer crossings are the exact transitions."""
    return converter.signal_position(step) - converter.reset_count()


# ---------------------------------------------------------------------------
# Fixed-pattern noise
# ---------------------------------------------------------------------------

def column_draws(offset_sigma, gain_sigma, correlation=0.0, columns=128, seed=1):
    """Offset after CDS (LSB) and relative gain error of each column, drawn
    with a fixed seed from their sigmas and correlation."""
    if offset_sigma < 0 or gain_sigma < 0 or not -1 <= correlation <= 1:
        raise ModelError("column sigmas must not be negative, and the correlation lies in -1 to 1")
    generator = np.random.default_rng(seed)
    first, second = generator.standard_normal((2, columns))
    offsets = offset_sigma * first
    gains = gain_sigma * (correlation * first + math.sqrt(1 - correlation ** 2) * second)
    return offsets, gains


def fixed_pattern(offsets, gains, code):
    """Spread over the columns of their codes at one code of the mean
    column (LSB rms)."""
    offsets = np.asarray(offsets, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if offsets.size < 2 or offsets.shape != gains.shape:
        raise ModelError("fixed-pattern noise needs two or more columns with an offset and a gain each")
    return float(np.std(offsets + gains * code, ddof=1))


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
        others = {name: record[name] for name in ("lsb", "skew", "noise_lsb")}
    except (KeyError, TypeError) as error:
        raise ModelError(f"converter record: {error}") from None
    return Converter(comparator=comparator, **ramps, **others)
