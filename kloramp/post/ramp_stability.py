# ---------------------------------------------------------------------------
# ramp_stability.py
# Pole damping of the ramp generator from its impedance
# ---------------------------------------------------------------------------

import numpy as np

from kloramp.measure import MeasureError, emit, read_wrdata, run_file

# Levels of ramp_int held by the bench, by the tag of their data file
LEVELS = {"0v50": 0.50, "1v10": 1.10, "1v70": 1.70}

FIT_LOW = 100e3
FIT_HIGH = 1e9
BAND_LOW = 1e6
BAND_HIGH = 500e6
ORDERS = range(8, 31, 2)
FIT_ERROR = 1e-4
ITERATIONS = 30

# A pole pair whose term never reaches this share of |Z| in the band is
# left out: the fit places such pairs where the data has no feature.
SIGNIFICANT = 0.02

# A real pole in the right half plane is scored as this damping ratio.
REAL_UNSTABLE = -1.0


# ---------------------------------------------------------------------------
# Rational fit
# ---------------------------------------------------------------------------

def _basis(s, poles):
    """Partial-fraction columns with a complex pair as two real columns."""
    columns = []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag != 0:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
            index += 2
        else:
            columns.append(1 / (s - pole))
            index += 1
    return np.array(columns).T


def _solve(matrix, target):
    """Least squares on the real and imaginary parts with scaled columns,
    because the columns span many decades."""
    real = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(real, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(real / scale, right, rcond=None)
    return solution / scale


def _pair_up(roots):
    """Real roots, then each complex root with its conjugate."""
    tolerance = 1e-9 * np.maximum(np.abs(roots), 1.0)
    real = roots[np.abs(roots.imag) <= tolerance].real
    upper = roots[roots.imag > tolerance]
    ordered = [complex(value) for value in np.sort(real)]
    for pole in sorted(upper, key=abs):
        ordered += [pole, np.conj(pole)]
    return np.array(ordered, dtype=complex)


def vector_fit(frequency, response, order, iterations=ITERATIONS):
    """Poles and fitted values of response(f) ~ sum r/(s - p) + d + e s.

    Relocation is left free on both sides of the imaginary axis, so an
    unstable pole stays unstable.
    """
    s = 2j * np.pi * np.asarray(frequency)
    response = np.asarray(response)
    weight = 1 / np.abs(response)
    low, high = np.log10(frequency[0]), np.log10(frequency[-1])
    omega = 2 * np.pi * np.logspace(low, high, order // 2)
    poles = np.array([value for w in omega for value in (-w / 100 + 1j * w, -w / 100 - 1j * w)])

    for _ in range(iterations):
        basis = _basis(s, poles)
        count = len(poles)
        matrix = np.hstack([basis, np.ones((len(s), 1)), s[:, None], -response[:, None] * basis])
        solution = _solve(matrix * weight[:, None], response * weight)
        sigma = solution[count + 2:]

        # zeros of sigma(s) are the new poles
        state = np.zeros((count, count))
        drive = np.zeros(count)
        index = 0
        while index < count:
            pole = poles[index]
            if pole.imag != 0:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                drive[index:index + 2] = [2, 0]
                index += 2
            else:
                state[index, index] = pole.real
                drive[index] = 1
                index += 1
        poles = _pair_up(np.linalg.eigvals(state - np.outer(drive, sigma)))

    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1)), s[:, None]])
    solution = _solve(matrix * weight[:, None], response * weight)
    fitted = matrix @ solution
    residues = []
    index = 0
    while index < len(poles):
        if poles[index].imag != 0:
            residues += [solution[index] + 1j * solution[index + 1]] * 2
            index += 2
        else:
            residues.append(solution[index])
            index += 1
    return poles, np.array(residues), fitted


def fit_poles(frequency, response, orders=ORDERS, limit=FIT_ERROR):
    """Fit of the lowest order whose largest relative error meets limit."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 20 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep is not increasing")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise MeasureError("impedance has zero or non-finite points")
    worst = np.inf
    for order in orders:
        poles, residues, fitted = vector_fit(frequency, response, order)
        error = float(np.max(np.abs(fitted - response) / np.abs(response)))
        if error <= limit:
            return poles, residues, order, error
        worst = min(worst, error)
    raise MeasureError(f"no rational fit within {limit:g}, best {worst:.2g}")


# ---------------------------------------------------------------------------
# Damping
# ---------------------------------------------------------------------------

def damping(frequency, response, poles, residues, low=BAND_LOW, high=BAND_HIGH):
    """Damping ratio and natural frequency of every significant pole in the
    band, a complex pair counted once."""
    s = 2j * np.pi * np.asarray(frequency)
    magnitude = np.abs(response)
    found = []
    for pole, residue in zip(poles, residues):
        if pole.imag < 0:
            continue
        natural = abs(pole) / (2 * np.pi)
        if not low <= natural <= high:
            continue
        if pole.imag > 0:
            term = residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
        else:
            term = residue / (s - pole)
        if np.max(np.abs(term) / magnitude) < SIGNIFICANT:
            continue
        if pole.imag > 0:
            ratio = -pole.real / abs(pole)
        else:
            ratio = 1.0 if pole.real < 0 else REAL_UNSTABLE
        found.append((float(ratio), float(natural)))
    return found


def level_figures(frequency, impedance):
    poles, residues, order, error = fit_poles(frequency, impedance)
    modes = damping(frequency, impedance, poles, residues)
    if not modes:
        # only real, stable poles in the band
        return {"zeta": 1.0, "mode_mhz": 0.0, "order": order, "fit_error": error}
    ratio, natural = min(modes)
    return {"zeta": ratio, "mode_mhz": natural / 1e6, "order": order, "fit_error": error}


def analyse(records):
    if set(records) != set(LEVELS):
        raise MeasureError(f"impedance at levels {sorted(records)}, expected {sorted(LEVELS)}")
    levels = {}
    for tag, record in records.items():
        try:
            frequency = np.asarray(record["frequency"])
            impedance = np.asarray(record["z_re"]) + 1j * np.asarray(record["z_im"])
        except KeyError as error:
            raise MeasureError(f"level {tag}: vector {error} missing") from None
        band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
        try:
            levels[tag] = level_figures(frequency[band], impedance[band])
        except MeasureError as error:
            raise MeasureError(f"level {tag}: {error}") from None
    worst = min(levels, key=lambda tag: levels[tag]["zeta"])
    figures = {
        "zeta_min": levels[worst]["zeta"],
        "zeta_mode_mhz": levels[worst]["mode_mhz"],
        "zeta_worst_level_v": LEVELS[worst],
    }
    figures |= {f"zeta_{tag}": levels[tag]["zeta"] for tag in LEVELS}
    figures["fit_error_max"] = max(level["fit_error"] for level in levels.values())
    return figures


def main():
    records = {tag: read_wrdata(run_file(f"ramp_z_{tag}.dat")) for tag in LEVELS}
    for name, value in analyse(records).items():
        emit(name, value, digits=4)


if __name__ == "__main__":
    main()
