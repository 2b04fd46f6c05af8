# ---------------------------------------------------------------------------
# adc_startup.py
# First conversion after power-up and multiplexer leakage
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError
from kloramp.post.adc import LSB, MID_SCALE, main, ramp_windows, result_codes

# supplies settled and reset released by then
POWER_UP_END = 4e-6


def figures(data, threshold):
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=POWER_UP_END)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    code = result_codes(data, threshold, [0], windows[0])[0]
    ramp_up = time <= POWER_UP_END
    if ramp_up.sum() < 10:
        raise MeasureError("no points during the supply ramp")
    return {"code": code,
            "code_ratio": code / (MID_SCALE / LSB),
            "mux_peak_ua": float(np.max(np.abs(data["i(vitb0)"][ramp_up]))) * 1e6}


if __name__ == "__main__":
    main(figures)
