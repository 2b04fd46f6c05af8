# ---------------------------------------------------------------------------
# comp_delay.py
# Comparator edge delays and supply currents
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, emit, first_crossing, read_wrdata, run_file

GUARD = 0.01
STEP = 0.1
SETTLE = 50e-9
BEFORE = 10e-9
VECTORS = ("time", "v(ramp)", "v(col)", "v(az_h)", "v(comp_out)", "v(vdd)", "v(vddl)",
           "i(vsup)", "i(vsupl)")


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"missing vectors {' '.join(missing)}")


def window(time, *signals, start, end):
    time = np.asarray(time)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start} and {end}")
    return [time[inside]] + [np.asarray(signal)[inside] for signal in signals]


def trip_edges(time, drive, comp_out, vddl, guard=GUARD):
    """Times of the input drive crossing zero up and then down, and of the
    comp_out edges that answer them."""
    cross_rise = first_crossing(time, drive, 0.0, "rise")
    cross_fall = first_crossing(time, drive, 0.0, "fall", after=cross_rise)

    # The output must still sit at its old level while the drive is a guard
    # band short of zero, so that the edge taken is the decision itself.
    low = time[(time < cross_rise) & (drive < -guard)]
    high = time[(time > cross_rise) & (time < cross_fall) & (drive > guard)]
    if low.size == 0 or high.size == 0:
        raise MeasureError("the drive does not leave the guard band on both sides")
    if np.interp(low[-1], time, comp_out) > vddl / 2:
        raise MeasureError(f"comp_out is high at {low[-1]:.4g} s, before the rising trip")
    if np.interp(high[-1], time, comp_out) < vddl / 2:
        raise MeasureError(f"comp_out is low at {high[-1]:.4g} s, before the falling trip")

    out_rise = first_crossing(time, comp_out, vddl / 2, "rise", after=low[-1], before=cross_fall)
    out_fall = first_crossing(time, comp_out, vddl / 2, "fall", after=high[-1])
    return cross_rise, cross_fall, out_rise, out_fall


def edge_delays(time, drive, comp_out, vddl, guard=GUARD):
    cross_rise, cross_fall, out_rise, out_fall = trip_edges(time, drive, comp_out, vddl, guard)
    return out_rise - cross_rise, out_fall - cross_fall


def mean_current(time, current, start, end):
    """Time average of a source current, as the current it delivers."""
    time, current = window(time, current, start=start, end=end)
    return -float(np.trapezoid(current, time) / (time[-1] - time[0]))


def balance(data):
    """Release time of auto-zero and the ramp-minus-column level it stored."""
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    release = first_crossing(time, data["v(az_h)"], vdd / 2, "fall")

    # Take the level while the switches are still closed: their charge
    # kicks both inputs through the source resistances as they open.
    held = release - BEFORE
    level = np.interp(held, time, data["v(ramp)"]) - np.interp(held, time, data["v(col)"])
    return release, float(level)


def analyse(data):
    require(data, VECTORS)
    time = data["time"]
    vddl = float(np.median(data["v(vddl)"]))
    release, level = balance(data)
    col_az = float(np.interp(release, time, data["v(col)"]))
    step = first_crossing(time, data["v(col)"], col_az + STEP, "rise", after=release)

    drive = data["v(ramp)"] - data["v(col)"] - level
    reset = window(time, drive, data["v(comp_out)"], start=release + SETTLE, end=step)
    top = window(time, drive, data["v(comp_out)"], start=step + SETTLE, end=time[-1])
    rise, fall = edge_delays(*reset, vddl)
    rise_top, fall_top = edge_delays(*top, vddl)

    return {
        "delay_rise_ns": rise * 1e9,
        "delay_fall_ns": fall * 1e9,
        "delay_rise_top_ns": rise_top * 1e9,
        "delay_fall_top_ns": fall_top * 1e9,
        "delay_drift_ns": (rise_top - rise) * 1e9,
        "ivdd_ua": mean_current(time, data["i(vsup)"], release + SETTLE, step) * 1e6,
        "ivddl_ua": mean_current(time, data["i(vsupl)"], release + SETTLE, step) * 1e6,
    }


def main():
    figures = analyse(read_wrdata(run_file("comp_delay.dat")))
    for name, value in figures.items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
