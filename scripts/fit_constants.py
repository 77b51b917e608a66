#!/usr/bin/env python3
"""Fit the reading constants (alpha, the second-order mu-to-temperature map, the trim slopes).

They are product constants: fitted once at the typical corner and code 175 from operating
points of the analog core (schematic), and written to wastro/constants.py and
spice/wastro_constants.spice, which are committed with this script.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate  # noqa: E402
from wastro.reading import BOLTZMANN_OVER_Q  # noqa: E402
from wastro.trim import gain  # noqa: E402

CODE_READ = 175
TEMPERATURES = [-40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0]
TRIM_CODES = [100, 256]


def deck(temp, code):
    control = ["let dvbe = vector(6)", "let vbes = vector(6)", "foreach s 0 1 2 3 4 5", "  alterparam state = $s",
               "  reset", "  op", "  let dvbe[$s] = v(vbe5) - v(vbe)", "  let vbes[$s] = v(vbe) - v(vss_sense)", "end",
               "let fit_vbe = mean(vbes)", "let fit_dvbe = mean(dvbe)", "print fit_vbe fit_dvbe"]
    lines = [f".temp {temp}", f'.include "{simulate.ROOT / "spice/wastro.spice"}"', f".param state=0 code={code}",
             "xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb "
             + " ".join(f"seg{i}" for i in range(15)) + " " + " ".join(f"segb{i}" for i in range(15)) + " "
             + " ".join(f"bin{i}" for i in range(5)) + " " + " ".join(f"binb{i}" for i in range(5))
             + " vbe vbe5 vss_sense wastro_analog",
             "vsupply supply 0 dc {vdd}", "rsupply supply vdda 1", "cdecouple vdda vss 100p", "vground vss 0 0",
             "xadc1 vbe vss cap_cmim w=40u l=25u m=1", "xadc2 vbe5 vss cap_cmim w=40u l=25u m=1",
             f'.include "{simulate.ROOT / "benches/control_lines.spice"}"',
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(folder, temp, code):
    name = f"fit_{code}_{temp:+.0f}".replace("+", "p").replace("-", "m")
    header = "* fit\n" + "\n".join(simulate.header_lines(folder))
    log = simulate.run(header + "\n" + deck(temp, code), folder, name)
    values = dict(re.findall(r"(?m)^(fit_vbe|fit_dvbe)\s*=\s*(\S+)", log))
    if len(values) != 2:
        raise simulate.SimulationError(f"{name}: no fit_vbe and fit_dvbe in the log")
    return float(values["fit_vbe"]), float(values["fit_dvbe"])


def quadratic_fit(xs, ys):
    """Least-squares y = a + b x + c x^2."""
    sums = [sum(x ** power for x in xs) for power in range(5)]
    right = [sum(y * x ** power for x, y in zip(xs, ys)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    return solve(matrix, right)


def solve(matrix, right):
    size = len(right)
    rows = [list(matrix[row]) + [right[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def fit_map(points):
    """Alpha that makes VBE + alpha dVBE flat to first order, then the map's worst residual and coefficients."""
    count = len(points)
    mean_vbe = sum(vbe for _, vbe, _ in points) / count
    mean_dvbe = sum(dvbe for _, _, dvbe in points) / count
    slope = sum((vbe - mean_vbe) * (dvbe - mean_dvbe) for _, vbe, dvbe in points) / sum((dvbe - mean_dvbe) ** 2 for _, _, dvbe in points)
    alpha = -slope
    mus = [alpha * dvbe / (vbe + alpha * dvbe) for _, vbe, dvbe in points]
    coefficients = quadratic_fit(mus, [temp for temp, _, _ in points])
    worst = max(abs(coefficients[0] + coefficients[1] * m + coefficients[2] * m * m - temp) for m, (temp, _, _) in zip(mus, points))
    return worst, alpha, coefficients


def write(constants, residual):
    lines = ['"""Reading constants. Written by scripts/fit_constants.py, do not edit."""', ""]
    for name, value in constants.items():
        lines.append(f"{name} = {value!r}")
    lines += ["", f"# worst residual of the map over the fitted temperatures: {residual:.4f} C", ""]
    (simulate.ROOT / "wastro/constants.py").write_text("\n".join(lines))
    first, second, third = constants["MAP"]
    (simulate.ROOT / "spice/wastro_constants.spice").write_text(
        "* Reading constants. Written by scripts/fit_constants.py, do not edit.\n"
        f".param alpha={constants['ALPHA']!r} map0={first!r} map1={second!r} map2={third!r}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(simulate.ROOT / "build/fit"))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    cases = [(temp, CODE_READ) for temp in TEMPERATURES] + [(27.0, code) for code in TRIM_CODES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: operating_point(folder, *case), cases)))

    points = [(temp, *results[(temp, CODE_READ)]) for temp in TEMPERATURES]
    residual, alpha, coefficients = fit_map(points)

    # trim slopes at 27 C: VBE(k) = VBE0 + a ln(k/k0) + b (k/k0 - 1), dVBE(k) = dVBE0 + c (k/k0 - 1)
    vbe0, dvbe0 = results[(27.0, CODE_READ)]
    rows, right, slopes = [], [], []
    for code in TRIM_CODES:
        scale = gain(code) / gain(CODE_READ)
        vbe, dvbe = results[(27.0, code)]
        rows.append([math.log(scale), scale - 1])
        right.append(vbe - vbe0)
        slopes.append((dvbe - dvbe0) / (scale - 1))
    n_vt, vbe_series = solve(rows, right)
    mu27 = alpha * dvbe0 / (vbe0 + alpha * dvbe0)

    constants = {"ALPHA": alpha, "MAP": tuple(coefficients), "MU_27": mu27, "CODE_READ": CODE_READ,
                 "VBE_27": vbe0, "DVBE_27": dvbe0, "N_VT_27": n_vt, "VBE_SERIES_27": vbe_series,
                 "DVBE_SERIES_27": sum(slopes) / len(slopes)}
    write(constants, residual)
    for temp, vbe, dvbe in points:
        print(f"{temp:7.1f} C  vbe {vbe * 1e3:9.4f} mV  dvbe {dvbe * 1e3:8.4f} mV")
    print(f"alpha {alpha:.3f}, worst map residual {residual:.4f} C, n*Vt at 27 C {n_vt * 1e3:.4f} mV "
          f"(ideal NF=1.018: {1.018 * BOLTZMANN_OVER_Q * 300.15 * 1e3:.4f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
