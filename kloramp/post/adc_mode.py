# ---------------------------------------------------------------------------
# adc_mode.py
# Codes with test_mode changed inside a conversion
# ---------------------------------------------------------------------------

from kloramp.measure import MeasureError, crossings, first_crossing
from kloramp.post.adc import CLOCK_PERIOD, column_results, main, ramp_windows

COLUMNS = 5
SIGNALS = (["v(int_rst)", "v(test_mode)", "v(code_valid)"] + [f"v(code{c})" for c in range(COLUMNS)]
           + [f"v(comp_out{c})" for c in range(COLUMNS)])


def mode_pulse(data, threshold, window):
    """Rise and fall of test_mode, which must rise once inside the given DRAMP."""
    time, mode = data["time"], data["v(test_mode)"]
    rises = crossings(time, mode, threshold, "rise")
    if mode[0] >= threshold or len(rises) != 1:
        raise MeasureError(f"test_mode starts high or rises {len(rises)} times, one rise expected")
    dramp, dramp_end = window[2], window[3]
    if not dramp <= rises[0] <= dramp_end:
        raise MeasureError("test_mode does not rise inside the signal ramp")
    fall = first_crossing(time, mode, threshold, "fall", rises[0])
    return rises[0], fall


def figures(data, threshold):
    missing = [name for name in ["time"] + SIGNALS if name not in data]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the record")
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 2:
        raise MeasureError(f"{len(windows)} conversions, two expected")
    rise, _ = mode_pulse(data, threshold, windows[1])

    # Each conversion's codes are read from its own code_valid edge. Codes
    # from trip times tell a real disturbance from a trip that lands near a
    # clock edge and rounds apart in two conversions.
    fractional, codes = zip(*(column_results(data, threshold, range(COLUMNS), window, before)
                              for window, before in zip(windows, (windows[1][0], time[-1]))))
    normal, changed = codes

    result = {"code_diff_lsb": float(max(abs(c - n) for c, n in zip(changed, normal))),
              "frac_diff_lsb": float(max(abs(c - n) for c, n in zip(*reversed(fractional)))),
              "mode_rise_count": (rise - windows[1][2]) / CLOCK_PERIOD}
    for column in range(COLUMNS):
        result[f"code_normal{column}"] = normal[column]
        result[f"code_mode{column}"] = changed[column]
        result[f"frac_normal{column}"] = fractional[0][column]
        result[f"frac_mode{column}"] = fractional[1][column]
    return result


if __name__ == "__main__":
    main(figures)
