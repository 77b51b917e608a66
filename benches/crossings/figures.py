"""Figures of the crossing runs from the waveforms that their decks write."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.settle import read_values, seconds, settle_time  # noqa: E402
from benches.simulate import SimulationError, read_table  # noqa: E402

START_VOLTS = 3.0
RECOVERY_SECONDS = 20e-6


def parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise ValueError(f"SIGNOFF_{name.upper()} is not set")
    return value


def running_dvbe(folder):
    running = read_values(folder / "running.txt")
    if "dvbe" not in running or running.get("supply_current", 0) <= 0:
        raise ValueError("running.txt holds no running operating point")
    return running["dvbe"]


# SUPPLY DIP
def dip(folder):
    """Time after the source is back at 3.0 V until dVBE stays within 1 % of its running value."""
    vdd = float(parameter("vdd"))
    low = float(parameter("dip"))
    ramp_start = seconds(parameter("fall_start", "2u")) + seconds(parameter("fall", "1u")) + seconds(parameter("hold", "5u"))
    ramp = seconds(parameter("ramp", "1u"))
    if vdd < START_VOLTS:
        raise ValueError(f"the supply returns to {vdd} V, below {START_VOLTS} V")
    start = ramp_start + ramp * (START_VOLTS - low) / (vdd - low)

    times, dvbe, vdda, vbn, kick, vbp, vbu = read_table(folder / "dip.dat", 6)
    final = running_dvbe(folder)
    settle = settle_time(times, dvbe, start, final)
    # the ADC capacitors hold dVBE while the chopper is off, so this is no reading of the core
    before = [value for time, value in zip(times, dvbe) if time < start - ramp]
    print(f"vdda_min_v = {min(vdda):.4f}")
    print(f"dvbe_low_mv = {1000 * min(before):.4f}")
    print(f"dvbe_end_error_pct = {100 * (dvbe[-1] / final - 1):.4f}")
    print(f"vbn_min_v = {min(vbn):.4f}")
    print(f"kick_at_return_v = {kick[min(range(len(times)), key=lambda i: abs(times[i] - ramp_start))]:.4f}")
    if math.isinf(settle):
        raise ValueError(f"dVBE is still outside 1 % of {final * 1000:.4f} mV when the run ends")
    print(f"start_us = {start * 1e6:.4f}")
    print(f"recover_us = {settle * 1e6:.4f}")
    print(f"dip_misses = {int(settle > RECOVERY_SECONDS)}")


# LEVEL SHIFTER
SHIFTER_FIGURES = ("trip_vddd_v", "out_before_max", "outb_before_min", "rise_delay", "fall_delay",
                   "out_high", "out_low", "outb_low", "vddd_ua")
LEVEL_BAND = 0.1
TOGGLE_SECONDS = 100e-9


def measured(path, names):
    """Every named measure from an ngspice log; a missing or failed one is an error."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, _, rest = line.partition("=")
        words = rest.split()
        if _ and name.strip() in names and words:
            try:
                found[name.strip()] = float(words[0])
            except ValueError:
                raise ValueError(f"{path}: {name.strip()} reads {words[0]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def shifter(folder):
    """Power-up level while vddd is absent, toggle delays and levels, and the detector's trip point."""
    vdd = float(parameter("vdd"))
    vddd = float(parameter("vddd"))
    values = measured(folder / "run.log", SHIFTER_FIGURES)
    figures = {
        "trip_vddd_v": values["trip_vddd_v"],
        "out_before_vddd_pct": 100 * values["out_before_max"] / vdd,
        "outb_before_vddd_pct": 100 * (1 - values["outb_before_min"] / vdd),
        "rise_ns": 1e9 * values["rise_delay"],
        "fall_ns": 1e9 * values["fall_delay"],
        "out_high_pct": 100 * values["out_high"] / vdd,
        "out_low_pct": 100 * values["out_low"] / vdd,
        "outb_low_pct": 100 * values["outb_low"] / vdd,
        "vddd_ua": values["vddd_ua"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # defined while vddd is absent, full swing within 100 ns of each edge, release below the lowest vddd
    misses = []
    if figures["out_before_vddd_pct"] > 100 * LEVEL_BAND or figures["outb_before_vddd_pct"] > 100 * LEVEL_BAND:
        misses.append("outputs not held while vddd is absent")
    if max(figures["rise_ns"], figures["fall_ns"]) > 1e9 * TOGGLE_SECONDS or min(figures["rise_ns"], figures["fall_ns"]) <= 0:
        misses.append("toggle slower than 100 ns")
    if figures["out_high_pct"] < 100 * (1 - LEVEL_BAND) or max(figures["out_low_pct"], figures["outb_low_pct"]) > 100 * LEVEL_BAND:
        misses.append("outputs not within 10 % of a rail after toggling")
    if not 0 < figures["trip_vddd_v"] < vddd:
        misses.append(f"hold released at {figures['trip_vddd_v']:.3f} V, not below vddd {vddd} V")
    for miss in misses:
        print(f"shifter: {miss}", file=sys.stderr)
    print(f"shifter_misses = {len(misses)}")


# POWER SEQUENCE
CONTROL_LINES = ([f"ux{index}" for index in range(6)] + [f"uxb{index}" for index in range(6)] + ["sx", "sxb"]
                 + [f"seg{index}" for index in range(15)] + [f"segb{index}" for index in range(15)]
                 + [f"bin{index}" for index in range(5)] + [f"binb{index}" for index in range(5)])
JUDGED_VDDA = 1.5
EXCURSION_SECONDS = 100e-9


def longest_excursion(times, vdda, values):
    """Longest stretch, while vdda is 1.5 V or more, in which a line is further than 10 % of vdda from both rails."""
    longest, since = 0.0, None
    for time, rail, value in zip(times, vdda, values):
        outside = rail >= JUDGED_VDDA and LEVEL_BAND * rail < value < (1 - LEVEL_BAND) * rail
        if outside and since is None:
            since = time
        elif not outside and since is not None:
            longest, since = max(longest, time - since), None
    if since is not None:
        longest = max(longest, times[-1] - since)
    return longest


def sequence(folder):
    """Control lines at a rail throughout apart from their edges, and dVBE settled within 20 us of the reset release."""
    ramp = seconds(parameter("ramp"))
    delay = seconds(parameter("delay"))
    vdda_start = 1e-6 + max(-delay, 0.0)
    release = max(vdda_start, vdda_start + delay) + ramp + 1e-6

    times, dvbe, vdda, vddd, hold = read_table(folder / "sequence.dat", 4)
    final = running_dvbe(folder)
    settle = settle_time(times, dvbe, release, final)

    line_times, line_vdda, *lines = read_table(folder / "lines.dat", 1 + len(CONTROL_LINES))
    excursions = {name: longest_excursion(line_times, line_vdda, values) for name, values in zip(CONTROL_LINES, lines)}
    worst = max(excursions, key=excursions.get)
    print(f"release_us = {release * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"line_excursion_ns = {excursions[worst] * 1e9:.2f}")
    print(f"line_excursion_index = {CONTROL_LINES.index(worst)}")
    misses = 0
    if excursions[worst] > EXCURSION_SECONDS:
        print(f"sequence: {worst} stays between the rails for {excursions[worst] * 1e9:.0f} ns", file=sys.stderr)
        misses += 1
    if not settle <= 20e-6:
        print("sequence: dVBE is not within 1 % 20 us after the release", file=sys.stderr)
        misses += 1
    print(f"sequence_misses = {misses}")


# CLOCK RATE
WINDOWS = ((1, 6.49e-6, 6.99e-6), (2, 8.49e-6, 8.99e-6))
AGREEMENT_PCT = 0.02


def settled(folder):
    """Mean dVBE over the last 0.5 us of states 1 and 2, after checking that the sequencer is there."""
    vddd = float(parameter("vddd"))
    times, dvbe, vbe, *bits = read_table(folder / "clock.dat", 5)
    means = {}
    for state, start, end in WINDOWS:
        picked = [index for index, time in enumerate(times) if start <= time <= end]
        if len(picked) < 10:
            raise ValueError(f"only {len(picked)} points between {start * 1e6} and {end * 1e6} us")
        states = {sum((bits[bit][index] > vddd / 2) << bit for bit in range(3)) for index in picked}
        if states != {state}:
            raise ValueError(f"the sequencer shows states {sorted(states)} between {start * 1e6} and {end * 1e6} us, not {state}")
        # trapezoids, because the time steps are uneven
        area = sum((times[b] - times[a]) * (dvbe[a] + dvbe[b]) / 2 for a, b in zip(picked, picked[1:]))
        means[state] = area / (times[picked[-1]] - times[picked[0]])
    return means


def clock(folder):
    for state, value in settled(folder).items():
        print(f"state{state}_dvbe_mv = {1000 * value:.6f}")


def compare(fast, slow):
    """Settled dVBE of each state at 50 MHz against one state per 2 us clock period."""
    fast_means, slow_means = settled(fast), settled(slow)
    worst = 0.0
    for state in fast_means:
        difference = 100 * (fast_means[state] / slow_means[state] - 1)
        print(f"state{state}_difference_pct = {difference:.5f}")
        worst = max(worst, abs(difference))
    print(f"clock_worst_pct = {worst:.5f}")
    print(f"clock_misses = {int(worst > AGREEMENT_PCT)}")


# GROUND RETURN
READING_SHIFT_C = 0.05


def ground(folder):
    """Temperature read with the processor's load on the shared return against the reading without it."""
    from wastro import reading

    names = ("dvbe_idle_mv", "vbe_idle_mv", "ground_idle_mv", "dvbe_load_mv", "vbe_load_mv", "ground_load_mv")
    values = measured(folder / "run.log", names)
    idle = reading.temperature(reading.mu(values["vbe_idle_mv"], values["dvbe_idle_mv"]))
    loaded = reading.temperature(reading.mu(values["vbe_load_mv"], values["dvbe_load_mv"]))
    shift = loaded - idle
    print(f"ground_step_mv = {values['ground_load_mv'] - values['ground_idle_mv']:.4f}")
    print(f"reading_idle_c = {idle:.4f}")
    print(f"reading_shift_c = {shift:.5f}")
    print(f"ground_misses = {int(abs(shift) >= READING_SHIFT_C)}")


FIGURES = {"dip": dip, "shifter": shifter, "sequence": sequence, "clock": clock, "ground": ground}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one crossing run")
    parser.add_argument("kind", choices=sorted(FIGURES) + ["compare"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--fast", help="compare: run folder of the 50 MHz clock")
    parser.add_argument("--slow", help="compare: run folder of the 2 us clock")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "compare":
            if not (arguments.fast and arguments.slow):
                raise ValueError("compare needs --fast and --slow")
            compare(Path(arguments.fast), Path(arguments.slow))
        else:
            FIGURES[arguments.kind](Path(arguments.dir))
    except (OSError, ValueError, SimulationError) as error:
        print(f"{arguments.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
