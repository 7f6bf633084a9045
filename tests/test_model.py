import math
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from model.elements import Admittance, Response, constant, fit, fit_admittance  # noqa: E402
from model.ldo import Amplifier, Network, OutputStage, Regulator, phase_margin, pick, tian  # noqa: E402
from model.stitch import Stitched  # noqa: E402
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


# Fits

FIT_GRID = np.logspace(1, 8, 141)


def response(gain, zeros_hz=(), poles_hz=(), origin=0):
    # a positive frequency is a left-half-plane root
    return Response(gain=gain, zeros=tuple(-2 * math.pi * f for f in zeros_hz),
                    poles=tuple(-2 * math.pi * f for f in poles_hz), origin=origin)


@pytest.mark.parametrize(
    "known, zeros, poles",
    [
        (response(4.9e-6, poles_hz=[2.7e6]), 0, 1),
        (response(-0.975e-3, poles_hz=[1e6]), 0, 1),
        (response(33e-6, zeros_hz=[8e5], poles_hz=[9e5, 40e6]), 1, 2),
        (response(1.9e-3, zeros_hz=[-1.2e8], poles_hz=[2e7]), 1, 1),
    ],
)
def test_fit_recovers_poles_and_zeros(known, zeros, poles):
    found = fit(FIT_GRID, known(FIT_GRID), zeros, poles, band=(10.0, 1e8))
    assert found.gain == pytest.approx(known.gain, rel=1e-9)
    np.testing.assert_allclose(sorted(np.abs(found.poles)), sorted(np.abs(known.poles)), rtol=1e-6)
    np.testing.assert_allclose(sorted(found.zeros, key=abs), sorted(known.zeros, key=abs), rtol=1e-6)
    assert found.error < 1e-6


def test_fit_with_a_zero_at_the_origin():
    known = response(8e-12, zeros_hz=[5e7], poles_hz=[9e5], origin=1)
    found = fit(FIT_GRID, known(FIT_GRID), 1, 1, origin=1, band=(10.0, 1e8))
    assert found.gain == pytest.approx(8e-12, rel=1e-9)
    assert found.poles[0] == pytest.approx(-2 * math.pi * 9e5, rel=1e-6)


def test_fit_pins_the_low_end():
    # a pole at 10 MHz fitted as a constant: the gain is the low end, the misfit shows in the error
    known = response(2.0, poles_hz=[1e7])
    found = fit(FIT_GRID, known(FIT_GRID), 0, 0, band=(10.0, 1e8))
    assert found.gain == pytest.approx(2.0, rel=1e-6)
    assert found.error > 0.5


def test_fit_keeps_its_poles_stable():
    # a right-half-plane pole cannot be fitted, so it comes back reflected and the error says so
    s = 2j * np.pi * FIT_GRID
    unstable = 1 / (1 - s / (2 * np.pi * 1e6))
    found = fit(FIT_GRID, unstable, 0, 1, band=(10.0, 1e8))
    assert all(pole.real < 0 for pole in found.poles)
    assert found.error > 0.5


@pytest.mark.parametrize("values", [np.zeros(141), np.full(141, np.nan)])
def test_fit_of_nothing_fails(values):
    with pytest.raises(ValueError):
        fit(FIT_GRID, values, 0, 1)


def test_fit_admittance():
    found = fit_admittance(FIT_GRID, Admittance(0.17e-6, 47e-15)(FIT_GRID), band=(10.0, 1e8))
    assert found.g == pytest.approx(0.17e-6, rel=1e-9)
    assert found.c == pytest.approx(47e-15, rel=1e-9)


def test_described_in_hertz():
    text = response(1.9e-3, zeros_hz=[-1.2e8], poles_hz=[2e7]).describe("mS", 1e3)
    assert text.startswith("1.9 mS, pole 2e+07 Hz, zero -1.2e+08 Hz")


# Output stage

