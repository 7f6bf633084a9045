"""Block simulations: the regulator's operating point, then each block alone at that point."""

import numpy as np

from .spice import ROOT, ModelError, printed, read_columns, read_complex

BLOCKS = ROOT / "blocks"
LDO = BLOCKS / "wakrel_ldo.spice"
LOAD = ROOT / "benches" / "load.spice"
RIPPLE = ROOT / "benches" / "ripple.sp"



def ports(cell):
    """A block's ports in order, from its .subckt line."""
    path = BLOCKS / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return [word for word in words[2:] if "=" not in word]
    raise ModelError(f"{path}: no .subckt {cell}")


def instance(name, cell):
    """An instance of a block on nodes named as its ports, with vss on ground."""
    return f"{name} {' '.join('0' if port == 'vss' else port for port in ports(cell))} {cell}"


# nodes of the closed loop that the blocks share, as the top level names them; the top level's own
# ports sit at the bench's top, the rest inside Xldo
NODES = list(dict.fromkeys(["vin", "vout", *[port for cell in ("wakrel_ea", "wakrel_pass") for port in ports(cell)
                                             if port != "vss"], "vref", "nbias", "ncas", "ready"]))
TOP = [port for port in ports("wakrel_ldo") if port != "vss"]
VOUT_LOW, VOUT_HIGH = 1.71, 1.89
UNIT_MIN_UA = 0.5
BALANCE_A = 0.2e-6
VREF_LOW, VREF_HIGH = 1.1, 1.3
AC_SWEEP = "ac dec 20 10 100meg"

# The start-up hold's latch defeats Newton, so every operating point comes from a transient op.
# 200 us lets the soft start finish.
SETTLE = "optran 1 1 1 100n 200u 0"

SUPPLY = """Vsource source 0 {vdd}
Rsource source source_l 1
Lsource source_l vin 1n
"""


def operating_point(setup, iload, tag):
    """Closed-loop node voltages at one load, from a settled transient op of the whole regulator."""
    probes = "\n".join(f"let op_{node} = v({'' if node in TOP else 'xldo.'}{node})" for node in NODES)
    body = f""".include {LDO}
.include {LOAD}
{SUPPLY}{instance("Xldo", "wakrel_ldo")}
Xload vout 0 wakrel_bench_load iload={iload}
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe
.control
{SETTLE}
op
{probes}
let op_unit_ua = -1e6 * i(v.xprobe.vprobe)
print {' '.join('op_' + node for node in NODES)} op_unit_ua
.endc"""
    log = setup.run(f"op_{tag}", setup.deck(f"Wakrel operating point at {iload} A", body))
    values = printed(log, [f"op_{node}" for node in NODES] + ["op_unit_ua"])
    point = {node: values[f"op_{node}"] for node in NODES}
    point["unit_ua"] = values["op_unit_ua"]

    # a dead regulator gives no parameters
    if point["unit_ua"] < UNIT_MIN_UA:
        raise ModelError(f"dead: stabilizer unit current {point['unit_ua']:.3f} uA at {iload} A")
    if not VOUT_LOW <= point["vout"] <= VOUT_HIGH:
        raise ModelError(f"dead: vout {point['vout']:.4f} V at {iload} A, outside {VOUT_LOW} to {VOUT_HIGH} V")
    return point


