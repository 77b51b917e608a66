import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
NOMINAL = 27.0
UNITS = 6
SEGMENTS = 15
READING_WEIGHT = 30.0
BITS = 5

SCALARS = ["K0", "I_PTAT", "I_TC1", "I_TC2", "NF", "TNF", "IS_X", "IS_Y", "XTI", "EG", "RSIL_X", "RSIL_Y",
           "RSIL_TC1", "RSIL_TC2", "RPPD_X", "RPPD_Y", "RPPD_TC1", "RPPD_TC2"]


class FitError(ValueError):
    pass


# DEM AND DAC LINES
def unit_lines(state):
    """unit_x bits and side_x of a DEM state, as the sequencer drives them."""
    single = [index == state for index in range(UNITS)]
    if state % 2:
        return [not bit for bit in single], False
    return single, True


def dac_lines(code):
    segments = code >> 5
    return [index < segments for index in range(SEGMENTS)], [bool(code >> bit & 1) for bit in range(BITS)]


def names():
    return (SCALARS + [f"SEGMENT_WEIGHT_{index}" for index in range(SEGMENTS)]
            + [f"BINARY_WEIGHT_{bit}" for bit in range(BITS)] + [f"UNIT_MISMATCH_{index}" for index in range(UNITS)]
            + [f"UNIT_MISMATCH_VT_{index}" for index in range(UNITS)])


# MODEL EQUATIONS
# The same equations as rtl/wastro_model.sv, for the fit's residuals and the tests.
def gain(parameters, code):
    segment, binary = dac_lines(code)
    total = parameters["K0"]
    total += sum(parameters[f"SEGMENT_WEIGHT_{index}"] for index, on in enumerate(segment) if on)
    total += sum(parameters[f"BINARY_WEIGHT_{bit}"] for bit, on in enumerate(binary) if on)
    return total


def unit_current(parameters, code, celsius):
    delta = np.asarray(celsius, float) - NOMINAL
    ratio = (np.asarray(celsius, float) + KELVIN) / (NOMINAL + KELVIN)
    shape = 1 + parameters["I_TC1"] * delta + parameters["I_TC2"] * delta ** 2
    return gain(parameters, code) * parameters["I_PTAT"] * ratio * shape


def junction(parameters, current, saturation, celsius):
    kelvin = np.asarray(celsius, float) + KELVIN
    ratio = kelvin / (NOMINAL + KELVIN)
    thermal = BOLTZMANN_OVER_Q * kelvin
    ideality = parameters["NF"] * (1 + parameters["TNF"] * (kelvin - NOMINAL - KELVIN))
    log_is = math.log(saturation) + (parameters["XTI"] * np.log(ratio) - parameters["EG"] / thermal * (1 - ratio)) / parameters["NF"]
    return ideality * thermal * (np.log(current) - log_is)


def resistance(parameters, name, side, celsius):
    delta = np.asarray(celsius, float) - NOMINAL
    return parameters[f"{name}_{side}"] * (1 + parameters[f"{name}_TC1"] * delta + parameters[f"{name}_TC2"] * delta ** 2)


def mismatch(parameters, index, celsius):
    """A unit's relative error: a constant part and a threshold part that falls as 1/T."""
    cold = (NOMINAL + KELVIN) / (np.asarray(celsius, float) + KELVIN) - 1
    return parameters[f"UNIT_MISMATCH_{index}"] + parameters[f"UNIT_MISMATCH_VT_{index}"] * cold


def taps(parameters, code, state, celsius):
    """x, xm, y, ym against the emitters for one DEM state."""
    unit_x, _ = unit_lines(state)
    unit = unit_current(parameters, code, celsius)
    share_x = sum(1 + mismatch(parameters, index, celsius) for index in range(UNITS) if unit_x[index])
    share_y = sum(1 + mismatch(parameters, index, celsius) for index in range(UNITS) if not unit_x[index])
    found = {}
    for side, share in (("X", share_x), ("Y", share_y)):
        current = unit * share
        lower = junction(parameters, current, parameters[f"IS_{side}"], celsius) + current * resistance(parameters, "RPPD", side, celsius)
        found[side.lower()] = lower + current * resistance(parameters, "RSIL", side, celsius)
        found[side.lower() + "m"] = lower
    return found