PORTS = ["vin", "gate", "vout", "fb", "comp", "sense", "copy_top"]
STAGE_FREQUENCY = np.logspace(1, 8, 15)
STAGE = {
    "gm": 13.9e-3,
    "gds": 0.36e-3,
    "c_gate_in": 0.52e-12 + 1.28e-12,
    "c_gate_out": 0.13e-12,
    "c_out_gate": 0.5e-12,
    "c_gate": 20e-15,
    "c_out_in": 1e-12,
    "cc": 10.1e-12,
    "c_out_comp": 10.3e-12,
    "c_ff": 0.46e-12,
    "c_comp": 19e-15,
    "c_load": 500e-12,
    "g_load": 1 / 360,
    "gm_sink": 59e-6,
    "gm_copy": 73.5e-6,
    "gmb_copy": 22.2e-6,
    "gds_copy": 0.99e-6,
    "c_copy_source": 7.8e-15,
    "c_copy_drain": 0.85e-15,
}
G_TOP, G_BOTTOM, C_FB = 1 / 30e3, 1 / 60e3, 5e-15


def stage_admittance(frequency=STAGE_FREQUENCY, c_top=0.0, **changes):
    """y[k, i, j] of a pass stage built from STAGE: current drawn from port i per volt at port j.

    `c_top` is a capacitor from vout to fb, across the divider's upper part.
    """
    element = {**STAGE, **changes}
    s = 2j * np.pi * frequency
    y = np.zeros((len(frequency), len(PORTS), len(PORTS)), dtype=complex)

    def draw(node, control, value):
        y[:, PORTS.index(node), PORTS.index(control)] += value

    def row(node, other, value):
        draw(node, node, value)
        draw(node, other, -value)

    def between(first, second, value):
        row(first, second, value)
        row(second, first, value)

    # pass device: gm (vin - gate) + gds (vin - vout) leaves vin and enters vout
    for node, sign in (("vin", 1), ("vout", -1)):
        draw(node, "vin", sign * (element["gm"] + element["gds"]))
        draw(node, "gate", -sign * element["gm"])
        draw(node, "vout", -sign * element["gds"])

    # the MOSFETs' capacitances differ by the row that sees them
    row("gate", "vin", s * element["c_gate_in"])
    row("vin", "gate", s * element["c_gate_in"])
    row("gate", "vout", s * element["c_gate_out"])
    row("vout", "gate", s * element["c_out_gate"])
    row("vout", "vin", s * element["c_out_in"])
    row("vin", "vout", s * element["c_out_in"])
    row("comp", "vout", s * element["cc"])
    row("vout", "comp", s * element["c_out_comp"])
    between("comp", "vin", s * element["c_ff"])
    between("vout", "fb", G_TOP + s * c_top)
    draw("gate", "gate", s * element["c_gate"])
    draw("comp", "comp", s * element["c_comp"])
    draw("vout", "vout", element["g_load"] + s * element["c_load"])
    draw("fb", "fb", G_BOTTOM + s * C_FB)

    # output sink: drain on vout, gate on comp, source on ground
    draw("vout", "comp", element["gm_sink"])

    # copy: drain on sense, source on copy_top, body on vin
    top = {"gate": -element["gm_copy"], "vin": -element["gmb_copy"], "sense": -element["gds_copy"],
           "copy_top": element["gm_copy"] + element["gmb_copy"] + element["gds_copy"]}
    for column, value in top.items():
        draw("copy_top", column, value)
        draw("sense", column, -value)
    between("gate", "copy_top", s * element["c_copy_source"])
    between("gate", "sense", s * element["c_copy_drain"])
    return y


@pytest.mark.parametrize("name", list(STAGE))
def test_stage_elements_read_back(name):
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    assert getattr(stage, name) == pytest.approx(STAGE[name], rel=1e-9)


