# ---------------------------------------------------------------------------
# comp_leak.py
# Comparator gate droop over a held column level
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, emit, first_crossing, read_wrdata, run_file, value_at

HOLD = 55e-6
SETTLE = 0.3e-6
RISE = 1.1
RISE_TOLERANCE = 0.01
VECTORS = ("time", "v(xdut.g1)", "v(xdut.g2)", "v(col)", "v(az_h)", "v(comp_out)", "v(vddl)")


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"missing vectors {' '.join(missing)}")


def hold_window(data):
    """Start and end of the hold: from the settled column step for HOLD."""
    time = data["time"]
    col = data["v(col)"]
    az = data["v(az_h)"]
    release = first_crossing(time, az, float(np.max(az)) / 2, "fall")
    col_az = value_at(time, col, release)
    step = first_crossing(time, col, col_az + RISE / 2, "rise", after=release)
    start = step + SETTLE
    end = start + HOLD
    if end > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the hold ends at {end:.4g} s")

    inside = (time >= start) & (time <= end)
    held = col[inside] - col_az
    if np.any(np.abs(held - RISE) > RISE_TOLERANCE):
        raise MeasureError(f"the column is not held {RISE} V above its auto-zero level")
    return start, end


def analyse(data):
    require(data, VECTORS)
    time = data["time"]
    start, end = hold_window(data)

    # The ramp must stay below the trip level, or the gates are not floating
    # in the state that a conversion holds them in.
    inside = (time >= start) & (time <= end)
    vddl = float(np.median(data["v(vddl)"]))
    if np.any(data["v(comp_out)"][inside] > vddl / 2):
        raise MeasureError("comp_out leaves its low level during the hold")

    g1 = [value_at(time, data["v(xdut.g1)"], instant) for instant in (start, end)]
    g2 = [value_at(time, data["v(xdut.g2)"], instant) for instant in (start, end)]
    change = (g1[1] - g2[1]) - (g1[0] - g2[0])
    return {
        "droop_uv": abs(change) * 1e6,
        "droop_signed_uv": change * 1e6,
        "g1_change_uv": (g1[1] - g1[0]) * 1e6,
        "g2_change_uv": (g2[1] - g2[0]) * 1e6,
        "g1_held_v": g1[0],
        "g2_held_v": g2[0],
    }


def main():
    figures = analyse(read_wrdata(run_file("comp_leak.dat")))
    for name, value in figures.items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
