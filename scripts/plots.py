#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder and a make sweep folder."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = {"0ma": ("0 mA", ":"), "100ua": ("0.1 mA", "-."), "1ma": ("1 mA", "--"), "5ma": ("5 mA", "-")}
SIZE = (6.4, 3.6)
DPI = 100


def table(path):
    if not path.is_file():
        sys.exit(f"plots: {path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path}: no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def columns(path, count):
    if not path.is_file():
        sys.exit(f"plots: {path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count:
        sys.exit(f"plots: {path}: expected {count} columns")
    return data


def sweep_curves(sweep, corner):
    folders = sorted((sweep / "model").glob(f"{corner}_sweep*"))
    if len(folders) != 1:
        sys.exit(f"plots: expected one sweep folder for {corner} in {sweep / 'model'}, found {len(folders)}")
    return table(folders[0] / "model_curves.csv")


def row_values(run, row):
    """A row's figures from the run's values.csv, by corner and parameters."""
    with open(run / "spec" / "values.csv", newline="") as handle:
        return {record["where"]: float(record["value"]) for record in csv.DictReader(handle) if record["row"] == row}


def finish(axes, xlabel, ylabel, title, legend_columns=1, which="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which=which, linewidth=0.3)
    axes.legend(fontsize=7, ncol=legend_columns)


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.995, 0.005, "made by scripts/plots.py", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py"})
    plt.close(figure)
    print(f"wrote {path}")


def rejection(run, sweep, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = sweep_curves(sweep, corner)
        for tag, (label, style) in LOADS.items():
            axes.semilogx(curves["frequency_hz"], curves[f"rejection_{tag}_db"], style, color=COLOURS[corner],
                          label=f"{corner}, {label}" if tag in ("0ma", "5ma") else None, linewidth=1)
    transistors = row_values(run, "psrr_1m")
    for corner in CORNERS:
        axes.plot(1e6, transistors[corner], "o", color=COLOURS[corner], markersize=5)
    axes.axhline(20, color="grey", linewidth=0.8)
    finish(axes, "Frequency (Hz)", "Rejection (dB)",
           "Rejection, model at 0, 0.1, 1, 5 mA; points: transistors at 1 MHz, 5 mA", 2, "both")
    save(figure, out / "wakrel_rejection.png")


def loop_gain(sweep, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in CORNERS:
        curves = sweep_curves(sweep, corner)
        for tag in ("0ma", "5ma"):
            label, style = LOADS[tag]
            magnitude.semilogx(curves["frequency_hz"], curves[f"loop_{tag}_db"], style, color=COLOURS[corner],
                               label=f"{corner}, {label}", linewidth=1)
            phase.semilogx(curves["frequency_hz"], curves[f"loop_{tag}_deg"], style, color=COLOURS[corner], linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-135, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Regulator loop gain at the gate, model", fontsize=9)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, ncol=3)
    save(figure, out / "wakrel_loop_gain.png")


def startup(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "startup" / f"{corner}_iload_0.005"
        data = columns(folder / "startup.dat", 6)
        time_us = 1e6 * data[:, 0]
        axes.plot(time_us, data[:, 1], ":", color=COLOURS[corner], linewidth=1)
        axes.plot(time_us, data[:, 3], "-", color=COLOURS[corner], linewidth=1, label=f"{corner} vout")
        axes.plot(time_us, data[:, 5], "--", color=COLOURS[corner], linewidth=1)
    finish(axes, "Time (us)", "Voltage (V)", "Start-up, 10 us input ramp, 5 mA: vin dotted, vref dashed, vout solid")
    save(figure, out / "wakrel_startup.png")


def reference(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run / "spec" / "model" / corner / "model_drift.csv")
        axes.plot(data["temperature_c"], data["vref_v"], "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                  label=corner)
    finish(axes, "Temperature (C)", "VREF (V)", "Reference against temperature, extracted core alone")
    save(figure, out / "wakrel_vref_temperature.png")


def noise(sweep, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = sweep_curves(sweep, corner)
        axes.loglog(curves["frequency_hz"], 1e9 * curves["noise_5ma_v"], "-", color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, regulator .noise")
        axes.loglog(curves["frequency_hz"], 1e9 * curves["noise_model_5ma_v"], "--", color=COLOURS[corner],
                    linewidth=1, label=f"{corner}, model")
    finish(axes, "Frequency (Hz)", "Output noise (nV/sqrt(Hz))", "Output noise density at 5 mA, from .noise", 2, "both")
    save(figure, out / "wakrel_noise.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SIGNOFF_RUN SWEEP_SPEC OUTPUT_FOLDER")
    run, sweep, out = (Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    rejection(run, sweep, out)
    loop_gain(sweep, out)
    startup(run, out)
    reference(run, out)
    noise(sweep, out)


if __name__ == "__main__":
    main()
