# ---------------------------------------------------------------------------
# buf_loop.py
# Loop gain and idle current of the ramp buffer
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, emit, phase_margin, read_wrdata, run_file

IDLE_FROM = 0.5e-6
FLAT_PHASE_DEG = 10.0

# Follower inputs across the ramp range, by the tag of their data file
INPUTS = {"0v40": 0.40, "1v00": 1.00, "1v75": 1.75}


def loop_gain(out_re, out_im, inn_re, inn_im):
    """Return ratio T = -v(out)/v(inn) of the loop broken at inn."""
    drive = np.asarray(inn_re) + 1j * np.asarray(inn_im)
    if np.any(np.abs(drive) == 0):
        raise MeasureError("no drive on inn")
    return -(np.asarray(out_re) + 1j * np.asarray(out_im)) / drive


def loop_figures(frequency, gain):
    frequency = np.asarray(frequency)
    gain = np.asarray(gain)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep is not increasing")

    # The lowest point stands for DC only on the flat part of the loop gain,
    # and a loop that starts near 180 degrees is positive feedback.
    start = np.degrees(np.angle(gain[0]))
    if abs(start) > FLAT_PHASE_DEG:
        raise MeasureError(f"loop gain phase is {start:.1f} deg at {frequency[0]:g} Hz")

    margin, unity = phase_margin(frequency, gain)
    return {
        "pm_deg": margin,
        "ugf_mhz": unity / 1e6,
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
    }


def worst_input(levels):
    """Figures of the input with the least phase margin, the margin at every
    input under its own name, and the worst input level."""
    if set(levels) != set(INPUTS):
        raise MeasureError(f"loop gain at inputs {sorted(levels)}, expected {sorted(INPUTS)}")
    tag = min(levels, key=lambda name: levels[name]["pm_deg"])
    figures = dict(levels[tag])
    figures |= {f"pm_{name}_deg": levels[name]["pm_deg"] for name in INPUTS}
    figures["pm_worst_input_v"] = INPUTS[tag]
    return figures


def idle_current(time, current, start=IDLE_FROM):
    time = np.asarray(time)
    inside = time >= start
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no idle samples after {start} s")
    t, i = time[inside], np.asarray(current)[inside]
    return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def analyse(loops, idle):
    levels = {}
    for name, loop in loops.items():
        try:
            gain = loop_gain(loop["out_re"], loop["out_im"], loop["inn_re"], loop["inn_im"])
            levels[name] = loop_figures(loop["frequency"], gain)
        except KeyError as error:
            raise MeasureError(f"input {name}: vector {error} missing") from None
        except MeasureError as error:
            raise MeasureError(f"input {name}: {error}") from None
    figures = worst_input(levels)
    try:
        figures["iq_ua"] = idle_current(idle["time"], idle["iq"]) * 1e6
    except KeyError as error:
        raise MeasureError(f"idle run: vector {error} missing") from None
    return figures


def main():
    loops = {name: read_wrdata(run_file(f"loop_{name}.dat")) for name in INPUTS}
    idle = read_wrdata(run_file("idle.dat"))
    for name, value in analyse(loops, idle).items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
