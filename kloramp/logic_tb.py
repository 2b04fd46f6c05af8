# ---------------------------------------------------------------------------
# logic_tb.py
# Control logic testbench against the converter model
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import os
import pathlib
import re
import subprocess
import sys

from kloramp import model
from kloramp.measure import emit

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ("rtl/kloramp_seq.sv", "rtl/kloramp_column.sv", "rtl/kloramp_ctrl.sv")
BENCH = "tests/logic/kloramp_model_tb.sv"


class BenchError(RuntimeError):
    """The bench cannot be built, run or read."""


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

PERIOD_PS = round(model.CLOCK_PERIOD * 1e12)
GUARD_PS = 1000

PHASES = (("RST0", model.RST0_COUNTS), ("PRE", model.PRE_COUNTS), ("RET0", model.RET_COUNTS),
          ("PRAMP", model.RESET_COUNTS), ("RET1", model.RET_COUNTS),
          ("DRAMP", model.SIGNAL_COUNTS), ("RET2", model.RET_COUNTS))
FIRST = dict(zip([name for name, _ in PHASES] + ["idle"],
                 itertools.accumulate([0] + [counts for _, counts in PHASES])))
RESULT = FIRST["idle"]

# Outputs of kloramp_ctrl, in the order of the vector file
OUTPUTS = ("int_rst", "az", "sel_col", "sel_tst", "test_en", "code_valid", "code")
VALID = OUTPUTS.index("code_valid")
HELD = -1
RESET_LEVELS = (1, 0, 0, 0, 0, 0, 0)
IDLE_AFTER_RESET = (1, 0, 1, 0, 0, 0, 0)

# Counts from the release of rst_n until the outputs leave their reset
# levels: two synchroniser stages and the output register.
RESET_LATENCY = 3

# Inputs driven by vectors
START, TEST_MODE, RST_N = range(3)

# Comparator edges are timed from the int_rst edges of the three ramps
PRE_FALL, PRAMP_FALL, DRAMP_FALL, PRE_RISE, PRAMP_RISE, DRAMP_RISE = range(6)
REFERENCE_COUNT = {
    PRE_FALL:   FIRST["PRE"],
    PRAMP_FALL: FIRST["PRAMP"],
    DRAMP_FALL: FIRST["DRAMP"],
    PRE_RISE:   FIRST["RET0"],
    PRAMP_RISE: FIRST["RET1"],
    DRAMP_RISE: FIRST["RET2"],
}

FALL_PS = 22500                  # comp falls after int_rst rises
PRE_TRIP_PS = 64 * PERIOD_PS + PERIOD_PS // 2


def phase_at(count):
    for name, counts in PHASES:
        if FIRST[name] <= count < FIRST[name] + counts:
            return name
    return "idle"


# ---------------------------------------------------------------------------
# Trips and expected codes
# ---------------------------------------------------------------------------

