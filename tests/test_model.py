import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from model.elements import Admittance, Response, constant, fit, fit_admittance  # noqa: E402
from model.ldo import Amplifier, Network, OutputStage, Regulator, phase_margin, pick, tian  # noqa: E402
from model.stitch import OutputPorts  # noqa: E402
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

PORTS = ["vin", "gate", "vout", "fb", "comp", "pull"]
STAGE_FREQUENCY = np.logspace(1, 8, 15)
STAGE = {
    "gm": 16e-3,
    "gds": 0.5e-3,
    "c_gate_in": 17e-12 + 8e-12,
    "c_gate_out": 0.13e-12,
    "c_out_gate": 0.5e-12,
    "c_gate": 20e-15,
    "c_out_in": 1e-12,
    "cc": 20e-12,
    "c_ff": 1e-12,
    "c_comp": 10e-15,
    "c_load": 500e-12,
    "g_load": 1 / 360,
    "gm_sink": 3e-3,
    "c_out_sink": 0.2e-12,
    "c_sink_out": 0.3e-12,
}
G_TOP, G_BOTTOM, C_FB = 1 / 30e3, 1 / 60e3, 5e-15
SINK = Admittance(0.4e-3, 0.8e-12)


def stage_admittance():
    """y[k, i, j] of a pass stage built from STAGE: current drawn from port i per volt at port j."""
    element = STAGE
    s = 2j * np.pi * STAGE_FREQUENCY
    y = np.zeros((len(STAGE_FREQUENCY), len(PORTS), len(PORTS)), dtype=complex)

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
    between("comp", "vin", s * element["c_ff"])
    between("comp", "vout", s * element["cc"])
    between("vout", "fb", G_TOP)
    row("vout", "pull", s * element["c_out_sink"])
    row("pull", "vout", s * element["c_sink_out"])
    draw("gate", "gate", s * element["c_gate"])
    draw("comp", "comp", s * element["c_comp"])
    draw("vout", "vout", element["g_load"] + s * element["c_load"])
    draw("fb", "fb", G_BOTTOM + s * C_FB)
    draw("pull", "pull", SINK(STAGE_FREQUENCY))

    # output sink: drain on vout, gate on pull, source on ground
    draw("vout", "pull", element["gm_sink"])
    return y


@pytest.mark.parametrize("name", list(STAGE))
def test_stage_elements_read_back(name):
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    assert getattr(stage, name) == pytest.approx(STAGE[name], rel=1e-9)


def test_stage_divider_and_sink_read_back():
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    assert [(upper, lower) for upper, lower, _ in stage.divider] == [("vout", "fb"), ("fb", 0)]
    assert [conductance for _, _, conductance in stage.divider] == pytest.approx([G_TOP, G_BOTTOM], rel=1e-9)
    assert stage.c_taps == {"fb": pytest.approx(C_FB, rel=1e-9)}
    assert stage.tap_resistance("fb") == pytest.approx(20e3, rel=1e-9)
    assert (stage.sink.g, stage.sink.c) == (pytest.approx(SINK.g, rel=1e-9), pytest.approx(SINK.c, rel=1e-9))


def test_pass_device_run_alone_splits_cgs_from_cgv():
    y = np.zeros((len(STAGE_FREQUENCY), 3, 3), dtype=complex)
    s = 2j * np.pi * STAGE_FREQUENCY
    y[:, 1, 1] = s * 8e-12
    y[:, 1, 0] = -s * 8e-12
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance(), device=(["vin", "gate", "vout"], y))
    elements = stage.elements()
    assert elements["cgs_pass_pf"] == pytest.approx(8.0, rel=1e-9)
    assert elements["cgv_pf"] == pytest.approx(17.0, rel=1e-9)


def test_stage_stamps_back_into_its_own_admittance():
    y = stage_admittance()
    stage = OutputStage.from_admittance(PORTS, STAGE_FREQUENCY, y)
    for k, frequency in enumerate(STAGE_FREQUENCY):
        net = Network(PORTS)
        stage.stamp(net, frequency)
        np.testing.assert_allclose(net.a, y[k], rtol=1e-9, atol=1e-15)


