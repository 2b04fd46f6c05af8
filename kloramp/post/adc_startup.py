# ---------------------------------------------------------------------------
# adc_startup.py
# First conversion after power-up and multiplexer leakage
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, crossings, first_crossing
from kloramp.post.adc import LSB, MID_SCALE, main, ramp_windows, result_codes

# supplies settled and reset released by then
POWER_UP_END = 4e-6

# Auto-zero is open once az_h at the far column is below a tenth of vdd, and
# the ramp has turned once the bus is 0.1 mV below its peak at the end of PRE.
AZ_OPEN_SHARE = 0.1
TURN_V        = 0.1e-3
TURN_SEARCH   = 300e-9


def az_margin(time, int_rst, az_h, bus, vdd, threshold, after):
    """Time from auto-zero opening at the far column to the ramp turning at
    the end of the first PRE after the given instant (s)."""
    pre = [t for t in crossings(time, int_rst, threshold, "fall") if t > after]
    if not pre:
        raise MeasureError("no PRE ramp in the record")
    pre_end = first_crossing(time, int_rst, threshold, "rise", pre[0])
    search = (time >= pre_end - TURN_SEARCH) & (time <= pre_end + TURN_SEARCH)
    if search.sum() < 10:
        raise MeasureError("too few points round the end of PRE")
    peak_index = int(np.flatnonzero(search)[np.argmax(bus[search])])
    turn = first_crossing(time, bus, bus[peak_index] - TURN_V, "fall", time[peak_index])
    level = AZ_OPEN_SHARE * float(np.interp(pre_end, time, vdd))
    opened = first_crossing(time, az_h, level, "fall", pre[0], turn + TURN_SEARCH)
    return turn - opened


def figures(data, threshold):
    time = data["time"]
    windows = ramp_windows(time, data["v(int_rst)"], threshold, after=POWER_UP_END)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} conversions, one expected")
    code = result_codes(data, threshold, [0], windows[0])[0]
    ramp_up = time <= POWER_UP_END
    if ramp_up.sum() < 10:
        raise MeasureError("no points during the supply ramp")
    margin = az_margin(time, data["v(int_rst)"], data["v(xadc.az_h)"], data["v(ramp)"],
                       data["v(vdd)"], threshold, POWER_UP_END)
    return {"code": code,
            "code_ratio": code / (MID_SCALE / LSB),
            "mux_peak_ua": float(np.max(np.abs(data["i(vitb0)"][ramp_up]))) * 1e6,
            "az_margin_ns": margin * 1e9}


if __name__ == "__main__":
    main(figures)
