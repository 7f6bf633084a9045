import math
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from model.ldo import Amplifier, Network, OutputStage, Regulator, phase_margin, pick  # noqa: E402
from model.spice import ModelError, printed, read_columns, read_complex  # noqa: E402


# Printed values

LOG = """Circuit: Wakrel operating point

op_vin = 3.300000e+00
  op_vout = 1.799512e+00
i(vsource) = -5.012000e-03
Index   time            v(vout)
"""


def test_printed_values_read_back():
    values = printed(LOG, ["op_vout", "i(vsource)", "OP_VIN"])
    assert values == {"op_vout": 1.799512, "i(vsource)": -5.012e-3, "OP_VIN": 3.3}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_printed_takes_the_later_line(first, second):
    log = f"op_vout = {first}\nop_vout = {second}\n"
    assert printed(log, ["op_vout"]) == {"op_vout": second}


@pytest.mark.parametrize(
    "line, message",
    [
        ("", "no line"),
        ("op_gate = 1.43", "no line"),
        ("op_vout = 1.8 V", "no line"),
        ("op_vout = 1.8V", "not a number"),
        ("op_vout = 1.0e+00,0.0e+00", "not a number"),
        ("op_vout = nan", "not finite"),
        ("op_vout = inf", "not finite"),
        ("op_vout = -inf", "not finite"),
    ],
)
def test_printed_bad_value_fails(line, message):
    with pytest.raises(ModelError, match=message):
        printed(f"Circuit: Wakrel\n{line}\n", ["op_vout"])


# AC files

FREQUENCY = [10.0, 100.0, 1e3, 1e4]
VECTORS = [
    [1 + 2j, -0.5 + 0.25j, 3e-3 - 4e-3j, -7.5e-6],
    [-1.0, 2.5 - 3j, 1e-9 + 2e-9j, -0.125j],
    [0.75 - 0.5j, -2e-3, 4.5e3 + 1j, 6e-12 - 8e-12j],
]


def test_ac_file_reads_back_exactly():
    frequency, vectors = read_complex(CASES / "model_ac_good.dat", 3)
    np.testing.assert_array_equal(frequency, FREQUENCY)
    assert len(vectors) == 3
    for found, expected in zip(vectors, VECTORS):
        np.testing.assert_array_equal(found, np.array(expected, dtype=complex))


def test_columns_read_back_exactly():
    data = read_columns(CASES / "model_ac_good.dat", 9)
    assert data.shape == (4, 9)
    np.testing.assert_array_equal(data[:, 6], FREQUENCY)
    np.testing.assert_array_equal(data[:, 8], [-0.5, 0.0, 1.0, -8e-12])


@pytest.mark.parametrize(
    "name, count, message",
    [
        ("model_ac_empty.dat", 3, "empty"),
        ("model_ac_truncated.dat", 3, "cut short"),
        ("model_ac_ragged.dat", 3, "8 columns, expected 9"),
        ("model_ac_good.dat", 2, "9 columns, expected 6"),
        ("model_ac_garbled.dat", 3, "not a number"),
        ("model_ac_nan.dat", 3, "not finite"),
        ("model_ac_inf.dat", 3, "not finite"),
        ("model_ac_frequency_differs.dat", 3, "frequency columns differ"),
        ("model_ac_falling.dat", 3, "does not rise"),
        ("model_ac_repeated.dat", 3, "does not rise"),
        ("model_ac_absent.dat", 3, "no such file"),
    ],
)
def test_bad_ac_file_fails(name, count, message):
    with pytest.raises(ModelError, match=message):
        read_complex(CASES / name, count)


# Interpolation

SWEEP = np.array([10.0, 100.0, 1000.0])


@pytest.mark.parametrize(
    "at, expected",
    [(10.0, 4.0), (10**1.5, 3 - 0.5j), (10**2.25, 1.0), (1000.0, -2 + 3j)],
)
def test_pick_on_log_frequency(at, expected):
    values = np.array([4.0, 2 - 1j, -2 + 3j])
    assert pick(SWEEP, values, at) == pytest.approx(expected, abs=1e-12)