def admittance(setup, tag, title, block, held, point, probes=(), balanced=()):
    """Port admittances of one block held at the operating point by a source on every port.

    Y[k, i, j] is the current into the block at port i per volt at port j, at frequency k. Each port in
    `balanced` carries no DC current in the closed loop, so a block that draws more than
    BALANCE_A there is not in the loop's state.
    """
    sources = "\n".join(f"V{port} {port} 0 dc {point[port]:.12g} ac 0" for port in held)
    runs = []
    for port in held:
        currents = " ".join(f"i(v{other})" for other in held)
        runs.append(f"alter v{port} ac = 1\n{AC_SWEEP}\nwrdata {tag}_{port}.dat {currents}\nalter v{port} ac = 0")
    dc = " ".join(f"i(v{port})" for port in held)
    body = f"""{sources}
{block}
.control
{SETTLE}
op
print {dc}
{chr(10).join(f"print {probe}" for probe in probes)}
{chr(10).join(runs)}
.endc"""
    log = setup.run(tag, setup.deck(title, body))
    currents = printed(log, [f"i(v{port})" for port in balanced])
    for port in balanced:
        if abs(currents[f"i(v{port})"]) > BALANCE_A:
            raise ModelError(f"dead: {tag} draws {currents[f'i(v{port})'] * 1e9:.0f} nA at {port}, "
                             "so it is not at the closed loop's operating point")

    frequency = None
    matrix = []
    for port in held:
        found, currents = read_complex(setup.folder / f"{tag}_{port}.dat", len(held))
        if frequency is None:
            frequency = found
        elif not np.array_equal(found, frequency):
            raise ModelError(f"{tag}: the sweeps differ in frequency")
        matrix.append([-current for current in currents])
    # matrix[j][i] holds port i's current for a drive at port j
    return frequency, np.transpose(np.array(matrix), (2, 1, 0)), log


# the amplifier's matched devices whose gm refers their mismatch to its input
AMPLIFIER_GM = {"XM1": "pfet", "XMsink_m": "nfet", "XMpm": "pfet", "XMab_diode": "nfet", "XMadapt_m": "nfet"}


def device_gm(name, kind, instance="xea"):
    return f"@m.{instance}.{name.lower()}.msky130_fd_pr__{kind}_g5v0d10v5[gm]"


def amplifier(setup, point, tag):
    held = [port for port in ports("wakrel_ea") if port != "vss"]
    frequency, y, log = admittance(setup, f"ea_{tag}", "Wakrel error amplifier alone", instance("Xea", "wakrel_ea"),
                                   held, point, probes=[device_gm(name, kind) for name, kind in AMPLIFIER_GM.items()],
                                   balanced=["gate", "comp"])
    values = printed(log, [device_gm(name, kind) for name, kind in AMPLIFIER_GM.items()])
    gm = {name: values[device_gm(name, kind)] for name, kind in AMPLIFIER_GM.items()}
    return held, frequency, y, gm


def output_stage(setup, point, iload, tag):
    held = [port for port in ports("wakrel_pass") if port != "vss"]
    body = f".include {LOAD}\n{instance('Xpass', 'wakrel_pass')}\nXload vout 0 wakrel_bench_load iload={iload}"
    frequency, y, _ = admittance(setup, f"pass_{tag}", "Wakrel pass stage and load alone", body, held, point)
    return held, frequency, y


# the pass device by its instance name in the pass stage, run alone to split Cgs from Cgv
PASS_DEVICE = "XMpass"


