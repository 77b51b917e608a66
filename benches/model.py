import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from wastro import constants, reading, trim

from . import model_fit, simulate

# With a 16.5 K step the sweep lost the bias core's operating point in two of 600 mismatch samples
# (tt sample 91, slow_cold sample 111), and 11 K steps ran through both.
FIT_SWEEP = (-40.0, 125.0, 11.0)  # dc temp start, stop, step
AGREEMENT_TEMPS = (-25.0, 100.0)
# The agreement sweep starts hot and steps down: a mismatch sample at fast_hot (sample 1) found no
# operating point at -25 C when its sweep started there.
AGREEMENT_STEP = 12.5
SIDE_CODES = (0, 511)
CODES = trim.CODES
STATES = model_fit.UNITS
SWEEP_CELSIUS = range(-40, 126)
SOURCES = ["rtl/wastro_model.sv", "rtl/wastro_dem.sv", "rtl/wastro_trim_decode.sv", "benches/model_tb.sv"]
TAPS = ["x", "xm", "y", "ym", "vbe", "vbe5", "unit"]


class BenchError(RuntimeError):
    pass


def fit_temps():
    start, stop, step = FIT_SWEEP
    count = int(round((stop - start) / step)) + 1
    temps = [start + index * step for index in range(count)]
    if any(abs(temp - other) < 1 for temp in temps for other in AGREEMENT_TEMPS):
        raise BenchError("the fit temperatures must leave out the agreement temperatures")
    return temps


# DECKS
def netlist(vdd):
    lines = [f'.include "{simulate.ROOT / "spice/wastro.spice"}"', "",
             "* ANALOG CORE",
             "xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb",
             "+ " + " ".join(f"seg{index}" for index in range(15)),
             "+ " + " ".join(f"segb{index}" for index in range(15)),
             "+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4",
             "+ vbe vbe5 vss_sense wastro_analog", "",
             "* SUPPLY",
             "vsupply supply 0 dc {vdd}", "rsupply supply vdda 1", "cdecouple vdda vss 100p", "vground vss 0 0", "",
             "* ADC SAMPLING CAPACITORS",
             "xadc1 vbe vss cap_cmim w=40u l=25u m=1", "xadc2 vbe5 vss cap_cmim w=40u l=25u m=1", "",
             "* UNIT AND SIDE LINES",
             "* Plain sources, so that the control block sets a DEM state by alter without a reset."]
    for name, high in state_levels(0, vdd):
        lines += [f"v{name} {name}_drive 0 dc {high}", f"r{name} {name}_drive {name} 1k"]
    lines += ["", "* TRIM LINES FROM THE CODE SOURCE",
              "vcode code_value 0 0", "rcode code_value 0 1meg"]
    for index in range(15):
        on = f"(floor((v(code_value)+0.25)/32) > {index})"
        lines += [f"bseg{index} seg{index}_drive 0 v={{vdd}}*({on} ? 1 : 0)",
                  f"bsegb{index} segb{index}_drive 0 v={{vdd}}*({on} ? 0 : 1)",
                  f"rseg{index} seg{index}_drive seg{index} 1k", f"rsegb{index} segb{index}_drive segb{index} 1k"]
    for bit in range(5):
        on = f"(floor((v(code_value)+0.25)/{1 << bit}) - 2*floor((v(code_value)+0.25)/{2 << bit}))"
        lines += [f"bbin{bit} bin{bit}_drive 0 v={{vdd}}*{on}", f"bbinb{bit} binb{bit}_drive 0 v={{vdd}}*(1-{on})",
                  f"rbin{bit} bin{bit}_drive bin{bit} 1k", f"rbinb{bit} binb{bit}_drive binb{bit} 1k"]
    lines += ["", "* UNIT REPLICA",
              "* One unit source (two devices of each kind, as in the array) on the DAC's gate nets, into a",
              "* fixed drain. Its current scales the model's rsil and rppd drops and gives k(code) and I_ptat(T).",
              "xreplica_a replica_cascode xdut.vbu vdda vdda sg13_hv_pmos w=1u l=8u ng=1 m=1",
              "xreplica_b replica_cascode xdut.vbu vdda vdda sg13_hv_pmos w=1u l=8u ng=1 m=1",
              "xreplica_ca replica xdut.vbuc replica_cascode vdda sg13_hv_pmos w=1u l=2u ng=1 m=1",
              "xreplica_cb replica xdut.vbuc replica_cascode vdda sg13_hv_pmos w=1u l=2u ng=1 m=1",
              "vreplica replica 0 0.75", "",
              "* TEMPERATURE PROBE",
              "btemp kelvin 0 v=temper+273.15", "rtemp kelvin 0 1meg", ""]
    return lines