def test_stage_divider_reads_back():
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    assert [(upper, lower) for upper, lower, _ in stage.divider] == [("vout", "fb"), ("fb", 0)]
    assert [conductance for _, _, conductance in stage.divider] == pytest.approx([G_TOP, G_BOTTOM], rel=1e-9)
    assert stage.c_taps == {"fb": pytest.approx(C_FB, rel=1e-9)}
    assert stage.tap_resistance("fb") == pytest.approx(20e3, rel=1e-9)
    assert (stage.copy_drain, stage.copy_source) == ("sense", "copy_top")


def test_capacitor_across_the_divider_reads_and_stamps_back():
    # 1 pF from vout to fb belongs to neither node's ground capacitance
    y = stage_admittance(c_top=1e-12)
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, y)
    assert stage.c_divider == [("vout", "fb", pytest.approx(1e-12, rel=1e-9))]
    assert stage.c_taps == {"fb": pytest.approx(C_FB, rel=1e-9)}
    assert stage.c_load == pytest.approx(STAGE["c_load"], rel=1e-9)
    assert stage.elements()["c_vout_fb_ff"] == pytest.approx(1000, rel=1e-9)
    for k, frequency in enumerate(STAGE_FREQUENCY):
        net = Network(PORTS)
        stage.stamp(net, frequency)
        np.testing.assert_allclose(net.a, y[k], rtol=1e-9, atol=1e-15)

    # without it the stamp misses the fb column of vout's row by exactly s C
    plain = replace(stage, c_divider=None)
    k = int(np.argmin(np.abs(STAGE_FREQUENCY - 1e6)))
    net = Network(PORTS)
    plain.stamp(net, STAGE_FREQUENCY[k])
    missing = net.a[PORTS.index("vout"), PORTS.index("fb")] - y[k, PORTS.index("vout"), PORTS.index("fb")]
    assert missing == pytest.approx(2j * np.pi * STAGE_FREQUENCY[k] * 1e-12, rel=1e-6)


def test_pass_device_run_alone_splits_cgs_from_cgv():
    y = np.zeros((len(STAGE_FREQUENCY), 3, 3), dtype=complex)
    s = 2j * np.pi * STAGE_FREQUENCY
    y[:, 1, 1] = s * 1.28e-12
    y[:, 1, 0] = -s * 1.28e-12
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance(), device=(["vin", "gate", "vout"], y))
    elements = stage.elements()
    assert elements["cgs_pass_pf"] == pytest.approx(1.28, rel=1e-9)
    assert elements["cgv_pf"] == pytest.approx(0.52, rel=1e-9)


def test_stage_stamps_back_into_its_own_admittance():
    y = stage_admittance()
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, y)
    for k, frequency in enumerate(STAGE_FREQUENCY):
        net = Network(PORTS)
        stage.stamp(net, frequency)
        np.testing.assert_allclose(net.a, y[k], rtol=1e-9, atol=1e-15)


def test_stage_without_copy_ports():
    ports = [port for port in PORTS if port not in ("sense", "copy_top")]
    keep = [PORTS.index(port) for port in ports]
    y = stage_admittance()[:, keep][:, :, keep]
    stage = OutputStage.from_admittance(ports, STAGE_FREQUENCY, y)
    assert stage.copy_drain is None and stage.gm_copy == 0.0
    assert stage.gm_sink == pytest.approx(STAGE["gm_sink"], rel=1e-9)
    assert stage.g_load == pytest.approx(STAGE["g_load"], rel=1e-9)


# Known networks

def quiet_amplifier(**elements):
    """An amplifier with every element zero but those given."""
    nothing = Admittance(0.0, 0.0)
    values = dict(
        gm1=0.0, fold=constant(1.0), gm1_comp=0.0, tail=constant(1.0), reference=constant(1.0),
        g_out=nothing, g_return=nothing, gm_c=constant(0.0), alpha=constant(0.0),
        feedthrough={"vin": constant(0.0)}, direct={"vin": constant(0.0)}, lines=("vin",),
    )
    values.update(elements)
    return Amplifier(**values)


