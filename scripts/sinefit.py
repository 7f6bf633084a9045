#!/usr/bin/env python3
"""Ripple rejection at 1 MHz from the ripple bench's wrdata files."""

import math
import os
import sys
from collections import namedtuple

import numpy as np

RIPPLE_HZ = 1e6
MIN_CYCLES = 5
CYCLE_SLACK = 0.05
MIN_SAMPLES = 20
VOUT_LOW = 1.71
VOUT_HIGH = 1.89
AMPLITUDE_TOLERANCE = 0.5
MAX_RESIDUAL_RATIO = 0.2

FIGURES = [
    ("rej_db", "ripple_200mv.dat", 0.1),
    ("rej_db_50mv", "ripple_50mv.dat", 0.025),
]

SineFit = namedtuple("SineFit", "amplitude phase_deg offset drift residual")


class MeasureError(Exception):
    pass


def read_rows(path):
    """Every non-empty row of a wrdata file as (line number, values), all finite numbers."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}")

    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append((number, values))
    return rows


def read_wrdata(path):
    rows = read_rows(path)

    # Column layout
    width = len(rows[0][1])
    if width not in (3, 4):
        raise MeasureError(f"{path}: {width} columns, expected time vin vout or time vin time vout")
    for number, values in rows:
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")

    data = np.array([values for _, values in rows])
    if width == 3:
        return data[:, 0], data[:, 1], data[:, 2]

    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError(f"{path}: the two time columns differ")
    return data[:, 0], data[:, 1], data[:, 3]


def fit_sine(time, values, freq):
    """Fit values = A sin(w t + phase) + offset + drift (t - t_mid) by least squares."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    omega = 2 * math.pi * freq
    middle = 0.5 * (time[0] + time[-1])

    basis = np.column_stack([
        np.sin(omega * time),
        np.cos(omega * time),
        np.ones_like(time),
        time - middle,
    ])
    (sin_part, cos_part, offset, drift), *_ = np.linalg.lstsq(basis, values, rcond=None)

    residual = values - basis @ np.array([sin_part, cos_part, offset, drift])
    return SineFit(
        amplitude=math.hypot(sin_part, cos_part),
        phase_deg=math.degrees(math.atan2(cos_part, sin_part)),
        offset=offset,
        drift=drift,
        residual=math.sqrt(np.mean(residual ** 2)),
    )


def rejection_db(input_amplitude, output_amplitude):
    if output_amplitude <= 0:
        raise MeasureError("output amplitude is zero, rejection is undefined")
    return 20 * math.log10(input_amplitude / output_amplitude)


def window_mean(time, values):
    # Weight each sample by its time step, since ngspice spaces samples unevenly
    steps = np.diff(time)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * steps) / (time[-1] - time[0]))


def measure(time, vin, vout, expected_amplitude, freq=RIPPLE_HZ):
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)

    # Window
    if len(time) < MIN_SAMPLES:
        raise MeasureError(f"only {len(time)} samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    # Allow a little slack, since ngspice saves its first point up to one step after tstart
    cycles = (time[-1] - time[0]) * freq
    if cycles < MIN_CYCLES - CYCLE_SLACK:
        raise MeasureError(f"window holds {cycles:.2f} cycles, need {MIN_CYCLES}")

    # Regulator alive over the whole window, not only on average
    level = window_mean(time, vout)
    if not VOUT_LOW <= level <= VOUT_HIGH:
        raise MeasureError(f"output mean {level:.3f} V is outside {VOUT_LOW} to {VOUT_HIGH} V")
    if vout.min() < VOUT_LOW or vout.max() > VOUT_HIGH:
        raise MeasureError(f"output swings {vout.min():.3f} to {vout.max():.3f} V, "
                           f"outside {VOUT_LOW} to {VOUT_HIGH} V")

    # Input ripple
    ripple_in = fit_sine(time, vin, freq)
    low = (1 - AMPLITUDE_TOLERANCE) * expected_amplitude
    high = (1 + AMPLITUDE_TOLERANCE) * expected_amplitude
    if not low <= ripple_in.amplitude <= high:
        raise MeasureError(
            f"input amplitude {ripple_in.amplitude * 1e3:.2f} mV, "
            f"expected {expected_amplitude * 1e3:.1f} mV"
        )
    if ripple_in.residual > MAX_RESIDUAL_RATIO * ripple_in.amplitude:
        raise MeasureError(
            f"input is not a {freq / 1e6:g} MHz sine: residual {ripple_in.residual * 1e3:.2f} mV rms"
        )

    # Output ripple
    ripple_out = fit_sine(time, vout, freq)
    return rejection_db(ripple_in.amplitude, ripple_out.amplitude)


def measure_file(path, expected_amplitude):
    time, vin, vout = read_wrdata(path)
    try:
        return measure(time, vin, vout, expected_amplitude)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    status = 0

    for name, filename, expected_amplitude in FIGURES:
        try:
            value = measure_file(os.path.join(folder, filename), expected_amplitude)
        except MeasureError as error:
            print(f"sinefit: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value:.3f}")

    return status


if __name__ == "__main__":
    sys.exit(main())
