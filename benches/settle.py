"""Start-up figure: how long after the supply reaches 3.0 V dVBE takes to stay within 1 % of its running value."""

import argparse
import math
import os
import sys
from pathlib import Path

from .simulate import SimulationError, read_table

START_VOLTS = 3.0
BAND = 0.01
CURRENT_BAND = 0.05


def start_time(ramp, vdd):
    """When the source itself reaches 3.0 V, from its own ramp time and final value.

    A crossing on the pin is never used, because a supply that ends at exactly 3.0 V
    behind any source resistance never crosses it.
    """
    if not (ramp > 0 and vdd >= START_VOLTS):
        raise ValueError(f"the supply ramps to {vdd} V in {ramp} s, so it never reaches {START_VOLTS} V")
    return ramp * START_VOLTS / vdd


def settle_time(times, values, start, final, band=BAND):
    """Time after start until values stay within band of final; 0 when already inside at start."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs matching time and value columns with two points or more")
    if not final or not math.isfinite(final):
        raise ValueError(f"the final value {final!r} is no reference")
    if times[-1] <= start:
        raise ValueError(f"the waveform ends at {times[-1]} s, before the start at {start} s")
    limit = abs(final) * band
    last_outside = None
    for time, value in zip(times, values):
        if not math.isfinite(value):
            raise ValueError(f"the waveform holds {value} at {time} s")
        if time >= start and abs(value - final) > limit:
            last_outside = time
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        return math.inf
    return last_outside - start


def read_values(path):
    """name = number lines that the deck echoed."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if _:
            found[name.strip()] = float(value)
    return found


def judge(folder, ramp, vdd):
    times, dvbe, supply_current = read_table(folder / "startup.dat", 2)
    running = read_values(folder / "running.txt")
    for name in ("dvbe", "supply_current"):
        if name not in running:
            raise ValueError(f"running.txt has no {name}: the running operating point was not written")
    if running["supply_current"] <= 0:
        raise ValueError("the running operating point draws no supply current, so it is not the running state")

    # the run must end where the running operating point is
    if abs(dvbe[-1] - running["dvbe"]) > BAND * abs(running["dvbe"]):
        raise ValueError(f"dVBE ends at {dvbe[-1]:.6g} V against {running['dvbe']:.6g} V when running: the macro did not start")
    if abs(supply_current[-1] - running["supply_current"]) > CURRENT_BAND * running["supply_current"]:
        raise ValueError(f"the supply current ends at {supply_current[-1]:.4g} A against {running['supply_current']:.4g} A when running")

    start = start_time(ramp, vdd)
    return settle_time(times, dvbe, start, running["dvbe"]), start


def seconds(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = word.strip().lower().rstrip("s")
    return float(word[:-1]) * scales[word[-1]] if word and word[-1] in scales else float(word)


def main(argv=None):
    parser = argparse.ArgumentParser(description="settle time of a start-up run")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ramp", default=os.environ.get("SIGNOFF_RAMP"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.ramp is None or arguments.vdd is None:
            raise ValueError("the ramp and the supply are needed (SIGNOFF_RAMP and SIGNOFF_VDD)")
        settle, start = judge(Path(arguments.dir), seconds(arguments.ramp), float(arguments.vdd))
    except (OSError, ValueError, SimulationError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"start_us = {start * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