def plain_stage(**elements):
    values = dict(gm=14e-3, gds=0.36e-3, c_gate_in=18e-12, c_gate_out=0.0, c_gate=0.0, c_out_gate=0.0,
                  c_out_in=0.0, cc=20e-12, c_ff=0.0, c_comp=0.0, g_load=1 / 360, c_load=500e-12,
                  divider=[("vout", "fb", G_TOP), ("fb", 0, G_BOTTOM)], c_taps={"fb": 0.0})
    values.update(elements)
    return OutputStage(**values)


QUIET_CORE = {"vref": np.zeros(3), "nbias": np.zeros(3), "ncas": np.zeros(3)}
KNOWN_FREQUENCY = np.array([1e3, 1e6, 1e7])


@pytest.mark.parametrize("alpha", [1.0, -1.0])
@pytest.mark.parametrize("feedthrough", [33e-6, -33e-6])
def test_rejection_of_a_known_network(alpha, feedthrough):
    # pass device, Cg to vin, Cc into a current buffer of gain alpha, a buffer fed from vin, and the load
    gm, gds, cg, cc, c_load = 14e-3, 0.36e-3, 18e-12, 20e-12, 500e-12
    g_load = 1 / 360 + G_TOP * G_BOTTOM / (G_TOP + G_BOTTOM)
    g_out, gm_c = 0.17e-6, 1.9e-3
    amplifier = quiet_amplifier(g_out=Admittance(g_out, 0.0), gm_c=constant(gm_c), alpha=constant(alpha),
                                feedthrough={"vin": constant(feedthrough)})
    found = Regulator(plain_stage(), amplifier, QUIET_CORE, KNOWN_FREQUENCY).rejection()

    s = 2j * np.pi * KNOWN_FREQUENCY
    gate = s * cg + g_out
    share = s * cc / (gm_c + s * cc)
    through_buffer = 1 + gm * alpha / gate
    expected = ((gds + gm * g_out / gate + share * feedthrough * through_buffer)
                / (gds + g_load + s * c_load + share * gm_c * through_buffer))
    np.testing.assert_allclose(found, expected, rtol=1e-9)


@pytest.mark.parametrize("c_ff", [0.45e-12, -0.45e-12])
@pytest.mark.parametrize("gm_sink", [59e-6, -59e-6])
def test_rejection_with_cff_and_the_sink_on_comp(c_ff, gm_sink):
    # as above, with Cff from vin into comp and a sink that comp drives into vout, solved by hand
    gm, gds, cg, cc, c_load = 13.9e-3, 0.36e-3, 1.8e-12, 10e-12, 500e-12
    g_load = 1 / 360 + G_TOP * G_BOTTOM / (G_TOP + G_BOTTOM)
    g_out, gm_c, alpha, feedthrough = 1.8e-6, 6.4e-3, 1.0, 125e-6
    stage = plain_stage(gm=gm, gds=gds, c_gate_in=cg, cc=cc, c_ff=c_ff, gm_sink=gm_sink)
    amplifier = quiet_amplifier(g_out=Admittance(g_out, 0.0), gm_c=constant(gm_c), alpha=constant(alpha),
                                feedthrough={"vin": constant(feedthrough)})
    found = Regulator(stage, amplifier, QUIET_CORE, KNOWN_FREQUENCY).rejection()

    # comp = c0 + c1 vout, the buffer's current b0 + b1 vout, and the gate from the buffer's current
    s = 2j * np.pi * KNOWN_FREQUENCY
    y_load = g_load + s * c_load
    comp_total = gm_c + s * (cc + c_ff)
    c0, c1 = (feedthrough + s * c_ff) / comp_total, s * cc / comp_total
    b0, b1 = s * (gm_c * c_ff - feedthrough * (cc + c_ff)) / comp_total, gm_c * c1
    gate = s * cg + g_out
    expected = ((gm + gds - gm * (s * cg + alpha * b0) / gate - (gm_sink - s * cc) * c0)
                / (gm * alpha * b1 / gate + gds + y_load + s * cc + (gm_sink - s * cc) * c1))
    np.testing.assert_allclose(found, expected, rtol=1e-9)


