# ---------------------------------------------------------------------------
# adc_inl.py
# INL of five columns from one conversion
# ---------------------------------------------------------------------------

from kloramp.measure import MeasureError, endpoint_inl, full_scale
from kloramp.post.adc import code_errors, column_results, main, ramp_windows

LEVELS = (0.04, 0.25, 0.46, 0.67, 0.88)


def figures(data, threshold, levels=LEVELS):
    windows = ramp_windows(data["time"], data["v(int_rst)"], threshold, after=0.5e-6)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    fractional, integer = column_results(data, threshold, range(len(levels)), windows[0])
    result = {"inl_lsb": endpoint_inl(levels, fractional),
              "code_error_lsb": code_errors(integer, fractional),
              "full_scale_v": full_scale(levels, fractional)}
    for column, (frac, code) in enumerate(zip(fractional, integer)):
        result[f"frac_code{column}"] = frac
        result[f"code{column}"] = code
    return result


if __name__ == "__main__":
    main(figures)