def test_pick_real_values():
    assert pick(SWEEP, np.array([10.0, 20.0, 40.0]), 10**1.5) == pytest.approx(15.0, abs=1e-12)


@pytest.mark.parametrize("at", [9.99, 1000.01, math.nan])
def test_pick_outside_sweep_fails(at):
    with pytest.raises(ValueError, match="outside the sweep"):
        pick(SWEEP, np.array([4.0, 2.0, 1.0]), at)


# Phase margin

P1 = 2 * math.pi * 1e3
P2 = 2 * math.pi * 1e6
GRID = np.logspace(1, 8, 141)


def two_pole(gain):
    s = 2j * np.pi * GRID
    return gain / ((1 + s / P1) * (1 + s / P2))


def two_pole_answer(gain):
    # |T| = 1 is a quadratic in w^2
    a = 1 / (P1 * P2) ** 2
    b = 1 / P1**2 + 1 / P2**2
    c = 1 - gain**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / P1) + math.atan(w / P2))


@pytest.mark.parametrize("gain", [1000.0, 2000.0])
def test_two_pole_margin(gain):
    crossover, margin, start = phase_margin(GRID, two_pole(gain))
    expected_crossover, expected_margin = two_pole_answer(gain)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert start == pytest.approx(0.0, abs=1.0)


def test_doubled_gain_is_outside_tolerance():
    crossover, margin, _ = phase_margin(GRID, two_pole(2000.0))
    expected_crossover, expected_margin = two_pole_answer(1000.0)
    assert crossover != pytest.approx(expected_crossover, rel=0.01)
    assert margin != pytest.approx(expected_margin, abs=0.5)


def test_inverted_loop_shows_in_start_phase():
    # the margin of an inverted loop reads 180 degrees high, so callers must check the start phase
    _, _, start = phase_margin(GRID, -two_pole(1000.0))
    assert abs(start) == pytest.approx(180.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(-60.0, -150.0), (-150.0, -60.0)])
def test_first_crossing_counts(first, second):
    # falls through 0 dB at 100 Hz, rises at 10 kHz, falls again at 1 MHz
    axis = np.log10(GRID)
    magnitude_db = 20 * np.cos(np.pi * (axis - 1) / 2)
    phase = np.interp(axis, [1, 3, 5, 8], [first, first, second, second])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))

    crossover, margin, start = phase_margin(GRID, loop)
    assert crossover == pytest.approx(100.0, rel=0.01)
    assert margin == pytest.approx(180 + first, abs=0.5)
    assert start == pytest.approx(first, abs=1e-9)


@pytest.mark.parametrize("gain", [0.5, 1e8])
def test_loop_that_never_crosses_fails(gain):
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        phase_margin(GRID, two_pole(gain))


def test_loop_with_nan_fails():
    loop = two_pole(1000.0)
    loop[20] = complex(math.nan, math.nan)
    with pytest.raises(ValueError):
        phase_margin(GRID, loop)


# Node equations

@pytest.mark.parametrize("plus, minus, node_in, node_mid", [("in", 0, 2.0, 1.5), (0, "in", -2.0, -1.5)])
def test_divider(plus, minus, node_in, node_mid):
    net = Network(["in", "mid"], ["supply"])
    net.admittance("in", "mid", 1 / 1e3)
    net.admittance("mid", 0, 1 / 3e3)
    net.voltage("supply", plus, minus, 2.0)
    result = net.solve()

    assert result["in"] == pytest.approx(node_in)
    assert result["mid"] == pytest.approx(node_mid)
    # a source that delivers power reads negative, as in ngspice
    assert result["i(supply)"] == pytest.approx(-2.0 / 4e3)


def test_rc_lowpass_at_its_corner():
    resistance, capacitance = 1e3, 1e-9
    s = 2j * math.pi / (2 * math.pi * resistance * capacitance)
    net = Network(["in", "out"], ["supply"])
    net.admittance("in", "out", 1 / resistance)
    net.admittance("out", 0, s * capacitance)
    net.voltage("supply", "in", 0, 1.0)
    result = net.solve()

    assert result["out"] == pytest.approx(0.5 - 0.5j)
    assert np.degrees(np.angle(result["out"])) == pytest.approx(-45.0)
    assert result["i(supply)"] == pytest.approx(-(0.5 + 0.5j) / resistance)


