import math
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"

sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402
from model.bench import db, rms  # noqa: E402
from model.error import (  # noqa: E402
    Device,
    Mismatch,
    budget,
    devices,
    inner,
    named,
    parallel_area,
    series_area,
    string,
    string_ratio_sigma,
    three_sigma,
)
from model.spice import ModelError  # noqa: E402


# Kit coefficients

GLOBAL_LINES = {
    "nfet": "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 7.000e-03 ;  5V Nmos VT",
    "pfet": "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.100e-02 ;  5V Pmos VT",
    "pnp": "+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 2.000e-02 ;  PNP IS",
    "resistor": "+ sw_mm_sky130_fd_pr__res_high_po = 3.000e-02 ;  300 Ohm-sq Poly resistor",
}

# neighbours with similar names, placed ahead of the lines that count
GLOBAL_DECOYS = """* Matching constants.
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 1.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 2.000e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 4.000e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__res_xhigh_po = 5.000e-02 ;  2K Ohm-sq Poly resistor
"""

SMALL_PNP = """.subckt  sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e mult=1
.param  dkispp = 1.0
+ mm_is = {0.5*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W0p68L0p68 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_model
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68
"""

LARGE_PNP_HEAD = """.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
"""
LARGE_PNP_IS = ("+ mm_is = {0.25*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH"
                "*AGAUSS(0,1.0,1)/sqrt(mult)}\n")
