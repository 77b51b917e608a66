"""One-point trim: the code that makes the reading at 27 C read 27 C."""

import argparse
import math
import sys

from . import constants, reading

CODES = 512
TRIM_CELSIUS = 27.0


def gain(code):
    """Unit current as a multiple of I_ptat."""
    return 0.52 + code / 365.0


def predicted(vbe, dvbe, code_read, code):
    """VBE and dVBE that the same part would give at 27 C with another code."""
    scale = gain(code) / gain(code_read)
    vbe_new = vbe + constants.N_VT_27 * math.log(scale) + (scale - 1) * constants.VBE_SERIES_27 * gain(code_read) / gain(constants.CODE_READ)
    dvbe_new = dvbe + (scale - 1) * constants.DVBE_SERIES_27 * gain(code_read) / gain(constants.CODE_READ)
    return vbe_new, dvbe_new


def code_for(vbe, dvbe, code_read=None):
    """The trim code for one reading (six-state means of vbe and vbe5 - vbe) at 27 C."""
    code_read = constants.CODE_READ if code_read is None else code_read
    reading.mu(vbe, dvbe)  # rejects a garbled reading
    return int(round(solve(vbe, dvbe, code_read, -0.5, CODES - 0.5)))


def solve(vbe, dvbe, code_read, low, high):
    """The code between low and high, not rounded, at which the predicted reading is 27 C."""
    target = reading.mu_at(TRIM_CELSIUS)

    def error(code):
        return reading.mu(*predicted(vbe, dvbe, code_read, code)) - target

    if error(low) * error(high) > 0:
        side = "highest" if error(high) > 0 else "lowest"
        raise ValueError(f"the reading VBE={vbe:.6f} V dVBE={dvbe:.6f} V needs a code beyond the {side} one")
    for _ in range(60):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def code_from_readings(read):
    """Production trim at 27 C: a reading at the nominal code, then a second one at the code it picks.

    read(code) returns the six-state means (VBE, dVBE) with that code applied. The prediction from
    the nominal code misses DAC nonlinearity and mismatch at codes far from it, so the final code
    comes from the second reading, which is only a few codes away.
    """
    first = code_for(*read(constants.CODE_READ))
    return first, code_for(*read(first), code_read=first)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from one reading at 27 C")
    parser.add_argument("--vbe", type=float, required=True, help="six-state mean of vbe - vss_sense, V")
    parser.add_argument("--dvbe", type=float, required=True, help="six-state mean of vbe5 - vbe, V")
    parser.add_argument("--code-read", type=int, default=None, help="code at which the reading was taken")
    arguments = parser.parse_args(argv)
    try:
        print(code_for(arguments.vbe, arguments.dvbe, arguments.code_read))
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
