"""Noise figures of one run of benches/noise.sp: vbe, dVBE and the reading, split by where each part goes."""

import math
import os
import sys
from collections import defaultdict
from pathlib import Path

STATES = 6
ROTATION_S = 12e-6             # six states of 2 us
TRIM_NOISE_C = 0.005           # 3 sigma of the averaged trim reading
LOW_BAND_HZ = 100              # top of the band that sets the flicker level
FLICKER_MARKS = ("flicker", "1overf", "1/f")
POLY_MARKS = ("body thermal noise", "resistance thermal noise")
CANCELLED_BLOCKS = ("xarray", "xchopper")
LOOP_BLOCKS = ("xbias", "xopamp", "xstartup")


def read_raw(path):
    """Name and value of every vector in a one-point ASCII rawfile."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        stop = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise ValueError(f"{path} is no ASCII rawfile")
    names = [line.split("\t")[2] for line in lines[start + 1:stop]]
    values = [float(line.split()[-1]) for line in lines[stop + 1:] if line.strip()]
    if len(names) != len(values) or not names:
        raise ValueError(f"{path} holds {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


def sources(path):
    """Each noise source's integrated output noise (V rms), without the device totals.

    The totals that ngspice gives an OSDI device are wrong, while its sources add up to the
    circuit's total, so only the sources are kept and the sum is checked against the total.
    """
    found = read_raw(path)
    total = found.pop("v(onoise_total)", None)
    if total is None:
        raise ValueError(f"{path} holds no onoise_total")
    entries = {name[len("v(onoise_total_"):-1]: value for name, value in found.items()
               if name.startswith("v(onoise_total_")}
    names = sorted(entries)
    devices = {name for index, name in enumerate(names)
               if any(other.startswith(name + "_") or other.startswith(name + " ") for other in names[index + 1:index + 40])}
    leaves = {name: value for name, value in entries.items() if name not in devices}
    summed = math.sqrt(sum(value * value for value in leaves.values()))
    if not math.isfinite(summed) or abs(summed - total) > 1e-3 * total:
        raise ValueError(f"{path}: the sources add up to {summed:.4g} V against a total of {total:.4g} V")
    return total, leaves


def block(name):
    parts = name.split(".")
    return parts[2] if len(parts) > 2 and parts[1] == "xdut" else "bench"


def split(leaves):
    """Mean-square noise by where it goes: flicker that the six-state mean cancels, flicker it keeps, white."""
    power = defaultdict(float)
    for name, value in leaves.items():
        flicker = any(mark in name for mark in FLICKER_MARKS)
        owner = block(name)
        if flicker and owner in CANCELLED_BLOCKS:
            power["cancelled"] += value * value
        elif flicker:
            power["kept_flicker"] += value * value
        else:
            power["white"] += value * value
        if owner in LOOP_BLOCKS:
            power["loop"] += value * value
        elif owner == "xdac":
            power["dac"] += value * value
        if any(mark in name for mark in POLY_MARKS):
            power["poly"] += value * value
    return power


def averaged(white, flicker_level, rotations):
    """Mean-square noise of a mean over rotations: white over the count, 1/f flicker from 1 Hz up to
    half the averaging rate kept whole."""
    corner = 1 / (2 * rotations * ROTATION_S)
    return white / rotations + flicker_level * math.log(max(corner, 1.0))


def trim_rotations(white, flicker_level):
    """Fewest rotations whose mean holds 3 sigma under the trim's noise allowance."""
    limit = (TRIM_NOISE_C / 3) ** 2
    high = 1
    while averaged(white, flicker_level, high) > limit:
        high *= 2
        if high > 1 << 24:
            raise ValueError("no count of rotations brings the trim reading's noise under its allowance")
    low = high // 2
    while high - low > 1:
        middle = (low + high) // 2
        if averaged(white, flicker_level, middle) > limit:
            low = middle
        else:
            high = middle
    return high


def figures(folder):
    found = {}
    for output in ("vbe", "dvbe"):
        worst = None
        for state in range(STATES):
            total, leaves = sources(folder / f"noise_{output}_{state}.raw")
            power = split(leaves)
            if worst is None or total > worst[0]:
                worst = (total, power)
        total, power = worst
        found[f"{output}_noise_uv"] = 1e6 * total
        found[f"{output}_cancelled_uv"] = 1e6 * math.sqrt(power["cancelled"])
        found[f"{output}_kept_uv"] = 1e6 * math.sqrt(power["kept_flicker"] + power["white"])
        found[f"{output}_loop_uv"] = 1e6 * math.sqrt(power["loop"])
        found[f"{output}_dac_uv"] = 1e6 * math.sqrt(power["dac"])
        found[f"{output}_poly_uv"] = 1e6 * math.sqrt(power["poly"])

    # One reading weights each state 1/6. White noise is independent from state to state, the
    # array's flicker is cancelled by the rotation, and the kept flicker is the same in every state.
    white = 0.0
    kept = 0.0
    flicker_level = 0.0
    for state in range(STATES):
        _, leaves = sources(folder / f"noise_reading_{state}.raw")
        power = split(leaves)
        white += power["white"] / STATES ** 2
        kept += math.sqrt(power["kept_flicker"]) / STATES
        _, low = sources(folder / f"noise_reading_low_{state}.raw")
        flicker_level += math.sqrt(split(low)["kept_flicker"] / math.log(LOW_BAND_HZ)) / STATES
    found["reading_noise_mc"] = 1e3 * math.sqrt(white + kept * kept)
    found["reading_kept_flicker_mc"] = 1e3 * kept

    rotations = trim_rotations(white, flicker_level ** 2)
    found["trim_rotations"] = rotations
    found["trim_average_ms"] = 1e3 * rotations * ROTATION_S
    found["trim_noise_mc"] = 3e3 * math.sqrt(averaged(white, flicker_level ** 2, rotations))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