def outputs(parameters, code, state, celsius):
    """vbe and vbe5 through the chopper."""
    found = taps(parameters, code, state, celsius)
    if unit_lines(state)[1]:
        return found["x"], found["ym"]
    return found["y"], found["xm"]


def six_state_means(parameters, code, celsius):
    pairs = [outputs(parameters, code, state, celsius) for state in range(UNITS)]
    vbe = sum(pair[0] for pair in pairs) / UNITS
    return vbe, sum(pair[1] for pair in pairs) / UNITS - vbe


# FIT
def least_squares(matrix, right):
    matrix = np.asarray(matrix, float)
    right = np.asarray(right, float)
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(right))):
        raise FitError("the fit was handed a value that is not finite")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError("a fitted quantity has no data")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, right, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"the data fix only {rank} of {matrix.shape[1]} unknowns")
    return solution / scale


def dac_fit(codes, currents, code_read, gain_read):
    """K0 and the weights from the unit current against code at 27 C, in units of I_PTAT."""
    codes = np.asarray(codes, int)
    currents = np.asarray(currents, float)
    if np.any(currents <= 0):
        raise FitError("a unit current in the code sweep is not positive")
    matches = np.flatnonzero(codes == code_read)
    if not len(matches):
        raise FitError(f"the code sweep misses code {code_read}")
    i_ptat = currents[matches[0]] / gain_read
    matrix = [[1.0] + [float(on) for on in sum(dac_lines(int(code)), [])] for code in codes]
    solution = least_squares(matrix, currents / i_ptat)
    fitted = np.asarray(matrix) @ solution
    parameters = {"I_PTAT": i_ptat, "K0": solution[0]}
    parameters |= {f"SEGMENT_WEIGHT_{index}": solution[1 + index] for index in range(SEGMENTS)}
    parameters |= {f"BINARY_WEIGHT_{bit}": solution[1 + SEGMENTS + bit] for bit in range(BITS)}
    return parameters, float(np.max(np.abs(fitted - currents / i_ptat)))


def unit_shares(drop_x, drop_y):
    """Unit currents times Rsil of side X, and Rsil_Y / Rsil_X, from the six states' rsil drops."""
    matrix = np.array([unit_lines(state)[0] for state in range(UNITS)], float)
    products = np.linalg.solve(matrix, np.asarray(drop_x, float))
    sums_y = (1 - matrix) @ products
    ratio = float(np.dot(sums_y, drop_y) / np.dot(sums_y, sums_y))
    return products, ratio


