"""Untrimmed output error: the reference's drift over temperature and the mismatch of the matched parts."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import ROOT, ModelError, printed

BLOCKS = ROOT / "blocks"
TEMPERATURES = [-40, -30, -20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85, 95, 105]
THERMAL_VOLTAGE_PER_K = 8.617e-5

# the divider's tap that the amplifier regulates, and the amplifier's tap of vref where it has one
FEEDBACK_TAP = "fb"
REFERENCE_TAP = "vhalf"

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s*(.*)$", re.I)
SIZE = re.compile(r"\b([WL])\s*=\s*([0-9.eE+-]+)", re.I)


def kit_files(header):
    """The kit's model files, as the corner's header includes them."""
    files = {}
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            files[path.name] = path
    for name in ("models_global.spice", "models_bjt.spice"):
        if name not in files or not files[name].is_file():
            raise ModelError(f"the corner's header includes no readable {name}")
    return files


def kit_parameter(text, name):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise ModelError(f"the kit gives no {name}")
    return float(match.group(1))


@dataclass
class Mismatch:
    """The kit's mismatch coefficients: sigma of a device is the coefficient over sqrt(W L) (um)."""

    nfet_vth: float       # V um
    pfet_vth: float       # V um
    poly_resistor: float  # relative, um
    pnp_saturation: float  # relative, for one pnp_05v5_W3p40L3p40
    pnp_xti: float = 0.0   # the part of XTI that the same IS draw scales
    pnp_tref: float = 27.0  # C, where IS is given

    @classmethod
    def from_kit(cls, header):
        files = kit_files(header)
        common = files["models_global.spice"].read_text()
        bipolar = files["models_bjt.spice"].read_text()

        # the large PNP scales the small device's IS mismatch by a factor in its own subcircuit
        block = re.search(r"\.subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40\b(.*?)\.ends", bipolar, re.S | re.I)
        if not block:
            raise ModelError("the kit has no pnp_05v5_W3p40L3p40")
        scale = re.search(r"mm_is\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is", block.group(1))
        if not scale:
            raise ModelError("cannot read the IS mismatch of pnp_05v5_W3p40L3p40")

        # the kit scales XTI by the same (1 + mm_is) as IS, so the mismatch grows away from tref
        xti = re.search(r"\bxti\s*=\s*'?\s*([0-9.eE+-]+)\s*\*\s*\(\s*1\s*\+\s*mm_is\s*\)", block.group(1), re.I)
        tref = re.search(r"\btref\s*=\s*([0-9.eE+-]+)", block.group(1), re.I)

        return cls(
            nfet_vth=kit_parameter(common, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
            pfet_vth=kit_parameter(common, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
            poly_resistor=kit_parameter(common, "sw_mm_sky130_fd_pr__res_high_po"),
            pnp_saturation=float(scale.group(1)) * kit_parameter(common, "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"),
            pnp_xti=float(xti.group(1)) if xti else 0.0,
            pnp_tref=float(tref.group(1)) if tref else 27.0,
        )

    def pnp(self, temperature):
        """Relative IS mismatch at a temperature: IS(T) goes as (1 + m) (T/Tref)^(XTI (1 + m))."""
        return self.pnp_saturation * abs(1 + self.pnp_xti * math.log((273.15 + temperature) / (273.15 + self.pnp_tref)))

    def vth(self, device):
        coefficient = self.nfet_vth if "nfet" in device.model else self.pfet_vth
        return coefficient / math.sqrt(device.area)

    def resistor(self, device):
        return self.poly_resistor / math.sqrt(device.area)


@dataclass
class Device:
    name: str
    model: str
    width: float
    length: float
    nodes: tuple = ()

    @property
    def area(self):
        return self.width * self.length


def devices(path):
    """Every kit device of a schematic by instance name, with its W and L."""
    statements = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    found = {}
    for statement in statements:
        match = DEVICE.match(statement.strip())
        if not match:
            continue
        sizes = {key.upper(): float(value) for key, value in SIZE.findall(match.group(4))}
        model = match.group(3)
        if "pnp" not in model and not {"W", "L"} <= sizes.keys():
            raise ModelError(f"{path}: {match.group(1)} has no W or no L")
        found[match.group(1)] = Device(match.group(1), model, sizes.get("W", 0.0), sizes.get("L", 0.0),
                                       tuple(match.group(2).split()))
    if not found:
        raise ModelError(f"{path}: no kit devices")
    return found


def named(table, pattern, count=None):
    chosen = [table[name] for name in table if re.fullmatch(pattern, name)]
    if not chosen or (count is not None and len(chosen) != count):
        raise ModelError(f"expected {count or 'some'} devices named {pattern}, found {len(chosen)}")
    return chosen


def series_area(devices_in_stack):
    # devices in series with tied gates match as one device of the summed length
    widths = {device.width for device in devices_in_stack}
    if len(widths) != 1:
        raise ModelError("a series stack of unequal widths has no single area")
    return devices_in_stack[0].width * sum(device.length for device in devices_in_stack)


def string(table, top, bottom):
    """The resistors in series from node `top` to node `bottom`, each one's first two nodes its ends."""
    resistors = [device for device in table.values() if "res_" in device.model]

    def walk(node, chain):
        if node == bottom:
            return chain
        for device in resistors:
            if node in device.nodes[:2] and device not in chain:
                ends = device.nodes[:2]
                found = walk(ends[1] if ends[0] == node else ends[0], chain + [device])
                if found:
                    return found
        return None

    chain = walk(top, [])
    if not chain:
        raise ModelError(f"no resistor string from {top} to {bottom}")
    return chain


def tap_fraction(above, below):
    """A tap's voltage per volt across both strings."""
    upper = sum(device.length / device.width for device in above)
    lower = sum(device.length / device.width for device in below)
    return lower / (upper + lower)


def series_sigma(mismatch, resistors):
    """Relative sigma of a series string, each piece weighted by its share of the resistance."""
    squares = [device.length / device.width for device in resistors]
    spread = math.sqrt(sum((mismatch.resistor(device) * share) ** 2 for device, share in zip(resistors, squares)))
    return spread / sum(squares)


def string_ratio_sigma(mismatch, above, below):
    """Relative sigma of a tap's voltage: the share above times the match of the two strings."""
    return (1 - tap_fraction(above, below)) * math.hypot(series_sigma(mismatch, above), series_sigma(mismatch, below))


def parallel_area(devices_side):
    return sum(device.area for device in devices_side)


def ota_gm(setup, branch_current, tag):
    """gm of one side of the bandgap OTA's input pair and of its load, each as a diode at the branch current."""
    body = f"""Vtop top 0 {{vdd}}
Ipair pair 0 dc {branch_current:.6g} ac 1
XMpair1 pair pair top top sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8
XMpair2 pair pair top top sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8
Iload top load dc {branch_current:.6g} ac 1
XMload1 load load load_mid 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20
XMload2 load_mid load 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20
.control
op
ac lin 1 1 1
let gm_pair = 1 / mag(v(pair))
let gm_load = 1 / mag(v(load))
print gm_pair gm_load
.endc"""
    log = setup.run(f"ota_gm_{tag}", setup.deck("Bandgap OTA devices at the branch current", body))
    return printed(log, ["gm_pair", "gm_load"])


def inner(setup, path):
    """An inner net of the core by its schematic path; Magic's extraction joins the levels with '_'."""
    cell, net = path.split(".")
    extracted = f"{cell}_{net}"
    return extracted if re.search(rf"\b{extracted}\b", setup.netlist.read_text()) else path


def drift(setup, tag):
    """vref at each temperature from a ramped start of the core alone, as the reference bench does."""
    va = inner(setup, "xbgr.va")
    vb = inner(setup, "xbgr.vb")
    runs = []
    for index, temperature in enumerate(TEMPERATURES):
        runs.append(f"""option temp={temperature}
tran 100n 100u 0 100n
meas tran vref_{index} avg v(vref) from=90u to=100u
meas tran balance_{index} avg v(xcore.{va}) from=90u to=100u
meas tran other_{index} avg v(xcore.{vb}) from=90u to=100u
print vref_{index} balance_{index} other_{index}
destroy""")
    names = [f"{kind}_{index}" for index in range(len(TEMPERATURES)) for kind in ("vref", "balance", "other")]
    body = f"""Vsupply supply 0 pwl(0 0 10u {{vdd}})
Rsupply supply vin 1
Xcore vin 0 vref nbias ncas ota ota ready wakrel_core
.control
save v(vref) v(xcore.{va}) v(xcore.{vb})
{chr(10).join(runs)}
.endc"""
    log = setup.run(f"drift_{tag}", setup.deck("Wakrel reference against temperature", body))
    values = printed(log, names)
    vref = []
    for index, temperature in enumerate(TEMPERATURES):
        # a core whose OTA lost control of its inputs has no reference to report
        if abs(values[f"balance_{index}"] - values[f"other_{index}"]) > 5e-3:
            raise ModelError(f"dead: the bandgap OTA inputs are more than 5 mV apart at {temperature} C")
        vref.append(values[f"vref_{index}"])
    return vref


def budget(mismatch, gm_amplifier, gm_ota, temperature, vref, vout):
    """One sigma of each source, as a fraction of the output."""
    core = devices(BLOCKS / "wakrel_bgr.spice")
    amplifier = devices(BLOCKS / "wakrel_ea.spice")
    stage = devices(BLOCKS / "wakrel_pass.spice")

    # bandgap: VREF = (1 + Ra/Rb) dVBE + VEB2
    ra_units = len(named(core, r"XRA1_\d+"))
    if len(named(core, r"XRA2_\d+")) != ra_units:
        raise ModelError("the two Ra branches differ in length")
    rb_units = len(named(core, r"XRB_\d+"))
    unit = named(core, r"XRA1_1", 1)[0]
    gain = 1 + ra_units / rb_units
    q2_count = len(named(core, r"XQ2\d+"))
    thermal = THERMAL_VOLTAGE_PER_K * (273.15 + temperature)
    delta_vbe = thermal * math.log(q2_count)

    # OTA offset: the pair and the load, each pair of sides mismatched
    pair = parallel_area(named(core, r"XMOA\d", 2))
    load = series_area(named(core, r"XMOM\d", 2))
    sigma_pair = mismatch.pfet_vth / math.sqrt(pair) * math.sqrt(2)
    sigma_load = mismatch.nfet_vth / math.sqrt(load) * math.sqrt(2)
    ota_offset = math.hypot(sigma_pair, sigma_load * gm_ota["gm_load"] / gm_ota["gm_pair"])

    sigma_unit = mismatch.resistor(unit)
    ratio = sigma_unit * math.sqrt(1 / ra_units + 1 / rb_units)
    branches = sigma_unit * math.sqrt(2 / ra_units)
    pnp = mismatch.pnp(temperature) * math.sqrt(1 + 1 / q2_count)

    sources = {
        "bandgap OTA offset times (1 + Ra/Rb)": gain * ota_offset / vref,
        "Ra/Rb ratio": (gain - 1) * delta_vbe * ratio / vref,
        "Ra branch match": gain * thermal * branches / vref,
        "PNP saturation current": gain * thermal * pnp / vref,
    }

    # amplifier offset: the pair, the fold sinks, the PMOS mirror, the class AB copy and the adaptive
    # bias copies, at its input,
    # which sits at the divider's tap
    above, below = string(stage, "vout", FEEDBACK_TAP), string(stage, FEEDBACK_TAP, "vss")
    feedback = vout * tap_fraction(above, below)
    pairs = {
        "amplifier input pair": ("XM1", "XM2"),
        "amplifier fold sinks": ("XMsink_m", "XMsink_c"),
        "amplifier PMOS mirror": ("XMpm", "XMpo"),
        "amplifier class AB copy": ("XMab_diode", "XMab_copy"),
        "amplifier adaptive bias copies": ("XMadapt_m", "XMadapt_c"),
    }
    gm1 = gm_amplifier["XM1"]
    for label, (first, second) in pairs.items():
        device = amplifier[first]
        if amplifier[second].area != device.area:
            raise ModelError(f"{first} and {second} differ in size")
        sigma = mismatch.vth(device) * math.sqrt(2) * gm_amplifier[first] / gm1
        sources[label] = sigma / feedback

    # the divider, and the string that taps vref for the pair where there is one
    sources["divider Rtop/Rbot"] = string_ratio_sigma(mismatch, above, below)
    if any(REFERENCE_TAP in device.nodes for device in amplifier.values()):
        sources["reference tap of vref"] = string_ratio_sigma(mismatch, string(amplifier, "vref", REFERENCE_TAP),
                                                              string(amplifier, REFERENCE_TAP, "vss"))
    return sources


def three_sigma(sources):
    return 3 * math.sqrt(sum(value ** 2 for value in sources.values()))