def test_cff_of_the_other_sign_moves_the_rejection():
    # the same network's 1 MHz figure must depend on the sign of Cff, or the test above proves little
    stage = plain_stage(gm=13.9e-3, c_gate_in=1.8e-12, cc=10e-12)
    amplifier = quiet_amplifier(g_out=Admittance(1.8e-6, 0.0), gm_c=constant(6.4e-3), alpha=constant(1.0),
                                feedthrough={"vin": constant(125e-6)})
    figures = [abs(Regulator(replace(stage, c_ff=c_ff), amplifier, QUIET_CORE, KNOWN_FREQUENCY).rejection()[1])
               for c_ff in (0.45e-12, -0.45e-12)]
    assert abs(20 * np.log10(figures[0] / figures[1])) > 1


@pytest.mark.parametrize("gm", [1e-3, -1e-3])
def test_tian_loop_gain_of_one_transconductor(gm):
    # gm draws from the driver's node per volt at the controlled node; each side has its own load
    g_node, c_node, g_driver, c_driver = 1e-5, 2e-12, 3e-5, 5e-12
    for frequency in (1e3, 1e6, 1e8):
        s = 2j * np.pi * frequency

        def build():
            net = Network(["node", "driver"], ["probe"])
            net.admittance("node", 0, g_node + s * c_node)
            net.admittance("driver", 0, g_driver + s * c_driver)
            net.draw("driver", "node", gm)
            return net

        expected = gm / (g_node + g_driver + s * (c_node + c_driver))
        assert tian(build, "node", "driver") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_regulator_loop_gain_of_a_known_network(sign):
    # the loop through gm1 alone, with vin behind the source's 1 Ohm and 1 nH, which the pass device loads
    gm, gds, gm1, g_out, cg = 14e-3, 0.36e-3, sign * 5e-6, 0.17e-6, 18e-12
    stage = plain_stage(cc=0.0, c_gate_in=0.0, c_gate=cg)
    amplifier = quiet_amplifier(gm1=gm1, g_out=Admittance(g_out, 0.0), gm_c=constant(1e-3))
    found = Regulator(stage, amplifier, QUIET_CORE, KNOWN_FREQUENCY).loop_gain()

    s = 2j * np.pi * KNOWN_FREQUENCY
    beta = G_TOP / (G_TOP + G_BOTTOM)
    load = 1 / 360 + G_TOP * G_BOTTOM / (G_TOP + G_BOTTOM) + s * 500e-12
    source = 1 / (1.0 + s * 1e-9)
    output = gm / (gds + load + (gm + gds) * load / source)
    expected = gm1 * beta * output / (g_out + s * cg)
    np.testing.assert_allclose(found, expected, rtol=1e-9)


@pytest.mark.parametrize("adapt", [82e-6, -82e-6])
def test_loop_gain_through_the_copy_path(adapt):
    # gate to the copy, degenerated by the limit at copy_top, across the sense diode, and back through
    # both fold nodes: into comp, which the buffer carries to gate, and through the fold at gate
    gm_copy, g_limit, g_sense, g_out, cg, gm_c, alpha, fold_share = 73.5e-6, 66.5e-6, 82e-6, 1.8e-6, 1.8e-12, \
        6.4e-3, 1.0, -0.6
    stage = plain_stage(gm=0.0, gds=0.0, cc=0.0, c_gate_in=0.0, c_gate=cg, gm_copy=gm_copy,
                        copy_drain="sense", copy_source="copy_top")
    amplifier = quiet_amplifier(
        g_out=Admittance(g_out, 0.0), gm_c=constant(gm_c), alpha=constant(alpha),
        feedthrough={"vin": constant(0.0), "copy_top": constant(0.0)},
        direct={"vin": constant(0.0), "copy_top": constant(0.0)},
        sense_load=constant(g_sense), adapt=constant(adapt), adapt_fold=constant(fold_share),
        limit=constant(g_limit), limit_feed={"vin": constant(0.0)}, copy_drain="sense", copy_source="copy_top")
    found = Regulator(stage, amplifier, QUIET_CORE, KNOWN_FREQUENCY).loop_gain()

    s = 2j * np.pi * KNOWN_FREQUENCY
    sense_per_gate = -gm_copy * g_limit / ((g_limit + gm_copy) * g_sense)
    expected = (alpha + fold_share) * adapt * sense_per_gate / (g_out + s * cg)
    np.testing.assert_allclose(found, expected, rtol=1e-9)