def test_stage_without_sink_port():
    keep = [PORTS.index(port) for port in PORTS if port != "pull"]
    y = stage_admittance()[:, keep][:, :, keep]
    stage = OutputStage.from_admittance([port for port in PORTS if port != "pull"], STAGE_FREQUENCY, y)
    assert stage.sink_node is None
    assert stage.g_load == pytest.approx(STAGE["g_load"], rel=1e-9)
    net = Network([port for port in PORTS if port != "pull"])
    stage.stamp(net, 1e6)
    np.testing.assert_allclose(net.a, y[list(STAGE_FREQUENCY).index(1e6)], rtol=1e-9, atol=1e-15)


def test_stitched_stage_reads_the_same_elements():
    ports = OutputPorts.from_admittance(PORTS, STAGE_FREQUENCY, stage_admittance())
    for name in ("gm", "gds", "c_gate_in", "cc", "c_load", "gm_sink"):
        np.testing.assert_allclose(getattr(ports, name), STAGE[name], rtol=1e-9)


# Known networks

def quiet_amplifier(**elements):
    """An amplifier with every element zero but those given."""
    nothing = Admittance(0.0, 0.0)
    values = dict(
        gm1=0.0, fold=constant(1.0), gm1_comp=0.0, tail=constant(1.0), reference=constant(1.0),
        g_out=nothing, g_return=nothing, gm_c=constant(0.0), alpha=constant(0.0),
        feedthrough={"vin": constant(0.0)}, direct={"vin": nothing}, lines=("vin",),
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


# Amplifier

AMPLIFIER_PORTS = ["vin", "nbias", "ncas", "vref", "ready", "fb", "gate", "comp", "pull"]
KNOWN = {
    "fold": response(4.9e-6, poles_hz=[2.7e6]),
    "tail": response(4.8e-6, poles_hz=[1.4e7]),
    "reference": response(1.0, poles_hz=[3e4]),
    "gm_c": response(1.9e-3, zeros_hz=[1.2e8], poles_hz=[2e7]),
    "alpha": response(1.0, poles_hz=[2e8]),
    "vin": response(33e-6, zeros_hz=[8e5], poles_hz=[9e5, 4e7]),
    "nbias": response(-0.975e-3, poles_hz=[1e6]),
    "ncas": response(-8.8e-6, zeros_hz=[4e6], poles_hz=[1e6]),
    "sense": response(8e-12, poles_hz=[9e5], origin=1),
    "sink_drive": response(-1.7e-11, poles_hz=[2.8e5], origin=1),
}
G_OUT, G_RETURN, DIRECT, SINK_SOURCE = Admittance(0.17e-6, 47e-15), Admittance(-0.17e-6, 0.0), \
    Admittance(1e-9, -58e-15), Admittance(3.5e-9, 24e-15)


def amplifier_admittance():
    f = FIT_GRID
    y = np.zeros((len(f), len(AMPLIFIER_PORTS), len(AMPLIFIER_PORTS)), dtype=complex)

    def put(row, column, value):
        y[:, AMPLIFIER_PORTS.index(row), AMPLIFIER_PORTS.index(column)] = value

    fold, tail, reference, alpha = (KNOWN[name](f) for name in ("fold", "tail", "reference", "alpha"))
    put("gate", "fb", -fold)
    put("comp", "fb", -tail)
    put("gate", "vref", fold * reference)
    put("comp", "vref", tail * reference)
    put("comp", "comp", KNOWN["gm_c"](f))
    put("gate", "comp", -alpha * KNOWN["gm_c"](f))
    put("gate", "gate", G_OUT(f))
    put("comp", "gate", G_RETURN(f))
    for line in ("vin", "nbias", "ncas"):
        put("comp", line, -KNOWN[line](f))
        put("gate", line, alpha * KNOWN[line](f) + (DIRECT(f) if line == "vin" else 0))
    put("fb", "fb", KNOWN["sense"](f))
    put("pull", "comp", KNOWN["sink_drive"](f))
    put("pull", "pull", SINK_SOURCE(f))
    return y


def test_amplifier_elements_read_back():
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, amplifier_admittance(), {})
    assert amplifier.gm1 == pytest.approx(4.9e-6, rel=1e-9)
    assert amplifier.gm1_comp == pytest.approx(4.8e-6, rel=1e-9)
    assert amplifier.lines == ("vin", "nbias", "ncas")
    assert (amplifier.g_out.g, amplifier.g_out.c) == (pytest.approx(0.17e-6), pytest.approx(47e-15))
    assert (amplifier.direct["vin"].g, amplifier.direct["vin"].c) == (pytest.approx(1e-9), pytest.approx(-58e-15))
    assert amplifier.feedthrough["nbias"].gain == pytest.approx(-0.975e-3, rel=1e-9)

    # each fitted response agrees with the known one inside its band, up to 10 MHz
    band = FIT_GRID <= 1e7
    checks = {
        "fold": amplifier.fold(FIT_GRID) * amplifier.gm1,
        "tail": amplifier.tail(FIT_GRID) * amplifier.gm1_comp,
        "gm_c": amplifier.gm_c(FIT_GRID),
        "alpha": amplifier.alpha(FIT_GRID),
        "vin": amplifier.feedthrough["vin"](FIT_GRID),
        "nbias": amplifier.feedthrough["nbias"](FIT_GRID),
        "ncas": amplifier.feedthrough["ncas"](FIT_GRID),
        "sense": amplifier.sense(FIT_GRID),
        "sink_drive": amplifier.sink_drive(FIT_GRID),
    }
    for name, found in checks.items():
        np.testing.assert_allclose(found[band], KNOWN[name](FIT_GRID)[band], rtol=1e-6, err_msg=name)
    low = FIT_GRID <= 3e5
    np.testing.assert_allclose(amplifier.reference(FIT_GRID)[low], KNOWN["reference"](FIT_GRID)[low], rtol=1e-6)


