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
UNKNOWN_LINE = re.compile(r"unknown ([01]) (reset|released) (\d+)")


def read_unknown(output):
    """Output bits still unknown, summed over both input levels and both
    moments."""
    found = {}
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
            found[key] = int(match.group(3))
        elif line == "done":
            done = True
    if set(found) != CHECKS or not done:
        raise BenchError("the reset testbench did not report every check")
    return sum(found.values())


def main():
    try:
        output = simulate(BENCH, run_folder("logic_reset"))
        unknown = read_unknown(output)
    except (BenchError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
    emit("unknown_outputs", unknown)


if __name__ == "__main__":
    main()
