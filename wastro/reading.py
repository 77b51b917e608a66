"""Temperature from the two voltages that the macro delivers."""

import math

from . import constants

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


def mu(vbe, dvbe, alpha=None):
    """The ratio alpha*dVBE / (VBE + alpha*dVBE) that the ADC forms."""
    alpha = constants.ALPHA if alpha is None else alpha
    if not (math.isfinite(vbe) and math.isfinite(dvbe)) or vbe <= 0 or dvbe <= 0:
        raise ValueError(f"a reading needs positive VBE and dVBE, got {vbe!r} and {dvbe!r}")
    return alpha * dvbe / (vbe + alpha * dvbe)


def temperature(ratio, coefficients=None):
    """Celsius from mu by the second-order map."""
    first, second, third = constants.MAP if coefficients is None else coefficients
    return first + second * ratio + third * ratio * ratio


def mu_at(celsius, coefficients=None):
    """The mu that the map turns into the given temperature (the root inside the map's range)."""
    first, second, third = constants.MAP if coefficients is None else coefficients
    if third == 0:
        return (celsius - first) / second
    root = math.sqrt(second * second - 4 * third * (first - celsius))
    candidates = [(-second + root) / (2 * third), (-second - root) / (2 * third)]
    return min(candidates, key=lambda value: abs(value - constants.MU_27))
