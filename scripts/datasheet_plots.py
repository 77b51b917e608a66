#!/usr/bin/env python3
"""Plots of the datasheet, from signoff's spec/values.csv, the curves in build/curves and the records in doc/records."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE = (5.2, 3.4)


class PlotError(RuntimeError):
    pass


def read_values(path):
    """signoff's values.csv as {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist (run signoff first)")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a signoff values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise PlotError(f"{path}: row {line['row']} at {line['where']} holds no number") from None
            rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def read_columns(path, columns):
    """A wrdata file: the scale and each real vector, as lists."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist (run make curves)")
    data = [[] for _ in range(columns + 1)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise PlotError(f"{path}:{number}: {len(words)} numbers, expected {2 * columns}")
        values = [float(word) for word in words]
        data[0].append(values[0])
        for index in range(columns):
            data[index + 1].append(values[2 * index + 1])
    if not data[0]:
        raise PlotError(f"{path} holds no data")
    return data


def read_record(path):
    """A record from doc/records: its first line names the command that wrote it, then a CSV table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: no line naming its command")
    table = list(csv.DictReader(lines[1:]))
    if not table:
        raise PlotError(f"{path} holds no rows")
    return lines[0].lstrip("# ").strip(), table


def finish(figure, axes, caption, path):
    axes.grid(True, linewidth=0.4, alpha=0.6)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def temperature_of(where):
    found = re.search(r"temp=(-?[0-9.]+)", where)
    if not found:
        raise PlotError(f"no temperature in '{where}'")
    return float(found.group(1))


# DVBE ERROR
def plot_dvbe_error(values, run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted((temperature_of(where), value) for where, value in values.get("dvbe_error", [])
                        if where.split()[0] == corner)
        if not points:
            raise PlotError(f"values.csv holds no dvbe_error at {corner}")
        axes.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axes.axhspan(-0.5, 0.5, color="0.92", zorder=0, label="limit")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("DEM-averaged ΔVBE error (%)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"scripts/datasheet_plots.py from signoff's values.csv ({run}); "
           "transistors, array and bias loop extracted, code 175", out / "dvbe_error.png")


# LOOP GAIN
def plot_loop(curves, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for corner in CORNERS:
        for temp, style in (("-40", ":"), ("27", "-"), ("125", "--")):
            frequency, gain, angle = read_columns(curves / "loop/spec/loop" / f"{corner}_temp_{temp}/loop_gain.dat", 2)
            label = f"{corner} {temp} °C"
            magnitude.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=0.9, label=label)
            phase.semilogx(frequency, angle, style, color=COLOURS[corner], linewidth=0.9)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 100)
    magnitude.legend(fontsize=5, ncol=3)
    magnitude.grid(True, linewidth=0.4, alpha=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(figure, phase, "scripts/datasheet_plots.py from make curves (signoff sim, loop bench, every corner at -40, 27 "
           "and 125 °C); Tian probe at vbp, op-amp, bias core and start-up extracted", out / "loop_gain.png")


# START-UP
def plot_startup(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = sorted((curves / "startup/spec/startup").glob("slow_cold_*"))
    if not folders:
        raise PlotError(f"no slow_cold start-up runs under {curves / 'startup/spec/startup'} (run make curves)")
    for folder in folders:
        time, dvbe, _ = read_columns(folder / "startup.dat", 2)
        ramp = re.search(r"ramp_([0-9.]+u)", folder.name)
        axes.plot([1e6 * value for value in time], [1e3 * value for value in dvbe], linewidth=0.9,
                  label=f"ramp {ramp.group(1) if ramp else folder.name}s")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("ΔVBE (mV)")
    axes.legend(fontsize=7)
    finish(figure, axes, "scripts/datasheet_plots.py from make curves (signoff sim, startup bench, slow_cold, -40 °C, "
           "vdda ramps to 3.0 V); whole circuit, array and bias loop extracted", out / "startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/wastro/spec/values.csv"))
    parser.add_argument("--run", default="signoff run signoff/wastro.toml", help="the run that wrote values.csv")
    parser.add_argument("--curves", default=str(ROOT / "build/curves"))
    parser.add_argument("--out", default=str(ROOT / "doc/img"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(arguments.values)
        plot_dvbe_error(values, arguments.run, out)
        plot_loop(Path(arguments.curves), out)
        plot_startup(Path(arguments.curves), out)
    except (PlotError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
