# ---------------------------------------------------------------------------
# adc_cds.py
# Code shift for a moved column reset level
# ---------------------------------------------------------------------------

from kloramp.measure import MeasureError
from kloramp.post.adc import column_results, main, ramp_windows

# column 0 at the nominal reset level, 1 and 2 moved by +100 mV and -100 mV
SHIFTED = (1, 2)


def figures(data, threshold):
    windows = ramp_windows(data["time"], data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    fractional, integer = column_results(data, threshold, range(3), windows[0])
    shifts = [abs(fractional[column] - fractional[0]) for column in SHIFTED]
    result = {"shift_lsb": max(shifts)}
    for column in range(3):
        result[f"frac_code{column}"] = fractional[column]
        result[f"code{column}"] = integer[column]
    return result


if __name__ == "__main__":
    main(figures)