def test_amplifier_stamps_back_into_its_own_admittance():
    # with vin the only input, each line's ripple folds into the vin column
    y = amplifier_admittance()
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, y, {})
    ripple = {"vref": 0.3 - 0.1j, "nbias": 0.012 - 0.003j, "ncas": 0.04 + 0.01j}
    nodes = ["vin", "fb", "gate", "comp", "pull"]
    for k in (40, 80, 100, 110):
        net = Network(nodes)
        amplifier.stamp(net, FIT_GRID[k], ripple)
        expected = y[k][np.ix_([AMPLIFIER_PORTS.index(node) for node in nodes],
                               [AMPLIFIER_PORTS.index(node) for node in nodes])]
        expected[:, 0] += sum(y[k][[AMPLIFIER_PORTS.index(node) for node in nodes], AMPLIFIER_PORTS.index(line)] * value
                              for line, value in ripple.items())
        # the stamp leaves the amplifier's own supply current out of the vin row
        expected[0] = 0
        np.testing.assert_allclose(net.a, expected, rtol=1e-5, atol=1e-14)


def test_amplifier_without_bias_or_sink_ports():
    keep = [AMPLIFIER_PORTS.index(port) for port in AMPLIFIER_PORTS if port not in ("nbias", "ncas", "pull")]
    y = amplifier_admittance()[:, keep][:, :, keep]
    amplifier = Amplifier.from_admittance([AMPLIFIER_PORTS[index] for index in keep], FIT_GRID, y, {})
    assert amplifier.lines == ("vin",)
    assert amplifier.sink_node is None


def test_amplifier_with_nothing_on_fb_or_the_sink_drive():
    y = amplifier_admittance()
    for row, column in (("fb", "fb"), ("pull", "comp")):
        y[:, AMPLIFIER_PORTS.index(row), AMPLIFIER_PORTS.index(column)] = 0
    amplifier = Amplifier.from_admittance(AMPLIFIER_PORTS, FIT_GRID, y, {})
    assert amplifier.sense is None
    assert amplifier.sink_drive is None
    net = Network(["vin", "fb", "gate", "comp", "pull"])
    amplifier.stamp(net, 1e6, {"vref": 0.0, "nbias": 0.0, "ncas": 0.0})
    assert net.a[1, 1] == 0 and net.a[4, 3] == 0