# Amplifier

AMPLIFIER_PORTS = ["vin", "nbias", "ncas", "vref", "ready", "fb", "gate", "comp", "sense", "copy_top"]
KNOWN = {
    "fold": response(4.9e-6, poles_hz=[2.7e6]),
    "tail": response(4.8e-6, poles_hz=[1.4e7]),
    "reference": response(0.5, zeros_hz=[4.5e5, 6e6], poles_hz=[2.9e4, 8.7e5]),
    "reference_fold": response(0.5, zeros_hz=[5.6e5, -7e5], poles_hz=[2.9e4, 7.4e5]),
    "gm_c": response(1.9e-3, zeros_hz=[1.2e8], poles_hz=[2e7]),
    "alpha": response(1.0, poles_hz=[2e8]),
    "vin": response(33e-6, zeros_hz=[8e5], poles_hz=[9e5, 4e7]),
    "nbias": response(-0.975e-3, poles_hz=[1e6]),
    "ncas": response(-8.8e-6, zeros_hz=[4e6], poles_hz=[1e6]),
    "copy_top": response(-3.2e-11, zeros_hz=[1.7e9], poles_hz=[7.9e5, 5.1e7], origin=1),
    "direct": response(-6e-9, zeros_hz=[9e5, -5e5, 2e7], poles_hz=[2.8e4, 1.1e6, 1.4e7]),
    "kick_direct": response(3e-15, zeros_hz=[5.5e5, 2e6, -9e7], poles_hz=[2.8e4, 7.9e5, 1.2e7], origin=1),
    "fb_feed": response(-2.7e-13, zeros_hz=[-4e6], poles_hz=[2.8e4], origin=1),
    "sense_load": response(8.2e-5, zeros_hz=[2.2e6, 9.2e7], poles_hz=[3.1e6, 2e9]),
    "adapt": response(8.2e-5, poles_hz=[3.1e6, 1.2e8]),
    "adapt_fold": response(-1.0, zeros_hz=[5.2e7], poles_hz=[3e7, 6e7, 9e7]),
    "limit": response(6.65e-5, zeros_hz=[7e5, 5e7], poles_hz=[7.8e5, 3e9]),
    "limit_feed": response(-6.65e-5, zeros_hz=[7e5, 3e7], poles_hz=[7.8e5, 1.3e7, 2e8]),
}
LINE_SCALE = {"vin": 1.0, "nbias": 2.3, "ncas": 0.02}
G_OUT, G_RETURN, FB_LOAD = Admittance(0.17e-6, 47e-15), Admittance(-0.17e-6, 0.0), Admittance(1e-12, 0.58e-12)