def driven_ps(seconds):
    """A comparator edge in whole picoseconds, moved inside its clock period
    to GUARD_PS from both clock edges. The window count does not change,
    because a time on an edge belongs to the period that it ends."""
    ps = round(seconds * 1e12)
    if ps <= 0:
        raise BenchError(f"comparator edge at {seconds:.4g} s is not after its ramp's edge")
    period = -(-ps // PERIOD_PS)
    return min(max(ps, (period - 1) * PERIOD_PS + GUARD_PS), period * PERIOD_PS - GUARD_PS)


def ramp_count(trip_ps, counts):
    if trip_ps is None:
        return counts
    return int(model.window_count(trip_ps * 1e-12, counts, skew=0.0))


def reference_code(reset_ps, signal_ps):
    """Code of trips driven at these times after each ramp's int_rst edge."""
    reset = ramp_count(reset_ps, model.RESET_COUNTS)
    signal = ramp_count(signal_ps, model.SIGNAL_COUNTS)
    return int(model.cds_code(reset, signal))


def model_trips(converter, step):
    """Driven reset and signal trips for a column step, None where the ramp
    never reaches the comparator's level."""
    try:
        reset, signal = converter.trip_times(step)
    except model.ModelError:
        if step <= 0:
            raise
        reset, signal = converter.trip_times(0.0)[0], None

    reset_ps = driven_ps(float(reset) + model.LOGIC_SKEW)
    signal_ps = None if signal is None else driven_ps(float(signal) + model.LOGIC_SKEW)

    # The guard must keep the model's own code
    if signal is not None:
        wanted = int(converter.code(step))
        if reference_code(reset_ps, signal_ps) != wanted:
            raise BenchError(f"driven trips of step {step} V lose the model's code {wanted}")
    return reset_ps, signal_ps


# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

class PowerUp:
    """State after the bench's power-up reset."""

    length = 0

    def levels(self, count):
        return IDLE_AFTER_RESET


@dataclasses.dataclass
class Conversion:
    mode:      int = 0
    reset_ps:  int | None = None
    signal_ps: int | None = None
    gap:       int = 4
    tail:      int = 24
    extra:     list = dataclasses.field(default_factory=list)
    inputs:    list = dataclasses.field(default_factory=list)
    reset:     tuple | None = None

    @property
    def code(self):
        return reference_code(self.reset_ps, self.signal_ps)

    @property
    def latched(self):
        """Code latched by the conversion, None where a reset stops it."""
        if self.reset is not None and self.reset[0] < RESULT:
            return None
        return self.code

    @property
    def length(self):
        if self.reset is None:
            return RESULT + self.tail
        count, counts = self.reset
        return count + counts + RESET_LATENCY + self.tail

    def all_inputs(self):
        inputs = list(self.inputs)
        if self.reset is not None:
            count, counts = self.reset
            inputs += [(count, RST_N, 0), (count + counts, RST_N, 1)]
        return sorted(inputs)

    def levels(self, count):
        """Expected outputs in a count after the start edge."""
        if self.reset is not None:
            since = count - self.reset[0]
            if since > self.reset[1] + RESET_LATENCY - 1:
                return IDLE_AFTER_RESET
            if since > 0:
                return RESET_LEVELS

        phase = phase_at(count)
        test = self.mode

        # Break-before-make between the column and test selects
        bus_open = test and FIRST["RET1"] <= count < RESULT + 1
        bus_closed = test and FIRST["RET1"] + 1 <= count < RESULT
        return (int(phase not in ("PRE", "PRAMP", "DRAMP")),
                int(FIRST["RST0"] <= count < FIRST["RET0"] - model.AZ_LEAD_COUNTS),
                int(not bus_open),
                int(bus_closed),
                test,
                int(count >= RESULT),
                self.code if count >= RESULT else HELD)

    def comparator(self):
        """Edges of comp as (reference, ps, level), sorted."""
        edges = [(PRE_FALL, PRE_TRIP_PS, 1), (PRE_RISE, FALL_PS, 0)]
        for fall, rise, trip, counts in ((PRAMP_FALL, PRAMP_RISE, self.reset_ps, model.RESET_COUNTS),
                                         (DRAMP_FALL, DRAMP_RISE, self.signal_ps, model.SIGNAL_COUNTS)):
            # A trip after the window has closed is never counted, and the
            # ramp has returned by then, so it is not driven.
            if trip is not None and trip < (counts + model.SYNC_STAGES) * PERIOD_PS:
                edges += [(fall, trip, 1), (rise, FALL_PS, 0)]
        return sorted(edges + list(self.extra))


def expectations(conversion, previous):
    """Expected outputs of every count from the gap on, as runs of
    (first, last, levels)."""
    counts = []
    for count in range(-conversion.gap, conversion.length):
        if count < 0:
            levels = previous.levels(previous.length + conversion.gap + count)
            levels = levels[:-1] + (HELD,)
        else:
            levels = conversion.levels(count)
            if count == 0:
                valid = previous.levels(previous.length + conversion.gap)[VALID]
                levels = levels[:VALID] + (valid,) + levels[VALID + 1:]
        counts.append((count, levels))

    runs = []
    for count, levels in counts:
        if runs and runs[-1][2] == levels:
            runs[-1][1] = count
        else:
            runs.append([count, count, levels])
    return [tuple(run) for run in runs]


def sampled_count(edges, fall, counts):
    """Window count of a ramp from comp sampled at the ramp's clock edges."""
    timeline = sorted((REFERENCE_COUNT[reference] * PERIOD_PS + ps, level)
                      for reference, ps, level in edges)
    start = REFERENCE_COUNT[fall] * PERIOD_PS
    for sample in range(1, counts + 1):
        level = 0
        for instant, value in timeline:
            if instant > start + sample * PERIOD_PS:
                break
            level = value
        if level:
            return sample - 1
    return counts


def check_conversion(conversion):
    """Refuse comparator edges that race a clock edge, leave comp high,
    run past the conversion or count otherwise than the trips."""
    edges = conversion.comparator()
    for reference, ps, level in edges:
        if reference not in REFERENCE_COUNT or level not in (0, 1) or ps <= 0:
            raise BenchError(f"bad comparator edge {reference} {ps} {level}")
        if not GUARD_PS <= ps % PERIOD_PS <= PERIOD_PS - GUARD_PS:
            raise BenchError(f"comparator edge {ps} ps is within {GUARD_PS} ps of a clock edge")
    timeline = sorted((REFERENCE_COUNT[reference] * PERIOD_PS + ps, level)
                      for reference, ps, level in edges)
    if len({instant for instant, _ in timeline}) != len(timeline):
        raise BenchError("two comparator edges at one time")
    if timeline[-1][1] != 0:
        raise BenchError("comp is left high")

    # A reset cancels the edges still to come
    if conversion.reset is None:
        if timeline[-1][0] >= conversion.length * PERIOD_PS:
            raise BenchError("a comparator edge falls after the conversion")
        for fall, trip, counts in ((PRAMP_FALL, conversion.reset_ps, model.RESET_COUNTS),
                                   (DRAMP_FALL, conversion.signal_ps, model.SIGNAL_COUNTS)):
            if sampled_count(edges, fall, counts) != ramp_count(trip, counts):
                raise BenchError("comparator edges inside a window disagree with the trip")

    for count, signal, level in conversion.inputs:
        if signal not in (START, TEST_MODE, RST_N) or level not in (0, 1):
            raise BenchError(f"bad input {count} {signal} {level}")
        if not -conversion.gap <= count < conversion.length:
            raise BenchError(f"input at count {count} is outside the conversion")


# ---------------------------------------------------------------------------
# Vector file
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    name:        str
    conversions: list


def write_vectors(cases):
    lines = [f"cases {len(cases)}"]
    previous = PowerUp()
    for index, case in enumerate(cases):
        lines.append(f"case {index} {len(case.conversions)} {case.name.replace(' ', '_')}")
        for conversion in case.conversions:
            check_conversion(conversion)
            runs = expectations(conversion, previous)
            inputs = conversion.all_inputs()
            edges = conversion.comparator()
            lines.append(f"conversion {conversion.gap} {conversion.mode} {conversion.length} "
                         f"{len(runs)} {len(inputs)} {len(edges)}")
            lines += [f"expect {first} {last} " + " ".join(str(value) for value in levels)
                      for first, last, levels in runs]
            lines += [f"input {count} {signal} {level}" for count, signal, level in inputs]
            lines += [f"comp {reference} {ps} {level}" for reference, ps, level in edges]
            previous = conversion
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

LEVELS = (0.0625, 0.125, 0.25, 0.3, 0.375, 0.6, 0.7, 0.75, 0.875, 0.95, 0.999)
LSB_LEVELS = (0, 1, 2, 1022, 1023)
OVER_RANGE = (1.05, 1.2)
UNDER_RANGE = (-0.05, -0.12)
MODE_STEP = 0.6


def at(periods):
    """A trip given in clock periods after its ramp's edge."""
    return None if periods is None else round(periods * PERIOD_PS)


def cases(converter=None):
    converter = converter or model.design_converter()
    lsb = converter.lsb
    found = []

    def add(name, *conversions):
        found.append(Case(name, list(conversions)))

    def level(step, **options):
        reset_ps, signal_ps = model_trips(converter, step)
        return Conversion(reset_ps=reset_ps, signal_ps=signal_ps, **options)

    def trips(reset, signal, **options):
        return Conversion(reset_ps=at(reset), signal_ps=at(signal), **options)

    # Levels from the model
    add("mid-scale", level(0.5))
    for lsbs in LSB_LEVELS:
        add(f"step of {lsbs} LSB", level(lsbs * lsb))
    for step in LEVELS:
        add(f"step of {step * 1e3:g} mV", level(step))
    add("test mode at mid-scale", level(0.5, mode=1))

    # Clip
    add("over-range by 1 LSB", level(1024 * lsb))
    for step in OVER_RANGE:
        add(f"over-range at {step * 1e3:g} mV", level(step))
    add("under-range by 1 LSB", level(-lsb))
    for step in UNDER_RANGE:
        add(f"under-range at {step * 1e3:g} mV", level(step))

    # First and last counts of each window
    for periods in (0.5, 1.5, 2.5):
        add(f"reset trip {periods} periods into PRAMP", trips(periods, 900.5))
    for periods in (254.5, 255.5, 256.5, 257.5):
        add(f"reset trip {periods} periods into PRAMP", trips(periods, 900.5))
    add("no reset trip", trips(None, 900.5))
    for periods in (0.5, 1.5, 2.5):
        add(f"signal trip {periods} periods into DRAMP", trips(0.5, periods))
    for periods in (1278.5, 1279.5, 1280.5, 1281.5):
        add(f"signal trip {periods} periods into DRAMP", trips(None, periods))
    add("no signal trip", trips(120.5, None))
    add("no trip at all", trips(None, None))
    add("trips early in their counts", trips(100.1, 700.1))
    add("trips late in their counts", trips(100.9, 700.9))

    # Comparator chatter after its decision
    chatter = level(0.3)
    extra = []
    for fall, trip, offsets in ((PRAMP_FALL, chatter.reset_ps, (0, 1, 3, 5, 6, 9)),
                                (DRAMP_FALL, chatter.signal_ps, (0, 2, 4, 7, 8, 12))):
        whole = -(-trip // PERIOD_PS)
        extra += [(fall, (whole + offset) * PERIOD_PS + PERIOD_PS // 2, number % 2)
                  for number, offset in enumerate(offsets)]
    chatter.extra = extra
    add("chattering comparator", chatter)

    # Comparator activity outside the count windows
    half = PERIOD_PS // 2
    outside = level(0.4)
    outside.extra = [(PRE_RISE, 10 * PERIOD_PS + half, 1), (PRAMP_FALL, half, 0),
                     (PRAMP_RISE, 5 * PERIOD_PS + half, 1), (PRAMP_RISE, 9 * PERIOD_PS + half, 0),
                     (PRAMP_RISE, 20 * PERIOD_PS + half, 1), (DRAMP_FALL, half, 0),
                     (DRAMP_RISE, 5 * PERIOD_PS + half, 1), (DRAMP_RISE, 30 * PERIOD_PS + half, 0),
                     (DRAMP_RISE, 45 * PERIOD_PS + half, 1), (DRAMP_RISE, 50 * PERIOD_PS + half, 0)]
    add("comparator active outside the windows", outside)

    # start inside a conversion
    add("start ignored inside a conversion",
        level(0.35, inputs=[(700, START, 1), (701, START, 0)]))

    # Reset inside a conversion, then a clean one
    for count, mode, where in ((10, 1, "RST0"), (300, 0, "PRAMP"), (900, 1, "DRAMP"),
                               (RESULT - 1, 0, "the latch count"), (RESULT + 4, 1, "idle")):
        add(f"reset in {where}", level(0.5, mode=mode, reset=(count, 3)), level(0.45))

    # Back-to-back conversions
    add("back-to-back conversions",
        level(0.25, mode=1, tail=1), level(0.75, gap=0, tail=1), level(0.5, mode=1, gap=0))

    # test_mode changes in every phase
    names = [name for name, _ in PHASES] + ["idle"]
    for mode in (0, 1):
        other = 1 - mode
        word = "dropped" if mode else "raised"
        for name in names:
            first = FIRST[name]
            inputs = [(first + 4, TEST_MODE, other), (first + 12, TEST_MODE, mode)]
            if name == "idle":
                inputs = [(-12, TEST_MODE, other), (-6, TEST_MODE, mode)] + inputs
            add(f"test_mode {word} and restored in {name}",
                level(MODE_STEP, mode=mode, gap=16, inputs=inputs))
            if name != "idle":
                inputs = [(first + 4, TEST_MODE, other), (RESULT + 8, TEST_MODE, mode)]
                add(f"test_mode {word} in {name} until idle",
                    level(MODE_STEP, mode=mode, inputs=inputs))
    return found


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_folder(name):
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(bench, folder, arguments=()):
    """Compile a testbench with the control logic and run it; its output."""
    binary = folder / (pathlib.Path(bench).stem + ".vvp")
    sources = [ROOT / bench] + [ROOT / path for path in RTL]
    steps = (("iverilog", ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in sources]),
             ("vvp", ["vvp", "-n", str(binary)] + list(arguments)))
    for tool, command in steps:
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError(f"{tool} is not installed") from None
        (folder / f"{tool}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{tool} failed with code {done.returncode}:\n"
                             + (done.stdout + done.stderr)[-3000:])
    return done.stdout


RESULT_LINE = re.compile(r"result (\d+) (\d+) (\d+)")
DONE_LINE = re.compile(r"done (\d+)")


def read_results(output, cases):
    """(checks, failures) of every case from the testbench's output."""
    results = {}
    done = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("result"):
            match = RESULT_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable result line: {line}")
            index, checks, failures = (int(field) for field in match.groups())
            if index in results or index >= cases:
                raise BenchError(f"unexpected result line: {line}")
            if checks == 0 or failures > checks:
                raise BenchError(f"impossible result line: {line}")
            results[index] = (checks, failures)
        elif line.startswith("done"):
            match = DONE_LINE.fullmatch(line)
            if not match or done is not None:
                raise BenchError(f"unreadable end line: {line}")
            done = int(match.group(1))
    missing = sorted(set(range(cases)) - set(results))
    if missing:
        raise BenchError(f"no result for cases {missing[:10]}")
    if done != cases:
        raise BenchError("the testbench did not finish its cases")
    return [results[index] for index in range(cases)]


def misses(output, index):
    return [line for line in output.splitlines() if line.startswith(f"miss {index} ")]


def main():
    try:
        folder = run_folder("logic_tb")
        found = cases()
        vectors = folder / "vectors.txt"
        vectors.write_text(write_vectors(found))
        output = simulate(BENCH, folder, [f"+vectors={vectors}"])
        results = read_results(output, len(found))
    except (BenchError, model.ModelError, OSError) as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        sys.exit(1)

    summary = []
    for index, (case, (checks, failures)) in enumerate(zip(found, results)):
        codes = " ".join("-" if conversion.latched is None else str(conversion.latched)
                         for conversion in case.conversions)
        summary.append(f"{index:3d}  {checks:4d} {failures:4d}  {codes:>14}  {case.name}")
        if failures:
            print(f"miss  {case.name}: {failures} of {checks} checks", file=sys.stderr)
            for line in misses(output, index)[:8]:
                print(f"      {line}", file=sys.stderr)
    (folder / "cases.txt").write_text("case checks failed   codes  name\n" + "\n".join(summary) + "\n")

    emit("failures", sum(failures for _, failures in results))
    emit("cases", len(found))


if __name__ == "__main__":
    main()
