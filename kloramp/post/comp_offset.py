# ---------------------------------------------------------------------------
# comp_offset.py
# Comparator offset, hysteresis and edge delays
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, crossings, emit, read_wrdata, run_file
from kloramp.post.comp_delay import SETTLE, balance, edge_delays, require, trip_edges, window

GUARD = 0.015
VECTORS = ("time", "v(ramp)", "v(col)", "v(az_h)", "v(comp_out)", "v(vdd)", "v(vddl)")


def sweeps(time, drive):
    """Split the record into its two up-and-down sweeps through zero."""
    rises = crossings(time, drive, 0.0, "rise")
    falls = crossings(time, drive, 0.0, "fall")
    if len(rises) != 2 or len(falls) != 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError(f"expected two sweeps, found {len(rises)} rising and {len(falls)} falling crossings")
    return (falls[0] + rises[1]) / 2


def trip_levels(time, drive, comp_out, vddl, guard=GUARD):
    """Drive levels at which comp_out crosses mid-supply, rising and falling."""
    _, _, out_rise, out_fall = trip_edges(time, drive, comp_out, vddl, guard)
    return float(np.interp(out_rise, time, drive)), float(np.interp(out_fall, time, drive))


def analyse(data):
    require(data, VECTORS)
    time = data["time"]
    vddl = float(np.median(data["v(vddl)"]))
    release, level = balance(data)
    drive = data["v(ramp)"] - data["v(col)"] - level

    record = window(time, drive, data["v(comp_out)"], start=release + SETTLE, end=time[-1])
    split = sweeps(record[0], record[1])
    slow = window(*record, start=record[0][0], end=split)
    fast = window(*record, start=split, end=record[0][-1])

    # The mean of the two trip levels cancels the part of the delay that the
    # two edges share, which leaves the static offset.
    rise_level, fall_level = trip_levels(*slow, vddl)
    offset = (rise_level + fall_level) / 2
    rise, fall = edge_delays(fast[0], fast[1] - offset, fast[2], vddl, GUARD)

    return {
        "offset_mv": offset * 1e3,
        "hysteresis_mv": (rise_level - fall_level) * 1e3,
        "trip_rise_mv": rise_level * 1e3,
        "trip_fall_mv": fall_level * 1e3,
        "delay_rise_ns": rise * 1e9,
        "delay_fall_ns": fall * 1e9,
    }


def main():
    figures = analyse(read_wrdata(run_file("comp_offset.dat")))
    for name, value in figures.items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
