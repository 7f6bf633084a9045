import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sinefit.py"

sys.path.insert(0, str(SCRIPT.parent))
import sinefit  # noqa: E402

FREQ = 1e6
OMEGA = 2 * math.pi * FREQ


def uneven_times(cycles=5, per_cycle=40, start=30e-6, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * per_cycle)
    steps *= cycles / FREQ / steps.sum()
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def sine(times, amplitude, phase_deg=0.0, offset=0.0):
    return offset + amplitude * np.sin(OMEGA * times + math.radians(phase_deg))


def phase_gap(first_deg, second_deg):
    return (first_deg - second_deg + 180.0) % 360.0 - 180.0


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(SCRIPT)],
        env=environment, capture_output=True, text=True, timeout=60,
    )


def good_folder(tmp_path):
    shutil.copy(CASES / "ripple_good_200mv.dat", tmp_path / "ripple_200mv.dat")
    shutil.copy(CASES / "ripple_good_50mv.dat", tmp_path / "ripple_50mv.dat")
    return tmp_path


# Known sine

def test_known_sine_recovered():
    times = uneven_times()
    vin = sine(times, 0.1, 0.0, 3.3)
    vout = sine(times, 3e-3, -35.0, 1.8) + 50.0 * (times - times[0])

    fit_in = sinefit.fit_sine(times, vin, FREQ)
    fit_out = sinefit.fit_sine(times, vout, FREQ)

    assert fit_in.amplitude == pytest.approx(0.1, rel=0.01)
    assert fit_out.amplitude == pytest.approx(3e-3, rel=0.01)
    assert abs(phase_gap(fit_in.phase_deg, 0.0)) < 1.0
    assert abs(phase_gap(fit_out.phase_deg, -35.0)) < 1.0
    assert fit_out.offset == pytest.approx(1.8 + 50.0 * (times[-1] - times[0]) / 2, abs=1e-6)

    expected_db = 20 * math.log10(0.1 / 3e-3)
    assert sinefit.measure(times, vin, vout, 0.1) == pytest.approx(expected_db, abs=0.1)


def test_known_sine_with_noise():
    times = uneven_times()
    rng = np.random.default_rng(11)
    vin = sine(times, 0.025, 20.0, 3.3) + rng.normal(0.0, 5e-4, times.size)
    vout = sine(times, 1e-3, 110.0, 1.8) + rng.normal(0.0, 2e-5, times.size)

    expected_db = 20 * math.log10(0.025 / 1e-3)
    assert sinefit.measure(times, vin, vout, 0.025) == pytest.approx(expected_db, abs=0.1)


# Sign and ratio

def test_inverted_output_moves_phase():
    times = uneven_times()
    vout = sine(times, 3e-3, 40.0, 1.8)

    upright = sinefit.fit_sine(times, vout, FREQ)
    inverted = sinefit.fit_sine(times, 2 * 1.8 - vout, FREQ)

    assert inverted.amplitude == pytest.approx(upright.amplitude, rel=1e-6)
    assert abs(abs(phase_gap(inverted.phase_deg, upright.phase_deg)) - 180.0) < 1.0


@pytest.mark.parametrize(
    "input_amplitude, output_amplitude, expected_db",
    [(0.1, 0.01, 20.0), (0.01, 0.1, -20.0), (0.1, 0.1, 0.0)],
)
def test_unequal_amplitudes(input_amplitude, output_amplitude, expected_db):
    times = uneven_times()
    fit_in = sinefit.fit_sine(times, sine(times, input_amplitude, 0.0, 3.3), FREQ)
    fit_out = sinefit.fit_sine(times, sine(times, output_amplitude, 60.0, 1.8), FREQ)

    result = sinefit.rejection_db(fit_in.amplitude, fit_out.amplitude)
    assert result == pytest.approx(expected_db, abs=0.01)


# Dead states and wrong inputs

def test_flat_zero_output_fails():
    times = uneven_times()
    with pytest.raises(sinefit.MeasureError, match="output mean"):
        sinefit.measure(times, sine(times, 0.1, 0.0, 3.3), np.zeros_like(times), 0.1)


def test_output_stuck_at_input_fails():
    times = uneven_times()
    vin = sine(times, 0.1, 0.0, 3.3)
    with pytest.raises(sinefit.MeasureError, match="output mean"):
        sinefit.measure(times, vin, vin.copy(), 0.1)