def test_injected_and_drawn_currents():
    # 1 mA into a 1 kOhm node, and a 1 mS transconductor drawing from a 10 kOhm node
    net = Network(["in", "out"])
    net.admittance("in", 0, 1e-3)
    net.inject("in", 1e-3)
    net.admittance("out", 0, 1e-4)
    net.draw("out", "in", 1e-3)
    result = net.solve()

    assert result["in"] == pytest.approx(1.0)
    assert result["out"] == pytest.approx(-10.0)


# Output stage

PORTS = ["vin", "gate", "vout", "fb", "comp", "pull"]
STAGE_FREQUENCY = np.logspace(1, 8, 8)
STAGE = {
    "gm": 16e-3,
    "gds": 0.5e-3,
    "c_gate_in": 17e-12 + 8e-12,
    "c_gate_out": 2e-12,
    "c_gate": 20e-15,
    "c_out_in": 1e-12,
    "cc": 20e-12,
    "c_comp": 10e-15,
    "c_load": 500e-12,
    "g_top": 1 / 30e3,
    "g_bottom": 1 / 60e3,
    "c_fb": 5e-15,
    "gm_sink": 3e-3,
    "c_out_pull": 0.2e-12,
    "y_pull": 0.4e-3,
}
LOAD_CONDUCTANCE = 1 / 360


def stage_admittance():
    """y[k, i, j] of a pass stage built from STAGE: current drawn from port i per volt at port j."""
    element = STAGE
    s = 2j * np.pi * STAGE_FREQUENCY
    y = np.zeros((len(STAGE_FREQUENCY), len(PORTS), len(PORTS)), dtype=complex)

    def draw(node, control, value):
        y[:, PORTS.index(node), PORTS.index(control)] += value

    def between(first, second, value):
        for node, other in ((first, second), (second, first)):
            draw(node, node, value)
            draw(node, other, -value)

    # pass device: gm (vin - gate) + gds (vin - vout) leaves vin and enters vout
    for node, sign in (("vin", 1), ("vout", -1)):
        draw(node, "vin", sign * (element["gm"] + element["gds"]))
        draw(node, "gate", -sign * element["gm"])
        draw(node, "vout", -sign * element["gds"])

    between("gate", "vin", s * element["c_gate_in"])
    between("gate", "vout", s * element["c_gate_out"])
    between("vout", "vin", s * element["c_out_in"])
    between("comp", "vout", s * element["cc"])
    between("vout", "fb", element["g_top"])
    between("vout", "pull", s * element["c_out_pull"])
    draw("gate", "gate", s * element["c_gate"])
    draw("comp", "comp", s * element["c_comp"])
    draw("vout", "vout", LOAD_CONDUCTANCE + s * element["c_load"])
    draw("fb", "fb", element["g_bottom"] + s * element["c_fb"])
    draw("pull", "pull", element["y_pull"])

    # output sink: drain on vout, gate on pull, source on ground
    draw("vout", "pull", element["gm_sink"])
    return y


@pytest.mark.parametrize("name", [name for name in STAGE if name != "c_load"])
def test_stage_elements_read_back(name):
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    np.testing.assert_allclose(getattr(stage, name), STAGE[name], rtol=1e-9)


def test_stage_load_capacitance_reads_back():
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    np.testing.assert_allclose(stage.c_load, STAGE["c_load"], rtol=1e-9)


def test_stage_stamps_back_into_its_own_admittance():
    y = stage_admittance()
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, y)
    quiet = {field.name: np.zeros(len(STAGE_FREQUENCY), dtype=complex) for field in fields(Amplifier)}
    quiet["frequency"] = STAGE_FREQUENCY
    regulator = Regulator(stage, Amplifier(**quiet), np.zeros(len(STAGE_FREQUENCY)))

    order = [Regulator.NODES.index(port) for port in PORTS]
    for k in range(len(STAGE_FREQUENCY)):
        stamped = regulator.network(k).a[np.ix_(order, order)]
        np.testing.assert_allclose(stamped, y[k], rtol=1e-9, atol=1e-15)