LARGE_PNP_MODEL = """Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model pnp level = 1
+ tref = 30 subs = 1
+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
"""
LARGE_PNP_XTI = "+ xti = '5.0*( 1+mm_is)'\n"
LARGE_PNP_TAIL = LARGE_PNP_MODEL + LARGE_PNP_XTI + """+ xtb = 1.692
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""


def fake_kit(folder, global_lines=GLOBAL_LINES, large_pnp_is=LARGE_PNP_IS, include=("global", "bjt"),
             large_pnp_tail=LARGE_PNP_TAIL):
    """A corner header and the two model files it includes, cut down to what the mismatch reader needs."""
    common = folder / "models_global.spice"
    bipolar = folder / "models_bjt.spice"
    common.write_text(GLOBAL_DECOYS + "\n".join(global_lines.values()) + "\n")
    bipolar.write_text(SMALL_PNP + "\n" + LARGE_PNP_HEAD + large_pnp_is + "\n" + large_pnp_tail)

    lines = ["* tt", ".param mismatch_factor=1", f".include {folder / 'parameters_fet_tt.spice'}"]
    if "global" in include:
        lines.append(f".include {common}")
    if "bjt" in include:
        lines.append(f'.include "{bipolar}"')
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def test_kit_coefficients_read_back(tmp_path):
    mismatch = Mismatch.from_kit(fake_kit(tmp_path))
    assert mismatch.nfet_vth == 7e-3
    assert mismatch.pfet_vth == 11e-3
    assert mismatch.poly_resistor == 30e-3
    assert mismatch.pnp_saturation == pytest.approx(0.25 * 20e-3, rel=1e-12)
    assert (mismatch.pnp_xti, mismatch.pnp_tref) == (5.0, 30.0)


def test_plain_xti_takes_no_mismatch(tmp_path):
    tail = LARGE_PNP_TAIL.replace(LARGE_PNP_XTI, "+ xti = 5.0\n")
    mismatch = Mismatch.from_kit(fake_kit(tmp_path, large_pnp_tail=tail))
    assert mismatch.pnp_xti == 0.0
    assert mismatch.pnp(105.0) == pytest.approx(mismatch.pnp_saturation, rel=1e-12)


@pytest.mark.parametrize("temperature, factor", [
    (30.0, 1.0),
    (105.0, 1 + 5.0 * math.log(378.15 / 303.15)),
    (-40.0, abs(1 + 5.0 * math.log(233.15 / 303.15))),
])
def test_pnp_mismatch_over_temperature(tmp_path, temperature, factor):
    mismatch = Mismatch.from_kit(fake_kit(tmp_path))
    assert mismatch.pnp(temperature) == pytest.approx(0.25 * 20e-3 * factor, rel=1e-12)


@pytest.mark.parametrize("name", ["models_global.spice", "models_bjt.spice"])
def test_missing_kit_file_fails(tmp_path, name):
    header = fake_kit(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=f"no readable {name}"):
        Mismatch.from_kit(header)


@pytest.mark.parametrize("include, name", [(("bjt",), "models_global.spice"), (("global",), "models_bjt.spice")])
def test_header_without_kit_file_fails(tmp_path, include, name):
    with pytest.raises(ModelError, match=f"no readable {name}"):
        Mismatch.from_kit(fake_kit(tmp_path, include=include))


@pytest.mark.parametrize("left_out", list(GLOBAL_LINES))
def test_missing_kit_parameter_fails(tmp_path, left_out):
    lines = {key: line for key, line in GLOBAL_LINES.items() if key != left_out}
    with pytest.raises(ModelError, match="the kit gives no"):
        Mismatch.from_kit(fake_kit(tmp_path, global_lines=lines))


def test_kit_parameter_as_expression_fails(tmp_path):
    lines = dict(GLOBAL_LINES, resistor="+ sw_mm_sky130_fd_pr__res_high_po = {2*sw_res_nom}")
    with pytest.raises(ModelError, match="the kit gives no sw_mm_sky130_fd_pr__res_high_po"):
        Mismatch.from_kit(fake_kit(tmp_path, global_lines=lines))


def test_large_pnp_without_mm_is_fails(tmp_path):
    # the small PNP after it still has its own mm_is, which must not be read instead
    header = fake_kit(tmp_path, large_pnp_is="")
    bipolar = tmp_path / "models_bjt.spice"
    bipolar.write_text(bipolar.read_text() + "\n" + SMALL_PNP)
    with pytest.raises(ModelError, match="IS mismatch of pnp_05v5_W3p40L3p40"):
        Mismatch.from_kit(header)


def test_kit_without_large_pnp_fails(tmp_path):
    header = fake_kit(tmp_path)
    (tmp_path / "models_bjt.spice").write_text(SMALL_PNP)
    with pytest.raises(ModelError, match="no pnp_05v5_W3p40L3p40"):
        Mismatch.from_kit(header)


# Device sigma

KIT = Mismatch(nfet_vth=4e-3, pfet_vth=10e-3, poly_resistor=25e-3, pnp_saturation=2e-3)


@pytest.mark.parametrize(
    "model, width, length, expected",
    [
        ("sky130_fd_pr__nfet_g5v0d10v5", 4.0, 16.0, 4e-3 / 8),
        ("sky130_fd_pr__pfet_g5v0d10v5", 16.0, 4.0, 10e-3 / 8),
        ("sky130_fd_pr__pfet_g5v0d10v5", 2.0, 8.0, 10e-3 / 4),
    ],
)
def test_threshold_sigma(model, width, length, expected):
    assert KIT.vth(Device("XM", model, width, length)) == pytest.approx(expected, rel=1e-12)


def test_resistor_sigma():
    unit = Device("XR", "sky130_fd_pr__res_high_po", 1.0, 25.0)
    assert KIT.resistor(unit) == pytest.approx(25e-3 / 5, rel=1e-12)


# Netlist sizes

SAMPLE = """.subckt wakrel_sample in out bias vss vin
* XMold out in tail tail sky130_fd_pr__nfet_g5v0d10v5 W=99 L=99
XM1 out in tail tail sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 as=3.48 ad=3.48 ps=24.58 pd=24.58
Xmsink out bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=16
XRtop out mid vss sky130_fd_pr__res_high_po W=1 L=20.5
XCc out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=32
XQ1 vss vss mid sky130_fd_pr__pnp_05v5_W3p40L3p40
Xb1_sink bias bias vss vin wakrel_unit_sink
.ends
"""


def test_device_sizes_read_back(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text(SAMPLE)
    table = devices(path)

    assert list(table) == ["XM1", "Xmsink", "XRtop", "XCc", "XQ1"]
    assert table["XM1"] == Device("XM1", "sky130_fd_pr__pfet_g5v0d10v5", 12.0, 8.0, ("out", "in", "tail", "tail"))
    assert table["Xmsink"] == Device("Xmsink", "sky130_fd_pr__nfet_g5v0d10v5", 4.5, 16.0, ("out", "bias", "vss", "vss"))
    assert table["XRtop"].area == pytest.approx(20.5)
    assert (table["XCc"].width, table["XCc"].length) == (30.0, 32.0)
    assert table["XQ1"].model == "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def test_file_without_kit_devices_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt wakrel_plain a b\n* XM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n"
                    "Xsink a b wakrel_unit_sink\nR1 a b 1k\n.ends\n")
    with pytest.raises(ModelError, match="no kit devices"):
        devices(path)


def test_transistor_without_length_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("XMOA1 ota va tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8\n"
                    "XMOA2 ota va tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80\n")
    with pytest.raises(ModelError):
        parallel_area(named(devices(path), r"XMOA\d", 2))


# Device groups

def fet(name, width, length):
    return Device(name, "sky130_fd_pr__nfet_g5v0d10v5", width, length)


TABLE = {
    "XRA1_1": fet("XRA1_1", 1, 20.5),
    "XRA1_2": fet("XRA1_2", 1, 20.5),
    "XRA1_10": fet("XRA1_10", 1, 20.5),
    "XMOA1": fet("XMOA1", 80, 8),
    "XMOA2": fet("XMOA2", 80, 8),
    "XMOT": fet("XMOT", 10, 4),
}


def test_named_picks_whole_names_in_order():
    assert [device.name for device in named(TABLE, r"XRA1_\d+")] == ["XRA1_1", "XRA1_2", "XRA1_10"]
    assert [device.name for device in named(TABLE, r"XRA1_1", 1)] == ["XRA1_1"]
    assert [device.name for device in named(TABLE, r"XMOA\d", 2)] == ["XMOA1", "XMOA2"]


@pytest.mark.parametrize("pattern, count", [(r"XMOA\d", 3), (r"XMOA\d", 1), (r"XRA1_\d+", 2), (r"XMOB\d", None)])
def test_named_wrong_count_fails(pattern, count):
    with pytest.raises(ModelError, match="expected"):
        named(TABLE, pattern, count)


def test_series_area():
    assert series_area([fet("XMOM1", 10, 20), fet("XMOM2", 10, 20)]) == pytest.approx(400.0)
    assert series_area([fet("XMOM1", 10, 20), fet("XMOM2", 10, 5)]) == pytest.approx(250.0)


@pytest.mark.parametrize("first, second", [(10.0, 5.0), (5.0, 10.0)])
def test_parallel_area(first, second):
    assert parallel_area([fet("XMOA1", first, 8), fet("XMOA2", second, 8)]) == pytest.approx(120.0)


@pytest.mark.parametrize("first, second", [(10.0, 5.0), (5.0, 10.0)])
def test_series_of_unequal_widths_fails(first, second):
    with pytest.raises(ModelError):
        series_area([fet("XMOM1", first, 20), fet("XMOM2", second, 20)])


# Budget

GM_AMPLIFIER = {"XM1": 40e-6, "XMsink_m": 20e-6, "XMpm": 10e-6, "XMab_diode": 30e-6, "XMadapt_m": 60e-6}
GM_OTA = {"gm_pair": 12e-6, "gm_load": 3e-6}
TEMPERATURE = 27.0
VREF = 1.2
VOUT = 1.8


def run_budget(mismatch=KIT):
    return budget(mismatch, GM_AMPLIFIER, GM_OTA, TEMPERATURE, VREF, VOUT)


def string_area(devices_in_string):
    # a string of n equal units matches as one resistor of n times the area
    return sum(device.area for device in devices_in_string)


def test_divider_term():
    # the budget's tap is trim_low: the top strips and the trim segment above, the bottom strip below
    stage = devices(BLOCKS / "wakrel_pass.spice")
    above = string(stage, "vout", "trim_low")
    below = string(stage, "trim_low", "vss")
    assert [device.name for device in above] == ["XRtop", "XRmid", "XRtrim"]
    assert [device.name for device in below] == ["XRbot"]
    share_above = (92 + 85.705 + 6.72) / (92 + 85.705 + 6.72 + 90.49)
    expected = share_above * math.hypot(25e-3 / math.sqrt(string_area(above)), 25e-3 / math.sqrt(string_area(below)))
    assert run_budget()["divider Rtop/Rbot"] == pytest.approx(expected, rel=1e-9)


def test_string_of_unequal_strips():
    # 10 and 30 um above match as 40 um2, 40 um below as 40 um2, and half the tap's voltage is above
    strip = "sky130_fd_pr__res_high_po"
    above = [Device("XRa", strip, 1, 10), Device("XRb", strip, 1, 30)]
    below = [Device("XRc", strip, 1, 40)]
    expected = 0.5 * math.hypot(25e-3 / math.sqrt(40), 25e-3 / math.sqrt(40))
    assert string_ratio_sigma(KIT, above, below) == pytest.approx(expected, rel=1e-12)
    assert string_ratio_sigma(KIT, below, above) == pytest.approx(expected, rel=1e-12)


def test_reference_tap_term():
    # VREF/2 from two strings of six units, the lower one's first unit split at pgood's trip tap
    amplifier = devices(BLOCKS / "wakrel_ea.spice")
    above = string(amplifier, "vref", "vhalf")
    below = string(amplifier, "vhalf", "vss")
    assert (len(above), len(below)) == (6, 7)
    # the split unit is 1.2 squares short, for the second head that the split adds
    share = 2700 / (2700 + 2698.8)
    expected = share * math.hypot(25e-3 / math.sqrt(string_area(above)), 25e-3 / math.sqrt(string_area(below)))
    assert run_budget()["reference tap of vref"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("top, bottom", [("vout", "nowhere"), ("gate", "vss")])
def test_missing_string_fails(top, bottom):
    with pytest.raises(ModelError, match="no resistor string"):
        string(devices(BLOCKS / "wakrel_pass.spice"), top, bottom)


def test_amplifier_terms():
    amplifier = devices(BLOCKS / "wakrel_ea.spice")
    sources = run_budget()

    # offsets at the pair's input, taken at trim_low, 90.49 of the divider's 275.915 um
    feedback = VOUT * 90.49 / (92 + 85.705 + 6.72 + 90.49)
    pair = math.sqrt(2) * 10e-3 / math.sqrt(amplifier["XM1"].area) / feedback
    assert sources["amplifier input pair"] == pytest.approx(pair, rel=1e-9)

    # the sinks' offset reaches the input scaled by gm_sink / gm1 = 0.5
    sinks = math.sqrt(2) * 4e-3 / math.sqrt(amplifier["XMsink_m"].area) * 0.5 / feedback
    assert sources["amplifier fold sinks"] == pytest.approx(sinks, rel=1e-9)

    # the adaptive bias copies carry the load-following current into both fold nodes, gm 60 uS
    adapt = math.sqrt(2) * 4e-3 / math.sqrt(amplifier["XMadapt_m"].area) * 1.5 / feedback
    assert sources["amplifier adaptive bias copies"] == pytest.approx(adapt, rel=1e-9)


def test_bandgap_terms():
    core = devices(BLOCKS / "wakrel_bgr.spice")
    gain = 1 + len(named(core, r"XRA1_\d+")) / len(named(core, r"XRB_\d+"))
    thermal = 1.380649e-23 / 1.602176634e-19 * (273.15 + TEMPERATURE)
    sources = run_budget()

    side = core["XMOA1"].area + core["XMOA2"].area
    load = core["XMOM1"].width * (core["XMOM1"].length + core["XMOM2"].length)
    offset = math.hypot(math.sqrt(2) * 10e-3 / math.sqrt(side),
                        math.sqrt(2) * 4e-3 / math.sqrt(load) * GM_OTA["gm_load"] / GM_OTA["gm_pair"])
    assert sources["bandgap OTA offset times (1 + Ra/Rb)"] == pytest.approx(gain * offset / VREF, rel=1e-9)

    # one Q1 against the parallel Q2 devices
    q2_count = len(named(core, r"XQ2\d+"))
    pnp = gain * thermal * 2e-3 * math.sqrt(1 + 1 / q2_count) / VREF
    assert sources["PNP saturation current"] == pytest.approx(pnp, rel=1e-4)

    # the same draw moves XTI, which doubles the term at 105 C
    hot = budget(replace(KIT, pnp_xti=5.0, pnp_tref=30.0), GM_AMPLIFIER, GM_OTA, 105.0, VREF, VOUT)
    thermal_hot = thermal * (273.15 + 105.0) / (273.15 + TEMPERATURE)
    factor = 1 + 5.0 * math.log(378.15 / 303.15)
    assert hot["PNP saturation current"] == pytest.approx(pnp * thermal_hot / thermal * factor, rel=1e-4)


# Every term that depends on one coefficient alone must scale by exactly 2 when it doubles, and the
# terms of the other coefficients must stay put. The OTA offset mixes both transistor kinds.
DOUBLED = {
    "pfet_vth": {"amplifier input pair", "amplifier PMOS mirror"},
    "nfet_vth": {"amplifier fold sinks", "amplifier class AB copy", "amplifier adaptive bias copies"},
    "poly_resistor": {"Ra/Rb ratio", "Ra branch match", "divider Rtop/Rbot", "reference tap of vref"},
    "pnp_saturation": {"PNP saturation current"},
}
MIXED = {"bandgap OTA offset times (1 + Ra/Rb)"}


@pytest.mark.parametrize("coefficient", list(DOUBLED))
def test_doubled_coefficient_doubles_its_terms(coefficient):
    base = run_budget()
    doubled = run_budget(replace(KIT, **{coefficient: 2 * getattr(KIT, coefficient)}))

    assert set(base) == set().union(*DOUBLED.values(), MIXED)
    for label in base:
        if label in DOUBLED[coefficient]:
            assert doubled[label] == pytest.approx(2 * base[label], rel=1e-12), label
        elif label not in MIXED:
            assert doubled[label] == pytest.approx(base[label], rel=1e-12), label


@pytest.mark.parametrize("sources, expected", [
    ({"a": 3e-4, "b": 4e-4}, 1.5e-3),
    ({"a": -3e-4, "b": 4e-4}, 1.5e-3),
    ({"a": 1e-3, "b": 2e-3, "c": 2e-3}, 9e-3),
])
def test_three_sigma(sources, expected):
    assert three_sigma(sources) == pytest.approx(expected, rel=1e-12)


# Extracted net names

@pytest.mark.parametrize("netlist, expected", [
    ("Xbgr_cell vin vss xbgr_va xbgr_vb wakrel_bgr\nC1 xbgr_va vss 1f\n", "xbgr_va"),
    ("Xbgr_cell vin vss va vb wakrel_bgr\n", "xbgr.va"),
    ("C1 xbgr_vab vss 1f\nC2 xcore_xbgr_va_1 vss 1f\n", "xbgr.va"),
])
def test_inner_net_name(tmp_path, netlist, expected):
    path = tmp_path / "wakrel_core.spice"
    path.write_text(netlist)
    assert inner(SimpleNamespace(netlist=path), "xbgr.va") == expected


def test_inner_without_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        inner(SimpleNamespace(netlist=tmp_path / "absent.spice"), "xbgr.va")


# Integrated noise

BAND_FREQUENCY = np.logspace(1, 5, 81)


@pytest.mark.parametrize("frequency", [BAND_FREQUENCY, np.logspace(0, 6, 121)])
def test_flat_noise_rms(frequency):
    density = np.full(len(frequency), 1e-6)
    assert rms(frequency, density) == pytest.approx(1e-6 * math.sqrt(99990), rel=5e-3)
    assert rms(frequency, 2 * density) == pytest.approx(2e-6 * math.sqrt(99990), rel=5e-3)


def test_pink_noise_rms():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f) integrates to ln(1e4) uV^2
    density = 1e-6 / np.sqrt(BAND_FREQUENCY)
    assert rms(BAND_FREQUENCY, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=5e-3)


@pytest.mark.parametrize("frequency", [np.logspace(6, 8, 41), np.array([10.0]), np.array([1e5, 1e6])])
def test_sweep_outside_band_fails(frequency):
    with pytest.raises(ModelError, match="does not cover the band"):
        rms(frequency, np.full(len(frequency), 1e-6))


@pytest.mark.parametrize("frequency", [np.logspace(2, 6, 81), np.logspace(0, 4, 81)])
def test_sweep_short_of_band_fails(frequency):
    with pytest.raises(ModelError):
        rms(frequency, np.full(len(frequency), 1e-6))


def test_noise_with_nan_fails():
    density = np.full(len(BAND_FREQUENCY), 1e-6)
    density[40] = math.nan
    with pytest.raises(ModelError):
        rms(BAND_FREQUENCY, density)


@pytest.mark.parametrize("ratio, expected", [(0.1, 20.0), (10.0, -20.0), (1e-3, 60.0), (-0.06 + 0.08j, 20.0)])
def test_db(ratio, expected):
    assert db(ratio) == pytest.approx(expected, abs=1e-12)


# Noise runs

LATCH = "m.xldo.xea.xhold.xmheld_latch.msky130_fd_pr__nfet_g5v0d10v5"
ROOM = "m.xldo.xea.xhold.xmheld_room.msky130_fd_pr__nfet_g5v0d10v5"
PAIR = "m.xldo.xea.xm1.msky130_fd_pr__pfet_g5v0d10v5"

NOISE_LOG = f"""Circuit: Wakrel output noise

