# ---------------------------------------------------------------------------
# adc_test.py
# Test-bus codes against normal conversion, and test_out
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError
from kloramp.post.adc import column_results, main, ramp_windows

COLUMNS = 2
# settling allowed on test_out after each ramp start
SETTLE = 200e-9


def figures(data, threshold):
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 2:
        raise MeasureError(f"{len(windows)} conversions, two expected")
    # Codes from trip times tell a real difference from a trip that lands
    # near a clock edge and rounds apart in the two conversions.
    fractional, codes = zip(*(column_results(data, threshold, range(COLUMNS), window) for window in windows))
    normal, test = codes
    result = {"code_diff_lsb": float(max(abs(t - n) for t, n in zip(test, normal))),
              "frac_diff_lsb": float(max(abs(t - n) for t, n in zip(*reversed(fractional))))}
    for column in range(COLUMNS):
        result[f"code_normal{column}"] = normal[column]
        result[f"code_test{column}"] = test[column]
        result[f"frac_normal{column}"] = fractional[0][column]
        result[f"frac_test{column}"] = fractional[1][column]

    # test_out follows the ramp through the signal ramp of the test conversion
    dramp, dramp_end = windows[1][2], windows[1][3]
    inside = (time >= dramp + SETTLE) & (time <= dramp_end)
    if inside.sum() < 10:
        raise MeasureError("no points in the test-mode signal ramp")
    error = np.abs(data["v(test_out)"][inside] - data["v(ramp)"][inside])
    result["test_out_error_mv"] = float(np.max(error)) * 1e3
    return result


if __name__ == "__main__":
    main(figures)
