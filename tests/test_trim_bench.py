import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "scripts" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

from model.spice import ModelError  # noqa: E402

HOLD = 20e-6


def write_run(path, levels, unit_ua=2.0, end=None, step=0.1e-6):
    """A wrdata file of vout and the probe's current: each window holds its level, with a 1 mV
    ramp across its read so that the mean, lowest and highest differ."""
    end = end if end is not None else trim.SETTLE + len(levels) * HOLD
    rows = []
    for time in np.arange(0, end + step / 2, step):
        index = int((time - trim.SETTLE) // HOLD) if time > trim.SETTLE else 0
        index = min(index, len(levels) - 1)
        window_end = trim.SETTLE + (index + 1) * HOLD
        vout = levels[index] + 1e-3 * (time - (window_end - trim.READ)) / trim.READ
        rows.append(f" {time:.9e} {vout:.9e} {time:.9e} {-unit_ua * 1e-6:.9e}\n")
    path.write_text("".join(rows))


def test_steps_hold_each_level():
    points = trim.steps([0.0, 1.8, 0.0], HOLD, 1e-8)
    assert points == [(0.0, 0.0), (trim.SETTLE + HOLD, 0.0), (trim.SETTLE + HOLD + 1e-8, 1.8),
                      (trim.SETTLE + 2 * HOLD, 1.8), (trim.SETTLE + 2 * HOLD + 1e-8, 0.0)]


def test_bits_are_lsb_first():
    assert trim.bits(1) == [1, 0, 0, 0, 0]
    assert trim.bits(26) == [0, 1, 0, 1, 1]


def test_windows_read_the_end_of_each_hold(tmp_path):
    levels = [1.83, 1.80, 1.85]
    write_run(tmp_path / "run.dat", levels)
    found = trim.windows(SimpleNamespace(folder=tmp_path), "run", len(levels), HOLD)
    for (mean, low, high, unit), level in zip(found, levels):
        assert mean == pytest.approx(level + 0.5e-3, abs=0.05e-3)
        assert low == pytest.approx(level, abs=0.06e-3)
        assert high == pytest.approx(level + 1e-3, abs=1e-9)
        assert unit == pytest.approx(2.0)


def test_windows_of_a_cut_run_fail(tmp_path):
    write_run(tmp_path / "run.dat", [1.83, 1.80, 1.85], end=trim.SETTLE + 2.5 * HOLD)
    with pytest.raises(ModelError, match="too few samples in window 2"):
        trim.windows(SimpleNamespace(folder=tmp_path), "run", 3, HOLD)


def test_windows_of_a_garbled_run_fail(tmp_path):
    write_run(tmp_path / "run.dat", [1.83, 1.80])
    text = (tmp_path / "run.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "run.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError):
        trim.windows(SimpleNamespace(folder=tmp_path), "run", 2, HOLD)


def test_windows_of_a_missing_run_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        trim.windows(SimpleNamespace(folder=tmp_path), "run", 2, HOLD)


def devices(text):
    """The netlist's lines other than its sources' values, in order."""
    return [line.split("PWL")[0] for line in text.splitlines()]


def test_both_runs_place_the_same_devices_in_the_same_order():
    # ngspice draws the mismatch device by device, so only source values may differ
    table = trim.netlist([3.3] * 32, [5e-3] * 32, list(range(32)), trim.HOLD, trim.POINT_EDGE)
    held = trim.netlist([point[0] for point in trim.POINTS], [point[1] for point in trim.POINTS],
                        [8] * len(trim.POINTS), trim.HELD_HOLD, trim.POINT_EDGE)
    assert devices(table) == devices(held)
    assert f"Xldo {' '.join(trim.LDO_PORTS)} wakrel_ldo" in table
