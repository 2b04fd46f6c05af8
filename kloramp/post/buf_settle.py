# ---------------------------------------------------------------------------
# buf_settle.py
# Ramp buffer settling and slew after the ramp returns
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import (MeasureError, crossings, emit, read_wrdata, run_file,
                             settle_time, value_at)

TOLERANCE = 1e-3
BEFORE_RELEASE = 5e-9
SLEW_HIGH = 0.8
SLEW_LOW = 0.2

# Straight-line window of the long ramp, from its start
RIPPLE_FROM = 8e-6
RIPPLE_TO = 10e-6
RIPPLE_SAMPLES = 100

# Nulling resistors as (name, end at the output-stage gate, end at the capacitor)
NULLING = (("rzp", "v(xramp.xbuf.gp)", "v(xramp.xbuf.zp)"),
           ("rzn", "v(xramp.xbuf.gn)", "v(xramp.xbuf.zn)"))


def reset_windows(time, reset, vdd):
    """Rising and falling reset edges of the two returns, in pairs."""
    rises = crossings(time, reset, vdd / 2, "rise")
    falls = crossings(time, reset, vdd / 2, "fall")
    if len(rises) != 2:
        raise MeasureError(f"{len(rises)} reset edges, the bench makes two returns")
    windows = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise MeasureError(f"reset raised at {rise:.4g} s is never released")
        windows.append((float(rise), float(after[0])))
    return windows


def return_settle(time, out, start, release, tolerance=TOLERANCE):
    """Time from the reset edge until out stays within tolerance of its
    value at the end of the hold."""
    end = release - BEFORE_RELEASE
    final = value_at(time, out, end)
    return settle_time(time, out, start, final, tolerance, end=end)


def fall_slew(time, out, start, release):
    """Mean slope between 80 % and 20 % of a falling return, in V/s."""
    time = np.asarray(time)
    out = np.asarray(out)
    top = value_at(time, out, start)
    bottom = value_at(time, out, release - BEFORE_RELEASE)
    if top <= bottom:
        raise MeasureError(f"output does not fall after the reset edge at {start:.4g} s")
    high = bottom + SLEW_HIGH * (top - bottom)
    low = bottom + SLEW_LOW * (top - bottom)
    inside = (time >= start) & (time <= release)
    t, v = time[inside], out[inside]
    t_high = crossings(t, v, high, "fall")
    t_low = crossings(t, v, low, "fall")
    if t_high.size == 0 or t_low.size == 0:
        raise MeasureError(f"no 80 to 20 percent fall after {start:.4g} s")
    return (high - low) / (t_low[0] - t_high[0])


def long_ramp_start(time, reset, vdd):
    """Release of the reset before the first return, where the long ramp starts."""
    falls = crossings(time, reset, vdd / 2, "fall")
    rises = crossings(time, reset, vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("no return in the record")
    before = falls[falls < rises[0]]
    if before.size == 0:
        raise MeasureError("the reset is never released before the first return")
    return float(before[-1]), float(rises[0])


def ramp_ripple(time, out, start, end, first=RIPPLE_FROM, last=RIPPLE_TO):
    """Peak-to-peak deviation of out from its least-squares line between
    first and last after start. The window must end before the return."""
    if start + last > end:
        raise MeasureError(f"ramp of {(end - start) * 1e6:.3g} us ends before the ripple window")
    time = np.asarray(time)
    out = np.asarray(out)
    inside = (time >= start + first) & (time <= start + last)
    if np.count_nonzero(inside) < RIPPLE_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the ripple window")
    t = time[inside] - (start + first)
    v = out[inside]
    slope, offset = np.polyfit(t, v, 1)
    return float(np.ptp(v - (offset + slope * t)))


def resistor_stress(data, resistors=NULLING):
    """Largest voltage across any nulling resistor, and largest voltage of
    either of its ends against its substrate terminal at ground."""
    across = 0.0
    to_body = 0.0
    for _, gate_end, cap_end in resistors:
        try:
            a, b = np.asarray(data[gate_end]), np.asarray(data[cap_end])
        except KeyError as error:
            raise MeasureError(f"vector {error} missing") from None
        if a.size == 0 or a.shape != b.shape:
            raise MeasureError(f"{gate_end} and {cap_end} do not match")
        across = max(across, float(np.max(np.abs(a - b))))
        to_body = max(to_body, float(np.max(np.abs(a))), float(np.max(np.abs(b))))
    return {"rz_across_peak_v": across, "rz_body_peak_v": to_body}


def analyse(time, out, reset, vdd):
    (start_long, release_long), (start_short, release_short) = reset_windows(time, reset, vdd)
    ramp_start, ramp_end = long_ramp_start(time, reset, vdd)
    return {
        "ripple_mv": ramp_ripple(time, out, ramp_start, ramp_end) * 1e3,
        "settle_1v25_ns": return_settle(time, out, start_long, release_long) * 1e9,
        "settle_0v25_ns": return_settle(time, out, start_short, release_short) * 1e9,
        "sr_fall_v_per_us": fall_slew(time, out, start_long, release_long) * 1e-6,
    }


def main():
    data = read_wrdata(run_file("buf_settle.dat"))
    try:
        time, out, reset = data["time"], data["v(ramp)"], data["v(int_rst_h)"]
        vdd = float(np.median(data["v(vdd)"]))
    except KeyError as error:
        raise MeasureError(f"vector {error} missing") from None
    figures = analyse(time, out, reset, vdd)
    figures.update(resistor_stress(data))
    for name, value in figures.items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