def fit(temps, sweeps, code_sweep, code_read, gain_read):
    """Fit every parameter.

    temps: Celsius of the sweep points. sweeps: {(code, state): {"x", "xm", "y", "ym", "unit"}} with one
    value per temperature, taps against the emitters and the replica unit current. code_sweep: (codes,
    unit currents) at 27 C. The code_read sweeps must hold all six states; other codes need states 0 and 1.
    """
    temps = np.asarray(temps, float)
    if len(temps) < 4:
        raise FitError("the fit needs at least four temperatures")
    for state in range(UNITS):
        if (code_read, state) not in sweeps:
            raise FitError(f"no sweep of state {state} at code {code_read}")
    for key, sweep in sweeps.items():
        for name in ("x", "xm", "y", "ym", "unit"):
            values = np.asarray(sweep.get(name, []), float)
            if values.shape != temps.shape or not np.all(np.isfinite(values)):
                raise FitError(f"sweep {key} has no proper {name}")
    delta = temps - NOMINAL
    kelvin = temps + KELVIN
    ratio = kelvin / (NOMINAL + KELVIN)
    thermal = BOLTZMANN_OVER_Q * kelvin

    # DAC AND UNIT CURRENT
    parameters, dac_residual = dac_fit(*code_sweep, code_read, gain_read)
    # The shape comes from the reading code alone, because the DAC's own mismatch drifts with temperature
    # and the trimmed code lies near it.
    shape = np.asarray(sweeps[(code_read, 0)]["unit"]) / (gain(parameters, code_read) * parameters["I_PTAT"] * ratio)
    offset, first, second = least_squares([[1.0, d, d * d] for d in delta], shape)
    parameters["I_PTAT"] *= offset
    parameters["I_TC1"] = first / offset
    parameters["I_TC2"] = second / offset

    # UNIT MISMATCH AND RSIL
    # Every side's rsil drop is a sum of unit currents, so the six states give each unit against the others.
    errors = np.zeros((len(temps), UNITS))
    for point in range(len(temps)):
        drop_x = [sweeps[(code_read, state)]["x"][point] - sweeps[(code_read, state)]["xm"][point] for state in range(UNITS)]
        drop_y = [sweeps[(code_read, state)]["y"][point] - sweeps[(code_read, state)]["ym"][point] for state in range(UNITS)]
        products, _ = unit_shares(drop_x, drop_y)
        if np.any(products <= 0):
            raise FitError(f"a unit carries no current at {temps[point]} C")
        errors[point] = products / products.mean() - 1
    cold = (NOMINAL + KELVIN) / kelvin - 1
    for index in range(UNITS):
        constant, threshold = least_squares([[1.0, value] for value in cold], errors[:, index])
        parameters[f"UNIT_MISMATCH_{index}"] = float(constant)
        parameters[f"UNIT_MISMATCH_VT_{index}"] = float(threshold)

    currents = {}
    for code, state in sweeps:
        unit_x, _ = unit_lines(state)
        unit = np.asarray(sweeps[(code, state)]["unit"], float)
        shares = [1 + mismatch(parameters, index, temps) for index in range(UNITS)]
        currents[(code, state, "X")] = unit * sum(share for share, bit in zip(shares, unit_x) if bit)
        currents[(code, state, "Y")] = unit * sum(share for share, bit in zip(shares, unit_x) if not bit)

    # The replica and the units drift apart with the code when they mismatch, so the reading code's
    # points are held nearly exact and the other codes mainly set NF(T) against rppd.
    keys = sorted(sweeps)
    weights = np.array([READING_WEIGHT if code == code_read else 1.0 for code, _ in keys])

    def side_values(side, point):
        current = np.array([currents[(code, state, side)][point] for code, state in keys])
        upper = np.array([sweeps[(code, state)][side.lower()][point] for code, state in keys])
        lower = np.array([sweeps[(code, state)][side.lower() + "m"][point] for code, state in keys])
        return current, upper, lower

    rsil = {"X": np.zeros(len(temps)), "Y": np.zeros(len(temps))}
    for side in ("X", "Y"):
        for point in range(len(temps)):
            current, upper, lower = side_values(side, point)
            weighted = current * weights
            rsil[side][point] = np.dot(weighted, weights * (upper - lower)) / np.dot(weighted, weighted)
    parameters |= temperature_coefficients("RSIL", rsil, delta)

    # JUNCTIONS AND RPPD
    # Per temperature, the lower taps give NF(T) Vt, each side's intercept and its rppd.
    def junction_rows(point, slope=None):
        matrix, right = [], []
        for column, side in enumerate(("X", "Y")):
            current, _, lower = side_values(side, point)
            for value, tap, weight in zip(current, lower, weights):
                row = [0.0] * 4
                row[column] = weight
                row[2 + column] = weight * value
                if slope is None:
                    matrix.append([weight * math.log(value)] + row)
                    right.append(weight * tap)
                else:
                    matrix.append(row)
                    right.append(weight * (tap - slope * math.log(value)))
        return matrix, right

    slopes = np.array([least_squares(*junction_rows(point))[0] for point in range(len(temps))])
    nf, nf_tnf = least_squares([[1.0, d] for d in delta], slopes / thermal)
    parameters["NF"] = nf
    parameters["TNF"] = nf_tnf / nf
    slope = nf * (1 + parameters["TNF"] * delta) * thermal

    intercepts = {"X": [], "Y": []}
    rppd = {"X": np.zeros(len(temps)), "Y": np.zeros(len(temps))}
    for point in range(len(temps)):
        intercept_x, intercept_y, rppd["X"][point], rppd["Y"][point] = least_squares(*junction_rows(point, slope[point]))
        intercepts["X"].append(intercept_x)
        intercepts["Y"].append(intercept_y)
    parameters |= temperature_coefficients("RPPD", rppd, delta)

    # SATURATION CURRENT AGAINST TEMPERATURE
    # -intercept / (NF(T) Vt) = ln IS + (XTI ln(T/T0) - EG (1 - T/T0) / Vt) / NF
    matrix, right = [], []
    for column, side in enumerate(("X", "Y")):
        for point in range(len(temps)):
            row = [0.0, 0.0, np.log(ratio[point]) / nf, -(1 - ratio[point]) / thermal[point] / nf]
            row[column] = 1.0
            matrix.append(row)
            right.append(-intercepts[side][point] / slope[point])
    log_x, log_y, xti, eg = least_squares(matrix, right)
    parameters |= {"IS_X": math.exp(log_x), "IS_Y": math.exp(log_y), "XTI": xti, "EG": eg}

    missing = [name for name in names() if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    return parameters, {"dac_residual": dac_residual}


def temperature_coefficients(name, values, delta):
    """Value at 27 C for each side, and first and second order coefficients shared by the sides."""
    fitted = {}
    normalised = []
    for side in ("X", "Y"):
        constant, first, second = least_squares([[1.0, d, d * d] for d in delta], values[side])
        if constant <= 0:
            raise FitError(f"{name} of side {side} fits to {constant:.4g} Ohm")
        fitted[f"{name}_{side}"] = constant
        normalised.append((first / constant, second / constant))
    fitted[f"{name}_TC1"] = sum(pair[0] for pair in normalised) / 2
    fitted[f"{name}_TC2"] = sum(pair[1] for pair in normalised) / 2
    return fitted


def residuals(parameters, temps, sweeps, code_read):
    """Worst model error, V: of any tap at the reading code and at the other codes, and of the six-state
    means of vbe and dVBE at the reading code."""
    worst = {"tap": 0.0, "far_tap": 0.0, "vbe": 0.0, "dvbe": 0.0}
    for (code, state), sweep in sweeps.items():
        found = taps(parameters, code, state, temps)
        key = "tap" if code == code_read else "far_tap"
        for name in ("x", "xm", "y", "ym"):
            worst[key] = max(worst[key], float(np.max(np.abs(found[name] - np.asarray(sweep[name])))))
    measured = [outputs_of(sweeps[(code_read, state)], state) for state in range(UNITS)]
    vbe = sum(pair[0] for pair in measured) / UNITS
    dvbe = sum(pair[1] for pair in measured) / UNITS - vbe
    model_vbe, model_dvbe = six_state_means(parameters, code_read, temps)
    worst["vbe"] = float(np.max(np.abs(model_vbe - vbe)))
    worst["dvbe"] = float(np.max(np.abs(model_dvbe - dvbe)))
    return worst


def outputs_of(sweep, state):
    if unit_lines(state)[1]:
        return np.asarray(sweep["x"]), np.asarray(sweep["ym"])
    return np.asarray(sweep["y"]), np.asarray(sweep["xm"])


# PARAMETER FILE
def write_parameters(path, parameters):
    lines = [f"{name} {float(parameters[name])!r}" for name in names()]
    path.write_text("\n".join(lines) + "\n")
    return path