def amplifier_admittance(f=FIT_GRID):
    y = np.zeros((len(f), len(AMPLIFIER_PORTS), len(AMPLIFIER_PORTS)), dtype=complex)

    def put(row, column, value):
        y[:, AMPLIFIER_PORTS.index(row), AMPLIFIER_PORTS.index(column)] = value

    fold, tail, alpha = (KNOWN[name](f) for name in ("fold", "tail", "alpha"))
    put("gate", "fb", -fold)
    put("comp", "fb", -tail)
    put("gate", "vref", fold * KNOWN["reference_fold"](f))
    put("comp", "vref", tail * KNOWN["reference"](f))
    put("comp", "comp", KNOWN["gm_c"](f))
    put("gate", "comp", -alpha * KNOWN["gm_c"](f))
    put("gate", "gate", G_OUT(f))
    put("comp", "gate", G_RETURN(f))
    for line in ("vin", "nbias", "ncas"):
        put("comp", line, -KNOWN[line](f))
        put("gate", line, alpha * KNOWN[line](f) + LINE_SCALE[line] * KNOWN["direct"](f))
        put("copy_top", line, LINE_SCALE[line] * KNOWN["limit_feed"](f))
    put("comp", "copy_top", -KNOWN["copy_top"](f))
    put("gate", "copy_top", alpha * KNOWN["copy_top"](f) + KNOWN["kick_direct"](f))
    put("fb", "fb", FB_LOAD(f))
    put("fb", "vref", KNOWN["fb_feed"](f))
    put("sense", "sense", KNOWN["sense_load"](f))
    put("comp", "sense", KNOWN["adapt"](f))
    put("gate", "sense", KNOWN["adapt_fold"](f) * KNOWN["adapt"](f))
    put("copy_top", "copy_top", KNOWN["limit"](f))
    return y


def test_amplifier_elements_read_back():
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, amplifier_admittance(), {})
    assert amplifier.gm1 == pytest.approx(4.9e-6, rel=1e-9)
    assert amplifier.gm1_comp == pytest.approx(4.8e-6, rel=1e-9)
    assert amplifier.lines == ("vin", "nbias", "ncas")
    assert (amplifier.g_out.g, amplifier.g_out.c) == (pytest.approx(0.17e-6), pytest.approx(47e-15))
    assert (amplifier.fb_load.g, amplifier.fb_load.c) == (pytest.approx(1e-12), pytest.approx(0.58e-12))
    assert amplifier.feedthrough["nbias"].gain == pytest.approx(-0.975e-3, rel=1e-9)
    assert list(amplifier.fb_feed) == ["vref"]
    assert (amplifier.copy_drain, amplifier.copy_source) == ("sense", "copy_top")

    # each fitted response agrees with the known one inside its band, up to 10 MHz
    band = FIT_GRID <= 1e7
    checks = {
        "fold": (amplifier.fold(FIT_GRID) * amplifier.gm1, KNOWN["fold"]),
        "tail": (amplifier.tail(FIT_GRID) * amplifier.gm1_comp, KNOWN["tail"]),
        "reference": (amplifier.reference(FIT_GRID), KNOWN["reference"]),
        "reference_fold": (amplifier.reference_fold(FIT_GRID), KNOWN["reference_fold"]),
        "gm_c": (amplifier.gm_c(FIT_GRID), KNOWN["gm_c"]),
        "alpha": (amplifier.alpha(FIT_GRID), KNOWN["alpha"]),
        "kick": (amplifier.feedthrough["copy_top"](FIT_GRID), KNOWN["copy_top"]),
        "kick_direct": (amplifier.direct["copy_top"](FIT_GRID), KNOWN["kick_direct"]),
        "fb_feed": (amplifier.fb_feed["vref"](FIT_GRID), KNOWN["fb_feed"]),
        "sense_load": (amplifier.sense_load(FIT_GRID), KNOWN["sense_load"]),
        "adapt": (amplifier.adapt(FIT_GRID), KNOWN["adapt"]),
        "adapt_fold": (amplifier.adapt_fold(FIT_GRID), KNOWN["adapt_fold"]),
        "limit": (amplifier.limit(FIT_GRID), KNOWN["limit"]),
    }
    for line in ("vin", "nbias", "ncas"):
        checks[line] = (amplifier.feedthrough[line](FIT_GRID), KNOWN[line])
        checks[f"direct {line}"] = (amplifier.direct[line](FIT_GRID) / LINE_SCALE[line], KNOWN["direct"])
        checks[f"limit {line}"] = (amplifier.limit_feed[line](FIT_GRID) / LINE_SCALE[line], KNOWN["limit_feed"])
    for name, (found, known) in checks.items():
        np.testing.assert_allclose(found[band], known(FIT_GRID)[band], rtol=1e-5, err_msg=name)


