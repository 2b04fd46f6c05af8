# ---------------------------------------------------------------------------
# switch_leak.py
# Worst leakage of the open auto-zero switches
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, emit, read_wrdata, run_file

SWEEP = "v-sweep"
SIDES = {"g1": "i(vg1)", "g2": "i(vg2)"}
POINTS = 3


def analyse(data):
    missing = [name for name in (SWEEP, *SIDES.values()) if name not in data]
    if missing:
        raise MeasureError(f"missing vectors {' '.join(missing)}")
    held = np.asarray(data[SWEEP])
    if held.size < POINTS:
        raise MeasureError(f"only {held.size} sweep points")

    figures = {}
    worst = None
    for side, vector in SIDES.items():
        leak = np.abs(np.asarray(data[vector]))
        index = int(np.argmax(leak))
        figures[f"leak_{side}_fa"] = float(leak[index]) * 1e15
        if worst is None or leak[index] > worst[0]:
            worst = (float(leak[index]), float(held[index]))
    figures["leak_fa"] = worst[0] * 1e15
    figures["worst_level_v"] = worst[1]
    return figures


def main():
    figures = analyse(read_wrdata(run_file("switch_leak.dat")))
    for name, value in figures.items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