def test_output_swinging_out_of_window_fails():
    # mean inside the window, but the output rings 0.15 V either way
    times = uneven_times()
    vin = sine(times, 0.1, 0.0, 3.3)
    vout = sine(times, 0.15, 0.0, 1.8)
    with pytest.raises(sinefit.MeasureError, match="output swings"):
        sinefit.measure(times, vin, vout, 0.1)


def test_missing_input_ripple_fails():
    times = uneven_times()
    vin = np.full_like(times, 3.3)
    vout = sine(times, 3e-3, 0.0, 1.8)
    with pytest.raises(sinefit.MeasureError, match="input amplitude"):
        sinefit.measure(times, vin, vout, 0.1)


def test_wrong_ripple_size_fails():
    times = uneven_times()
    vin = sine(times, 0.1, 0.0, 3.3)
    vout = sine(times, 3e-3, 0.0, 1.8)
    with pytest.raises(sinefit.MeasureError, match="input amplitude"):
        sinefit.measure(times, vin, vout, 0.025)


def test_square_input_fails_residual():
    times = uneven_times()
    vin = 3.3 + 0.08 * np.sign(np.sin(OMEGA * times))
    vout = sine(times, 3e-3, 0.0, 1.8)
    with pytest.raises(sinefit.MeasureError, match="residual"):
        sinefit.measure(times, vin, vout, 0.1)


# Files

def test_both_layouts_read_alike():
    wide = sinefit.read_wrdata(CASES / "ripple_good_200mv.dat")
    plain = sinefit.read_wrdata(CASES / "ripple_plain_200mv.dat")
    for wide_column, plain_column in zip(wide, plain):
        np.testing.assert_array_equal(wide_column, plain_column)


def test_good_files_measure():
    result_200 = sinefit.measure_file(CASES / "ripple_good_200mv.dat", 0.1)
    result_50 = sinefit.measure_file(CASES / "ripple_good_50mv.dat", 0.025)
    assert result_200 == pytest.approx(20 * math.log10(0.1 / 3e-3), abs=0.01)
    assert result_50 == pytest.approx(20 * math.log10(0.025 / 1e-3), abs=0.01)


@pytest.mark.parametrize(
    "name, message",
    [
        ("ripple_empty.dat", "empty"),
        ("ripple_truncated.dat", "cut short"),
        ("ripple_short.dat", "cycles"),
        ("ripple_garbled.dat", "not a number"),
        ("ripple_six_columns.dat", "columns"),
        ("ripple_absent.dat", "no such file"),
    ],
)
def test_bad_file_fails(name, message):
    with pytest.raises(sinefit.MeasureError, match=message):
        sinefit.measure_file(CASES / name, 0.1)


def test_mismatched_time_columns_fail(tmp_path):
    lines = (CASES / "ripple_good_200mv.dat").read_text().splitlines(keepends=True)
    fields = lines[10].split()
    fields[2] = "9.99999999e-05"
    lines[10] = " " + "  ".join(fields) + " \n"
    path = tmp_path / "ripple_200mv.dat"
    path.write_text("".join(lines))

    with pytest.raises(sinefit.MeasureError, match="time columns"):
        sinefit.read_wrdata(path)


# Script end to end

def test_script_good_folder(tmp_path):
    result = run_script(good_folder(tmp_path))

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("rej_db = ")
    assert lines[1].startswith("rej_db_50mv = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(20 * math.log10(0.1 / 3e-3), abs=0.01)
    assert float(lines[1].split("=")[1]) == pytest.approx(20 * math.log10(0.025 / 1e-3), abs=0.01)


def test_script_one_bad_file(tmp_path):
    folder = good_folder(tmp_path)
    shutil.copy(CASES / "ripple_truncated.dat", folder / "ripple_50mv.dat")

    result = run_script(folder)

    lines = result.stdout.splitlines()
    assert result.returncode != 0
    assert len(lines) == 1
    assert lines[0].startswith("rej_db = ")
    assert "ripple_50mv.dat" in result.stderr


def test_script_missing_file(tmp_path):
    shutil.copy(CASES / "ripple_good_50mv.dat", tmp_path / "ripple_50mv.dat")

    result = run_script(tmp_path)

    assert result.returncode != 0
    assert result.stdout.startswith("rej_db_50mv = ")
    assert "rej_db =" not in result.stdout
    assert "ripple_200mv.dat" in result.stderr