inoise_total = 6.202152178897e-01
inoise_total.{LATCH}.id = -nan
onoise_total = 2.331246620654e-04
onoise_total.{LATCH} = -nan
onoise_total.{LATCH}.1overf = 1.302738157870e-09
onoise_total.{LATCH}.id = -nan
onoise_total.{ROOM} = 1.0e-09
onoise_total.{ROOM}.id = -3.250000000000e-09
onoise_total.{PAIR} = 2.0e-07
onoise_total.{PAIR}.id = 1.051905211930e-08
onoise_total.{PAIR}.rbdb = 0.000000000000e+00
"""

NOISE_ROWS = [(10.0, 1.7e-8, 2.1e-6), (100.0, 1.2e-8, 1.4e-6), (1000.0, 9.0e-9, 1.0e-6)]


class NoiseSetup:
    """Stands in for ngspice: every run writes the canned wrdata file and returns the canned log."""

    def __init__(self, folder, table):
        self.folder = folder
        self.table = table
        self.decks = {}

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"

    def run(self, name, text):
        self.decks[name] = text
        (self.folder / f"{name}.dat").write_text(self.table)
        return NOISE_LOG


def noise_table(rows, second_frequency=None):
    second = second_frequency or [row[0] for row in rows]
    return "".join(f" {frequency:.12e}  {onoise:.12e}  {other:.12e}  {inoise:.12e} \n"
                   for (frequency, onoise, inoise), other in zip(rows, second))


def noise_run(setup):
    return blocks._noise_run(setup, "noise_5ma", "Wakrel output noise", blocks.ldo_instance(),
                             "v(vout)", "vsource")


def test_noise_run_reads_spectra_and_flags(tmp_path):
    setup = NoiseSetup(tmp_path, noise_table(NOISE_ROWS))
    frequency, output, referred, flagged = noise_run(setup)

    np.testing.assert_array_equal(frequency, [row[0] for row in NOISE_ROWS])
    np.testing.assert_array_equal(output, [row[1] for row in NOISE_ROWS])
    np.testing.assert_array_equal(referred, [row[2] for row in NOISE_ROWS])
    assert flagged == [f"{LATCH}.id", f"{ROOM}.id"]

    deck = setup.decks["noise_5ma"]
    assert deck.startswith("Wakrel output noise\n")
    assert "noise v(vout) vsource dec 20 10 100meg 1" in deck
    assert "wrdata noise_5ma.dat onoise_spectrum inoise_spectrum" in deck


def test_noise_run_frequency_columns_differ_fails(tmp_path):
    table = noise_table(NOISE_ROWS, second_frequency=[10.0, 100.0, 1001.0])
    with pytest.raises(ModelError, match="two frequency columns differ"):
        noise_run(NoiseSetup(tmp_path, table))


def test_noise_run_short_rows_fail(tmp_path):
    table = "".join(f" {frequency:.6e}  {onoise:.6e} \n" for frequency, onoise, _ in NOISE_ROWS)
    with pytest.raises(ModelError, match="2 columns, expected 4"):
        noise_run(NoiseSetup(tmp_path, table))


def test_trim_lines_are_held_and_not_swept():
    # the selector lines come from the operating point, the pins sit at code 00000
    assert [port for port in blocks.swept("wakrel_ea") if blocks.static(port)] == []
    assert "fb" in blocks.swept("wakrel_pass") and "sel0" not in blocks.swept("wakrel_pass")
    assert blocks.PINS == {f"trim{bit}": 0.0 for bit in range(5)}
    assert not set(blocks.PINS) & set(blocks.NODES)
    assert {"sel0", "seln4"} <= set(blocks.NODES)
    assert not blocks.static("fb") and not blocks.static("sense")