def state_levels(state, vdd):
    unit_x, side_x = model_fit.unit_lines(state)
    levels = []
    for index, bit in enumerate(unit_x):
        levels += [(f"ux{index}", vdd if bit else 0.0), (f"uxb{index}", 0.0 if bit else vdd)]
    return levels + [("sx", vdd if side_x else 0.0), ("sxb", 0.0 if side_x else vdd)]


def set_case(code, state, vdd):
    return [f"alter vcode dc={code}"] + [f"alter v{name} dc={level}" for name, level in state_levels(state, vdd)]


TAP_VECTORS = ["let tap_x = v(xdut.x) - v(vss_sense)", "let tap_xm = v(xdut.xm) - v(vss_sense)",
               "let tap_y = v(xdut.y) - v(vss_sense)", "let tap_ym = v(xdut.ym) - v(vss_sense)",
               "let tap_vbe = v(vbe) - v(vss_sense)", "let tap_vbe5 = v(vbe5) - v(vss_sense)",
               "let tap_unit = i(vreplica)"]


def fit_deck(header, cases, vdd):
    start, stop, step = FIT_SWEEP
    control = [".control", "set num_threads=1",
               "* code sweep at 27 C, state 0",
               "option temp=27", *set_case(0, 0, vdd), f"dc vcode 0 {CODES - 1} 1", *TAP_VECTORS,
               "wrdata code_sweep.txt tap_unit tap_vbe kelvin"]
    for code, state in cases:
        control += [f"* code {code}, state {state}", *set_case(code, state, vdd), f"dc temp {start} {stop} {step}",
                    *TAP_VECTORS, f"wrdata {sweep_name(code, state)} " + " ".join(f"tap_{tap}" for tap in TAPS)]
    return "\n".join([header, *netlist(vdd), *control, ".endc", ".end"]) + "\n"


def agreement_deck(header, code, vdd):
    low, high = AGREEMENT_TEMPS
    control = [".control", "set num_threads=1"]
    for state in range(STATES):
        control += [*set_case(code, state, vdd), f"dc temp {high} {low} {-AGREEMENT_STEP}", *TAP_VECTORS,
                    f"wrdata agree_{state}.txt tap_vbe tap_vbe5"]
    return "\n".join([header, *netlist(vdd), *control, ".endc", ".end"]) + "\n"


def sweep_name(code, state):
    return f"sweep_{code}_{state}.txt"


def fit_cases():
    return [(constants.CODE_READ, state) for state in range(STATES)] + [(code, state) for code in SIDE_CODES for state in (0, 1)]


# SIMULATION RESULTS
def table(path, columns, scale):
    """A wrdata table whose sweep must be exactly the given values."""
    if not Path(path).is_file():
        raise BenchError(f"{path} was not written")
    found = simulate.read_table(path, columns)
    if len(found[0]) != len(scale) or np.max(np.abs(np.asarray(found[0]) - np.asarray(scale))) > 1e-6:
        raise BenchError(f"{path}: the sweep ran {found[0][:3]}... not {list(scale)[:3]}...")
    return [np.asarray(column, float) for column in found[1:]]


