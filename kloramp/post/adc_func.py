# ---------------------------------------------------------------------------
# adc_func.py
# Mid-scale, over-range and under-range codes and supply current
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError
from kloramp.post.adc import (CLOCK_PERIOD, LSB, MID_SCALE, fractional_code, main, ramp_windows,
                              result_codes)

TOLERANCE = 0.03
CONVERSION_COUNTS = 1816
# counts from the start edge to the PRAMP start
PRAMP_COUNT = 200


def expected_ok(index, code):
    if index == 0:
        ideal = MID_SCALE / LSB
        return abs(code - ideal) <= TOLERANCE * ideal
    return code == (1023 if index == 1 else 0)


def figures(data, threshold):
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 3:
        raise MeasureError(f"{len(windows)} conversions, three expected")
    result, failures = {}, 0
    for index, window in enumerate(windows):
        code = result_codes(data, threshold, [0], window)[0]
        result[f"code{index}"] = code
        failures += not expected_ok(index, code)
    result["frac_code0"] = fractional_code(time, data["v(comp_out0)"], threshold, windows[0])
    result["failures"] = failures

    # vdd current over the mid-scale conversion, from its start edge
    start = windows[0][0] - PRAMP_COUNT * CLOCK_PERIOD
    stop = start + CONVERSION_COUNTS * CLOCK_PERIOD
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 100:
        raise MeasureError("too few points in the conversion")
    current = -data["i(vvdd)"]
    average = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    result["ivdd_avg_ua"] = average * 1e6
    return result


if __name__ == "__main__":
    main(figures)
