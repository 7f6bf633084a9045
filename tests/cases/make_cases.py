#!/usr/bin/env python3
"""Writes the ripple_*.dat waveforms for tests/test_sinefit.py into this folder."""

import math
from pathlib import Path

import numpy as np

RIPPLE_HZ = 1e6
CYCLES = 5
SAMPLES_PER_CYCLE = 24
WINDOW_START = 40e-6
OUTPUT_PHASE_DEG = -70.0
OUTPUT_DRIFT = 100.0

HERE = Path(__file__).resolve().parent


def sample_times(rng, cycles):
    count = cycles * SAMPLES_PER_CYCLE
    steps = rng.uniform(0.4, 1.6, count)
    steps *= cycles / RIPPLE_HZ / steps.sum()
    times = WINDOW_START + np.concatenate([[0.0], np.cumsum(steps)])
    times[-1] = WINDOW_START + cycles / RIPPLE_HZ
    return times


def ripple(times, input_amplitude, output_amplitude):
    omega = 2 * math.pi * RIPPLE_HZ
    vin = 3.3 + input_amplitude * np.sin(omega * times)
    vout = (
        1.8
        + OUTPUT_DRIFT * (times - WINDOW_START)
        + output_amplitude * np.sin(omega * times + math.radians(OUTPUT_PHASE_DEG))
    )
    return vin, vout


def wrdata_text(columns):
    # Same layout as ngspice wrdata: each value as " %.8e ", one row per line
    rows = np.column_stack(columns)
    return "".join("".join(f" {value:.8e} " for value in row) + "\n" for row in rows)


def main():
    rng = np.random.default_rng(1)
    times = sample_times(rng, CYCLES)

    vin_200, vout_200 = ripple(times, 0.1, 3e-3)
    vin_50, vout_50 = ripple(times, 0.025, 1e-3)
    good_200 = wrdata_text([times, vin_200, times, vout_200])

    cases = {}

    # Good waveforms
    cases["ripple_good_200mv.dat"] = good_200
    cases["ripple_good_50mv.dat"] = wrdata_text([times, vin_50, times, vout_50])
    cases["ripple_plain_200mv.dat"] = wrdata_text([times, vin_200, vout_200])

    # Broken files
    cases["ripple_empty.dat"] = ""
    cases["ripple_truncated.dat"] = good_200[:-20]

    short_times = sample_times(rng, 3)
    cases["ripple_short.dat"] = wrdata_text([short_times, *ripple(short_times, 0.1, 3e-3)])

    lines = good_200.splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("  ", "", 1)
    lines[middle + 1] = "doAnalyses: TRAN:  Timestep too small\n"
    cases["ripple_garbled.dat"] = "".join(lines)

    cases["ripple_six_columns.dat"] = wrdata_text(
        [times, vin_200, times, vout_200, times, np.full_like(times, 5e-3)]
    )

    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