def simulate_fit(folder, header, vdd):
    temps = fit_temps()
    cases = fit_cases()
    simulate.run(fit_deck(header, cases, vdd), folder, "fit")
    unit, vbe, kelvin = table(folder / "code_sweep.txt", 3, range(CODES))
    if np.max(np.abs(kelvin - (trim.TRIM_CELSIUS + model_fit.KELVIN))) > 1e-6:
        raise BenchError("the code sweep did not run at 27 C")
    sweeps = {}
    for code, state in cases:
        columns = table(folder / sweep_name(code, state), len(TAPS), temps)
        sweeps[(code, state)] = dict(zip(TAPS, columns))
    return temps, sweeps, (np.arange(CODES), unit)


def simulate_agreement(folder, header, code, vdd):
    simulate.run(agreement_deck(header, code, vdd), folder, "agreement")
    temps = agreement_temps()
    pairs = [table(folder / f"agree_{state}.txt", 2, temps) for state in range(STATES)]
    vbe = sum(pair[0] for pair in pairs) / STATES
    dvbe = sum(pair[1] for pair in pairs) / STATES - vbe
    rows = {temp: temps.index(temp) for temp in AGREEMENT_TEMPS}
    return {temp: (vbe[row], dvbe[row]) for temp, row in rows.items()}


def agreement_temps():
    low, high = AGREEMENT_TEMPS
    count = int(round((high - low) / AGREEMENT_STEP)) + 1
    return [high - index * AGREEMENT_STEP for index in range(count)]


