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
    return lines[0].lstrip("# ").strip().removeprefix("written by "), table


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
           "transistors, every analog leaf extracted, code 175", out / "dvbe_error.png")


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
        ramp = re.search(r"ramp_([0-9.]+)u", folder.name)
        if not ramp:
            raise PlotError(f"no ramp in the run folder's name {folder.name}")
        # slow_cold runs vdda at 3.0 V, so the supply reaches 3.0 V at the end of the ramp
        start = float(ramp.group(1))
        axes.semilogy([1e6 * value - start for value in time], [max(1e3 * value, 1e-3) for value in dvbe],
                      linewidth=0.9, label=f"ramp {ramp.group(1)} µs")
    final = 1e3 * dvbe[-1]
    axes.axhspan(0.99 * final, 1.01 * final, color="0.8", zorder=0, label="final ±1 %")
    axes.set_xlim(-50, 25)
    axes.set_ylim(0.1, 1000)
    axes.set_xlabel("time after vdda reaches 3.0 V (µs)")
    axes.set_ylabel("ΔVBE (mV)")
    axes.legend(fontsize=7)
    finish(figure, axes, "scripts/datasheet_plots.py from make curves (signoff sim, startup bench, slow_cold, -40 °C, "
           "vdda ramps to 3.0 V); whole circuit, analog leaves extracted, logic from its netlist", out / "startup.png")


# NOISE
def plot_noise(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        # signoff names the folder temp_27.0 when --at gives the temperature
        folders = sorted((curves / "noise/spec/noise").glob(f"{corner}_temp_27*"))
        if not folders:
            raise PlotError(f"no {corner} noise run at 27 °C under {curves / 'noise/spec/noise'} (run make curves)")
        folder = folders[0]
        for output, style, label in (("vbe", "-", "vbe"), ("dvbe", "--", "ΔVBE")):
            frequency, density = read_columns(folder / f"spectrum_{output}_0.dat", 1)
            axes.loglog(frequency, [1e9 * value for value in density], style, color=COLOURS[corner],
                        linewidth=0.9, label=f"{label}, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.legend(fontsize=6, ncol=2)
    finish(figure, axes, "scripts/datasheet_plots.py from make curves (signoff sim, noise bench, every corner at 27 °C, "
           "DEM state 0, 2 pF on each output); every analog leaf extracted", out / "noise.png")


# SUPPLY REJECTION
def plot_psrr(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, vbe, dvbe = read_columns(curves / "psrr/spec/psrr" / f"{corner}_temp_27/psrr.dat", 2)
        axes.semilogx(frequency, vbe, "-", color=COLOURS[corner], linewidth=0.9, label=f"vbe, {corner}")
        axes.semilogx(frequency, dvbe, "--", color=COLOURS[corner], linewidth=0.9, label=f"ΔVBE, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection of vdda (dB)")
    axes.legend(fontsize=6, ncol=2)
    finish(figure, axes, "scripts/datasheet_plots.py from make curves (signoff sim, psrr bench, every corner at 27 °C, "
           "DEM state 0); every analog leaf extracted", out / "psrr.png")


# INACCURACY AFTER TRIM
def plot_inaccuracy(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    command, nominal = read_record(records / "model_error.csv")
    sources = [command]
    for corner in CORNERS:
        envelope_command, envelope = read_record(records / f"model_envelope_{corner}.csv")
        sources.append(envelope_command)
        temps = [float(row["temp_c"]) for row in envelope]
        axes.fill_between(temps, [float(row["least_c"]) for row in envelope],
                          [float(row["greatest_c"]) for row in envelope], color=COLOURS[corner], alpha=0.18,
                          linewidth=0, label=f"{corner}, {envelope[0]['runs']} runs")
        column = f"error_{corner}_c"
        if column not in nominal[0]:
            raise PlotError(f"model_error.csv holds no column {column}")
        axes.plot([float(row["temp_c"]) for row in nominal], [float(row[column]) for row in nominal],
                  color=COLOURS[corner], linewidth=1.0)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("error after trim at 27 °C (°C)")
    axes.legend(fontsize=7)
    finish(figure, axes, "scripts/datasheet_plots.py from doc/records (" + ", ".join(sorted(set(sources)))
           + "); model fitted to transistors, lines without mismatch, bands over every mismatch sample",
           out / "inaccuracy.png")


# TRIM TRANSFER
def plot_transfer(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    command, table = read_record(records / "model_transfer.csv")
    axes.plot([int(row["code"]) for row in table], [float(row["reading_c"]) for row in table], linewidth=1.0)
    axes.axvline(175, color="0.5", linewidth=0.6, linestyle="--")
    axes.axhline(27, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("reading at 27 °C (°C)")
    finish(figure, axes, f"scripts/datasheet_plots.py from doc/records/model_transfer.csv ({command}); "
           "model fitted at tt without mismatch", out / "trim_transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/wastro/spec/values.csv"))
    parser.add_argument("--run", default="signoff run signoff/wastro.toml", help="the run that wrote values.csv")
    parser.add_argument("--curves", default=str(ROOT / "build/curves"))
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--out", default=str(ROOT / "doc/img"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(arguments.values)
        plot_dvbe_error(values, arguments.run, out)
        plot_loop(Path(arguments.curves), out)
        plot_startup(Path(arguments.curves), out)
        plot_noise(Path(arguments.curves), out)
        plot_psrr(Path(arguments.curves), out)
        plot_inaccuracy(Path(arguments.records), out)
        plot_transfer(Path(arguments.records), out)
    except (PlotError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