def amplifier_nodes():
    return ["vin", "fb", "gate", "comp", "sense", "copy_top"]


def test_amplifier_stamps_back_into_its_own_admittance():
    # with vin the only input, each line's ripple folds into the vin column
    y = amplifier_admittance()
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, y, {})
    ripple = {"vref": 0.3 - 0.1j, "nbias": 0.012 - 0.003j, "ncas": 0.04 + 0.01j}
    nodes = amplifier_nodes()
    rows = [AMPLIFIER_PORTS.index(node) for node in nodes]
    for k in (40, 80, 100, 110):
        net = Network(nodes)
        amplifier.stamp(net, FIT_GRID[k], ripple)
        expected = y[k][np.ix_(rows, rows)]
        expected[:, 0] += sum(y[k][rows, AMPLIFIER_PORTS.index(line)] * value for line, value in ripple.items())
        # the stamp leaves the amplifier's own supply current out of the vin row
        expected[0] = 0
        np.testing.assert_allclose(net.a, expected, rtol=1e-5, atol=1e-14)


def test_amplifier_without_bias_or_copy_ports():
    ports = [port for port in AMPLIFIER_PORTS if port not in ("nbias", "ncas", "sense", "copy_top")]
    keep = [AMPLIFIER_PORTS.index(port) for port in ports]
    y = amplifier_admittance()[:, keep][:, :, keep]
    amplifier = Amplifier.from_admittance(ports, FIT_GRID, y, {})
    assert amplifier.lines == ("vin",)
    assert amplifier.copy_source is None and amplifier.adapt is None
    net = Network(["vin", "fb", "gate", "comp"])
    amplifier.stamp(net, 1e6, {"vref": 0.0})


def test_amplifier_with_nothing_on_fb():
    y = amplifier_admittance()
    y[:, AMPLIFIER_PORTS.index("fb"), :] = 0
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, y, {})
    assert amplifier.fb_load is None and amplifier.fb_feed == {}
    net = Network(amplifier_nodes())
    amplifier.stamp(net, 1e6, {"vref": 0.3, "nbias": 0.0, "ncas": 0.0})
    assert not np.any(net.a[1])


# Cross-check

def core_ripple(frequency):
    return {"vref": 0.25 * np.ones(len(frequency)), "nbias": 0.019 * np.ones(len(frequency)),
            "ncas": 0.1 * np.ones(len(frequency)), "ready": 1e-3 * np.ones(len(frequency))}


@pytest.mark.parametrize("c_ff", [0.45e-12, 0.0])
def test_model_and_stitched_blocks_agree_on_a_network_the_model_carries(c_ff):
    # the stage and amplifier above hold nothing that the named elements leave out, so the
    # stitched admittances and the model must give the same rejection and loop gain
    frequency = np.logspace(1, 7, 61)
    stage_y = stage_admittance(frequency, c_ff=c_ff)
    amplifier_y = amplifier_admittance(frequency)
    core = core_ripple(frequency)
    stage = OutputStage.from_admittance(PORTS, frequency, stage_y)
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, frequency, amplifier_y, core)
    model = Regulator(stage, amplifier, core, frequency)
    stitched = Stitched({"wakrel_ea": (AMPLIFIER_PORTS, amplifier_y), "wakrel_pass": (PORTS, stage_y)}, core,
                        frequency)

    # the stitch stamps the amplifier's supply row, which the model leaves out, so only the
    # rejection (vin forced) is compared exactly and the loop gain within its small effect
    np.testing.assert_allclose(model.rejection(), stitched.rejection(), rtol=1e-4)
    np.testing.assert_allclose(model.loop_gain(), stitched.loop_gain(), rtol=1e-3)