# MODEL IN ICARUS
def compile_model(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", f'-Pmodel_tb.MODEL_PARAMETERS="{parameters}"', "-o", str(image),
               *(str(simulate.ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return image


LINE = re.compile(r"^(code|temp) (-?\d+) (\S+) (\S+)$")


def run_model(folder, image, arguments, name):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    if done.returncode != 0 or "done" not in lines:
        raise BenchError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return parse_model(lines)


def parse_model(lines):
    found = {"code": {}, "temp": {}}
    for line in lines:
        if line == "done":
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"the model printed an unexpected line: {line!r}")
        kind, key, vbe, dvbe = match.groups()
        try:
            values = float(vbe), float(dvbe)
        except ValueError:
            raise BenchError(f"the model printed no numbers: {line!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"the model printed {line!r}")
        found[kind][int(key)] = values
    return found


# TRIM AND FIGURES
def needed_code(vbe, dvbe, code_read):
    """The code that the trim script's prediction asks for, even beyond the range."""
    # the prediction needs a positive gain
    low, high = -0.52 * 365 + 0.5, 8 * CODES
    try:
        return int(round(trim.solve(vbe, dvbe, code_read, low, high)))
    except ValueError:
        raise BenchError(f"no code from {low:.0f} to {high} trims the reading VBE={vbe:.6f} V dVBE={dvbe:.6f} V") from None


def trim_code(read):
    """The code the trim script picks and its margin; beyond the range, the end code and a negative margin."""
    try:
        first, final = trim.code_from_readings(read)
        return final, min(final, CODES - 1 - final), None
    except ValueError as refusal:
        try:
            first = trim.code_for(*read(constants.CODE_READ))
        except ValueError:
            needed = needed_code(*read(constants.CODE_READ), constants.CODE_READ)
        else:
            needed = needed_code(*read(first), first)
        if 0 <= needed < CODES:
            raise BenchError(f"the trim script refused a reading that needs code {needed}: {refusal}") from None
        end = 0 if needed < 0 else CODES - 1
        return end, margin(needed), str(refusal)


def margin(code):
    """Codes to spare at the nearer end; negative by the distance beyond the range."""
    return min(code, CODES - 1 - code)


def worst(errors):
    """The temperature and error of largest magnitude."""
    if not errors:
        raise BenchError("no errors to judge")
    return max(errors.items(), key=lambda item: abs(item[1]))


def readings(pairs):
    return {key: reading.temperature(reading.mu(*pair)) for key, pair in pairs.items()}


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# MAIN
def bench(folder):
    corner = simulate.corner()
    header = "* model\n" + "\n".join(simulate.header_lines(folder)) + "\n"
    vdd = corner["vdd"]

    temps, sweeps, code_sweep = simulate_fit(folder, header, vdd)
    parameters, info = model_fit.fit(temps, sweeps, code_sweep, constants.CODE_READ, trim.gain(constants.CODE_READ))
    residual = model_fit.residuals(parameters, np.asarray(temps), sweeps, constants.CODE_READ)
    parameter_file = model_fit.write_parameters(folder / "model_parameters.txt", parameters)

    image = compile_model(folder, parameter_file)
    at27 = run_model(folder, image, ["+low=0", f"+high={CODES - 1}"], "model_codes")["code"]
    if sorted(at27) != list(range(CODES)):
        raise BenchError("the model did not read every code at 27 C")
    code, spare, refusal = trim_code(lambda value: at27[value])
    sweep = run_model(folder, image, [f"+sweep={code}"], "model_sweep")["temp"]
    if sorted(sweep) != list(SWEEP_CELSIUS):
        raise BenchError("the model did not read every temperature")
    read = readings(sweep)
    errors = {temp: read[temp] - temp for temp in SWEEP_CELSIUS}
    worst_temp, worst_error = worst(errors)

    write_csv(folder / "model_error.csv", ["temp_c", "vbe_v", "dvbe_v", "reading_c", "error_c"],
              [[temp, f"{sweep[temp][0]:.7f}", f"{sweep[temp][1]:.7f}", f"{read[temp]:.4f}", f"{errors[temp]:.4f}"]
               for temp in SWEEP_CELSIUS])
    transfer = readings(at27)
    write_csv(folder / "model_transfer.csv", ["code", "vbe_v", "dvbe_v", "reading_c"],
              [[value, f"{at27[value][0]:.7f}", f"{at27[value][1]:.7f}", f"{transfer[value]:.4f}"] for value in range(CODES)])

    figures = {"code": code, "trim_margin_codes": spare, "inaccuracy_c": f"{abs(worst_error):.4f}",
               "worst_error_at_c": worst_temp, "error_m40_c": f"{errors[-40]:.4f}", "error_125_c": f"{errors[125]:.4f}",
               "fit_tap_residual_uv": f"{residual['tap'] * 1e6:.2f}", "fit_far_code_residual_uv": f"{residual['far_tap'] * 1e6:.2f}",
               "fit_vbe_residual_uv": f"{residual['vbe'] * 1e6:.2f}", "fit_dvbe_residual_uv": f"{residual['dvbe'] * 1e6:.3f}",
               "dac_residual_lsb": f"{info['dac_residual'] * 365:.4f}"}
    if refusal:
        print(f"model: the trim script refused the reading ({refusal}); inaccuracy at code {code}", file=sys.stderr)

    # agreement with the same sample's transistors, at temperatures that the fit left out
    transistors = readings(simulate_agreement(folder, header, code, vdd))
    differences = {temp: read[int(temp)] - transistors[temp] for temp in AGREEMENT_TEMPS}
    for temp, difference in differences.items():
        figures[f"agreement_{temp:+.0f}_c".replace("+", "p").replace("-", "m")] = f"{difference:.4f}"
    figures["agreement_c"] = f"{abs(worst(differences)[1]):.4f}"

    write_csv(folder / "model_summary.csv", ["status", "corner", "seed", *figures],
              [["ok", corner.get("corner") or "", corner.get("seed") or "", *figures.values()]])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the real-number model to the analog core and judge the trimmed reading")
    parser.add_argument("--folder", help="work folder when run outside the sign-off")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or tempfile.mkdtemp(prefix="wastro_model_"))
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / "model_summary.csv"
    write_csv(summary, ["status"], [["failed"]])
    try:
        figures = bench(folder)
    except (simulate.SimulationError, model_fit.FitError, BenchError, ValueError) as error:
        write_csv(summary, ["status", "reason"], [["failed", str(error)]])
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
