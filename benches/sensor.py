"""Whole-macro reading: trim at 27 C from two readings, then read at the run's temperature."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from wastro import reading, trim

from . import simulate

STATE_SECONDS = 2e-6
WINDOW_SECONDS = 0.5e-6
STOP_SECONDS = 18.2e-6
STATES = 6


def bench(temp, code, corner):
    """The deck body: the macro with its logic, clocked so that each DEM state lasts 2 us."""
    vddd = corner["vddd"]
    trim_bits = [(code >> bit) & 1 for bit in range(9)]
    lines = [f".temp {temp}", f'.include "{simulate.ROOT / "spice/wastro.spice"}"', "",
             "* SUPPLIES",
             "* 1 Ohm sources with the rails' decoupling",
             f"vsupply supply 0 dc {corner['vdd']}", "rsupply supply vdda 1", "cdecouple vdda vss 100p",
             f"vlogic logic_supply 0 dc {vddd}", "rlogic logic_supply vddd 1", "cdecouple_logic vddd vss 100p",
             "vground vss 0 0", "",
             "* MACRO",
             "xdut vdda vddd vss clk rst_n step " + " ".join(f"trim{bit}" for bit in range(9))
             + " state0 state1 state2 first vbe vbe5 vss_sense wastro", "",
             "* ADC SAMPLING CAPACITORS",
             "xadc1 vbe vss cap_cmim w=40u l=25u m=1", "xadc2 vbe5 vss cap_cmim w=40u l=25u m=1", "",
             "* CONTROLLER OUTPUTS",
             "* One state per clock period with step held high; 0.2 ns edges through 100 Ohm.",
             f"vclk clk_drive 0 pulse(0 {vddd} 1u 0.2n 0.2n 0.9996u 2u)", "rclk clk_drive clk 100",
             f"vreset reset_drive 0 pwl(0 0 0.5u 0 0.5002u {vddd})", "rreset reset_drive rst_n 100",
             f"vstep step_drive 0 dc {vddd}", "rstep step_drive step 100"]
    for bit, value in enumerate(trim_bits):
        lines += [f"vtrim{bit} trim{bit}_drive 0 dc {vddd * value}", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    lines += ["", "* DEM STATE SAMPLING LOADS", *(f"xload{bit} state{bit} vss cap_cmim w=5u l=5u m=1" for bit in range(3)), "",
              ".control", "set num_threads=1", f"tran 5n {STOP_SECONDS}",
              "wrdata sensor.dat v(vbe) v(vbe5) v(vss_sense) v(state0) v(state1) v(state2)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_states(columns, vddd):
    """Six-state means of VBE and dVBE from the last 0.5 us of each state, and the whole-rotation mean of dVBE."""
    times, vbe, vbe5, sense, *bits = columns
    states = [sum((value > vddd / 2) << index for index, value in enumerate(values)) for values in zip(*bits)]

    # state boundaries
    starts = [0]
    for index in range(1, len(states)):
        if states[index] != states[index - 1]:
            starts.append(index)
    spans = [(states[start], times[start], times[end - 1]) for start, end in zip(starts, starts[1:] + [len(states)])]
    rotation = [span for span in spans[1:] if span[2] - span[1] >= STATE_SECONDS - 0.05e-6]
    if [span[0] for span in rotation[:STATES]] != [1, 2, 3, 4, 5, 0]:
        raise simulate.SimulationError(f"the sequencer did not run 1, 2, 3, 4, 5, 0 in 2 us states: {[(s, round(a * 1e6, 3)) for s, a, _ in spans]}")
    rotation = rotation[:STATES]

    per_state = {}
    for state, start, end in rotation:
        picked = [index for index, time in enumerate(times) if end - WINDOW_SECONDS <= time <= end]
        if len(picked) < 5:
            raise simulate.SimulationError(f"state {state} has only {len(picked)} samples in its window")
        per_state[state] = (sum(vbe[i] - sense[i] for i in picked) / len(picked),
                            sum(vbe5[i] - vbe[i] for i in picked) / len(picked))
    vbe_mean = sum(value[0] for value in per_state.values()) / STATES
    dvbe_mean = sum(value[1] for value in per_state.values()) / STATES

    # time average over the rotation, edges and all
    begin, finish = rotation[0][1], rotation[-1][2]
    area = 0.0
    for index in range(1, len(times)):
        if begin <= times[index - 1] and times[index] <= finish:
            step = times[index] - times[index - 1]
            area += step * ((vbe5[index] - vbe[index]) + (vbe5[index - 1] - vbe[index - 1])) / 2
    return vbe_mean, dvbe_mean, area / (finish - begin), per_state


def header_lines(folder):
    """The model and cell lines, with the sign-off's header written out without its .temp line.

    Each deck sets its own temperature, so the two reading temperatures of one corner give the same
    27 C decks, which the sign-off then simulates once (simulate.run_shared).
    """
    lines = []
    for line in simulate.header_lines(folder):
        if os.environ.get("SIGNOFF_HEADER") and line == f'.include "{os.environ["SIGNOFF_HEADER"]}"':
            lines += [row for row in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
                      if not row.lower().startswith(".temp")]
        else:
            lines.append(line)
    return lines


def read_at(header, temp, code, corner, folder, name):
    log, where = simulate.run_shared(header + "\n" + bench(temp, code, corner), folder, name, ["sensor.dat"])
    if where != Path(folder):
        print(f"sensor: {name} was simulated in {where}", file=sys.stderr)
    if "Transient op finished" in log:
        raise simulate.SimulationError(f"{name}: the operating point converged only by the transient fallback")
    if f"Doing analysis at TEMP = {temp:.6f}" not in log:
        raise simulate.SimulationError(f"{name}: ngspice did not simulate at {temp} C")
    columns = simulate.read_table(Path(folder) / "sensor.dat", 6)
    return settled_states(columns, corner["vddd"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim at 27 C, then read the temperature")
    parser.add_argument("--temp", type=float, default=None, help="reading temperature, C (default: the corner's)")
    parser.add_argument("--verbose", action="store_true", help="print each state")
    arguments = parser.parse_args(argv)
    try:
        corner = simulate.corner()
        temp = corner["temp"] if arguments.temp is None else arguments.temp
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wastro_sensor_"))
        header = "* sensor\n" + "\n".join(header_lines(folder))

        readings = {}

        def read27(code):
            if code not in readings:
                readings[code] = read_at(header, trim.TRIM_CELSIUS, code, corner, folder, f"trim27_code{code}")[:2]
            return readings[code]

        first_code, code = trim.code_from_readings(read27)
        vbe27, dvbe27 = readings[trim.constants.CODE_READ]
        vbe, dvbe, rotation, states = read_at(header, temp, code, corner, folder, "read")
    except (simulate.SimulationError, ValueError) as error:
        print(f"sensor: {error}", file=sys.stderr)
        return 1

    ratio = reading.mu(vbe, dvbe)
    celsius = reading.temperature(ratio)
    if arguments.verbose:
        for state in range(STATES):
            print(f"state {state}: vbe = {states[state][0] * 1e3:.4f} mV, dvbe = {states[state][1] * 1e3:.4f} mV")
    print(f"trim_vbe_mv = {vbe27 * 1e3:.5f}")
    print(f"trim_dvbe_mv = {dvbe27 * 1e3:.5f}")
    print(f"trim_code_first = {first_code}")
    print(f"trim_code = {code}")
    print(f"vbe_mv = {vbe * 1e3:.5f}")
    print(f"dvbe_mv = {dvbe * 1e3:.5f}")
    print(f"mu = {ratio:.7f}")
    print(f"reading_c = {celsius:.4f}")
    print(f"rotation_vs_settled_pct = {100 * (rotation / dvbe - 1):.4f}")
    print(f"error_c = {celsius - temp:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
