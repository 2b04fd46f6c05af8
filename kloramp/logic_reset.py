# ---------------------------------------------------------------------------
# logic_reset.py
# Unknown outputs of the control logic around reset
# ---------------------------------------------------------------------------

import re
import sys

from kloramp.logic_tb import BenchError, run_folder, simulate
from kloramp.measure import emit

BENCH = "tests/logic/kloramp_reset_tb.sv"
CHECKS = {(level, moment) for level in (0, 1) for moment in ("reset", "released")}
UNKNOWN_LINE = re.compile(r"unknown ([01]) (reset|released) (\d+) (\d+)")
STATE_LINE = re.compile(r"(running|stopped) unknown (\d+) wrong (\d+)")


def read_report(output):
    """(unknown bits, wrong bits after the stopped-clock reset) from the
    testbench's output. Unknown bits are summed over both input levels,
    every falling edge of both spans and the stopped-clock reset."""
    found = {}
    states = {}
    done = False
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("unknown"):
            match = UNKNOWN_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable line: {line}")
            key = (int(match.group(1)), match.group(2))
            if key in found:
                raise BenchError(f"repeated line: {line}")
            if int(match.group(4)) < 1:
                raise BenchError(f"no edge checked: {line}")
            found[key] = int(match.group(3))
        elif line.startswith(("running", "stopped")):
            match = STATE_LINE.fullmatch(line)
            if not match or match.group(1) in states:
                raise BenchError(f"unreadable or repeated line: {line}")
            states[match.group(1)] = (int(match.group(2)), int(match.group(3)))
        elif line == "done":
            done = True
    if set(found) != CHECKS or set(states) != {"running", "stopped"} or not done:
        raise BenchError("the reset testbench did not report every check")

    # A controller already at its reset state proves nothing of the reset
    if states["running"][1] == 0:
        raise BenchError("the stopped-clock reset was taken outside a conversion")
    return sum(found.values()) + states["stopped"][0], states["stopped"][1]


def main():
    try:
        output = simulate(BENCH, run_folder("logic_reset"))
        unknown, wrong = read_report(output)
    except (BenchError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
    emit("unknown_outputs", unknown)
    emit("stopped_reset_wrong", wrong)


if __name__ == "__main__":
    main()