def pass_device(setup, point, tag):
    """Port admittances of the pass device alone, on the pass stage's own nodes at the operating point."""
    for line in (BLOCKS / "wakrel_pass.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [PASS_DEVICE]:
            nodes = list(dict.fromkeys(words[1:5]))
            break
    else:
        raise ModelError(f"wakrel_pass.spice has no {PASS_DEVICE}")
    missing = [node for node in nodes if node not in point]
    if missing:
        raise ModelError(f"{PASS_DEVICE} sits on {', '.join(missing)}, which are not ports of the pass stage")
    frequency, y, _ = admittance(setup, f"pass_device_{tag}", "Wakrel pass device alone", line, nodes, point)
    return nodes, frequency, y


def core(setup, tag):
    """The core's outputs per volt of input ripple, with their own loads only."""
    outputs = ["vref", "nbias", "ncas", "ready"]
    body = f"""Vsource source 0 dc {{vdd}} ac 1
Rsource source vin 1
Xcore vin 0 vref nbias ncas ota ota ready wakrel_core
.control
{SETTLE}
op
print v(vref) v(nbias) v(ncas) v(ready)
{AC_SWEEP}
wrdata core_{tag}.dat {' '.join(f'v({node})/v(vin)' for node in outputs)}
.endc"""
    log = setup.run(f"core_{tag}", setup.deck("Wakrel core alone", body))
    vref = printed(log, ["v(vref)"])["v(vref)"]
    if not VREF_LOW <= vref <= VREF_HIGH:
        raise ModelError(f"dead: the core alone settles at vref = {vref:.3f} V")
    frequency, transfers = read_complex(setup.folder / f"core_{tag}.dat", len(outputs))
    return frequency, dict(zip(outputs, transfers))


def ripple(setup):
    """The transistors' own figure: the ripple bench's deck itself, run here since benches share no results.

    It writes ripple_50mv.dat and ripple_200mv.dat for the sine fit, and neither when the stabilizer is dead.
    """
    lines = RIPPLE.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not words[1].startswith("/"):
            line = f".include {ROOT / words[1]}"
        if words[:1] != [".end"]:
            body.append(line)
    setup.run("ripple", setup.deck(lines[0], "\n".join(body)))
    return setup.folder


# Noise
# ngspice's devices are silent in transient, so every noise figure here comes from .noise. The kit
# gives a fully-on nfet_g5v0d10v5 a negative thermal noise, whose integral ngspice reports as nan.
# Such devices are listed with the result. The spectra hold their share as ngspice sums it, which
# is small here because they sit in the start-up hold's latch, static in regulation.
NOISE_SWEEP = "dec 20 10 100meg 1"


def _noise_run(setup, tag, title, body, output, source):
    text = f"""{body}
.control
{SETTLE}
op
noise {output} {source} {NOISE_SWEEP}
setplot noise1
wrdata {tag}.dat onoise_spectrum inoise_spectrum
setplot noise2
print all
.endc"""
    log = setup.run(tag, setup.deck(title, text))
    data = read_columns(setup.folder / f"{tag}.dat", 4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ModelError(f"{tag}: the two frequency columns differ")
    flagged = []
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().startswith("onoise_total.") and words[0].strip().endswith(".id"):
            text_value = words[1].strip().lower()
            if "nan" in text_value or float(text_value) < 0:
                flagged.append(words[0].strip()[len("onoise_total."):])
    return data[:, 0], data[:, 1], data[:, 3], flagged


def amplifier_noise(setup, point, tag):
    """Input-referred noise of the amplifier alone, with a noiseless 1 kOhm on gate and comp left free."""
    held = [port for port in ports("wakrel_ea") if port not in ("vss", "fb", "gate", "comp")]
    sources = "\n".join(f"V{port} {port} 0 dc {point[port]:.12g}" for port in held)
    body = f"""{sources}
Vfb fb 0 dc {point['fb']:.12g} ac 1
Vgate gate_dc 0 dc {point['gate']:.12g}
Rgate gate_dc gate 1k noisy=0
{instance("Xea", "wakrel_ea")}"""
    frequency, _, density, flagged = _noise_run(setup, f"ea_noise_{tag}", "Wakrel error amplifier noise", body,
                                                "v(gate)", "vfb")
    return frequency, density, flagged


def core_noise(setup, tag):
    """Noise at vref of the core alone."""
    body = """Vsource source 0 dc {vdd} ac 1
Rsource source vin 1 noisy=0
Xcore vin 0 vref nbias ncas ota ota ready wakrel_core"""
    frequency, density, _, flagged = _noise_run(setup, f"core_noise_{tag}", "Wakrel core noise", body,
                                                "v(vref)", "vsource")
    return frequency, density, flagged


def regulator_noise(setup, iload, tag):
    """Output noise of the whole regulator on its bench load; the source's 1 Ohm is noiseless."""
    body = f""".include {LDO}
.include {LOAD}
Vsource source 0 dc {{vdd}} ac 1
Rsource source source_l 1 noisy=0
Lsource source_l vin 1n
{instance("Xldo", "wakrel_ldo")}
Xload vout 0 wakrel_bench_load iload={iload}"""
    frequency, density, _, flagged = _noise_run(setup, f"noise_{tag}", "Wakrel output noise", body,
                                                "v(vout)", "vsource")
    return frequency, density, flagged
