"""The blocks' port admittances stitched together, kept to cross-check the model in named elements."""

from dataclasses import dataclass

import numpy as np

from .ldo import SOURCE_L, SOURCE_R, Network, tian


@dataclass
class OutputPorts:
    """The pass stage as its measured port admittances, one value per frequency."""

    frequency: np.ndarray
    gm: np.ndarray        # pass transconductance
    gds: np.ndarray       # pass output conductance
    c_gate_in: np.ndarray     # gate to vin: Cgv and the pass device's Cgs
    c_gate_out: np.ndarray    # gate to vout: the pass device's Cgd
    c_gate: np.ndarray        # gate to ground: wiring
    c_out_in: np.ndarray      # vout to vin: the pass drain's junction in the vin well
    cc: np.ndarray            # Cc, comp to vout
    c_comp: np.ndarray        # comp to ground
    g_load: np.ndarray        # vout to ground: load sink and the output sink's drain
    c_load: np.ndarray        # vout to ground: 500 pF and the drains
    g_top: np.ndarray         # divider, vout to fb
    g_bottom: np.ndarray      # divider, fb to ground
    c_fb: np.ndarray          # fb to ground
    gm_sink: np.ndarray       # output sink, pull to vout
    c_out_pull: np.ndarray    # output sink's Cgd
    y_pull: np.ndarray        # sink diode and gate capacitance at pull

    @classmethod
    def from_admittance(cls, ports, frequency, y):
        """Reads the elements off the port admittances: y[k, i, j] is the current drawn from port i per volt at j."""
        s = 2j * np.pi * frequency

        def entry(row, column):
            return y[:, ports.index(row), ports.index(column)]

        def to_ground(row):
            return y[:, ports.index(row), :].sum(axis=1)

        gm = entry("vout", "gate").real
        gds = -(entry("vout", "vin") + entry("vout", "gate")).real
        g_top = -entry("vout", "fb").real
        return cls(
            frequency=frequency,
            gm=gm,
            gds=gds,
            c_gate_in=-entry("gate", "vin").imag / s.imag,
            c_gate_out=-entry("gate", "vout").imag / s.imag,
            c_gate=to_ground("gate").imag / s.imag,
            c_out_in=-entry("vout", "vin").imag / s.imag,
            cc=-entry("comp", "vout").imag / s.imag,
            c_comp=to_ground("comp").imag / s.imag,
            # the row sum holds every element from vout to ground, and the sink's gm, which is stamped apart
            g_load=(to_ground("vout") - entry("vout", "pull")).real,
            c_load=to_ground("vout").imag / s.imag,
            g_top=g_top,
            g_bottom=to_ground("fb").real,
            c_fb=to_ground("fb").imag / s.imag,
            gm_sink=entry("vout", "pull").real,
            c_out_pull=-entry("pull", "vout").imag / s.imag,
            y_pull=to_ground("pull"),
        )


@dataclass
class AmplifierPorts:
    """The error amplifier as its measured port admittances, with the core's ripple on its inputs."""

    frequency: np.ndarray
    gm1: np.ndarray           # fb to gate, through the input pair and folded cascode
    lowpass: np.ndarray       # vref to gate, per gm1: the RC low-pass and the pair's other side
    y_out: np.ndarray         # gate output admittance with comp held
    gm_c: np.ndarray          # current buffer input admittance at comp
    alpha: np.ndarray         # current gain from comp into gate
    y_gate_in: np.ndarray     # vin into gate, directly and through the bias lines and ready
    y_comp_in: np.ndarray     # vin into comp, likewise
    y_comp_fb: np.ndarray     # fb into comp
    y_comp_ref: np.ndarray    # vref into comp
    y_comp_gate: np.ndarray   # gate back into comp
    y_fb: np.ndarray          # load on fb: the pair's gates, Csense and the droop pair
    y_fb_gate: np.ndarray     # gate back into fb
    y_fb_in: np.ndarray       # vin into fb
    y_gate_pull: np.ndarray
    y_comp_pull: np.ndarray
    y_pull_comp: np.ndarray   # sink drive, comp to pull through boost_c and Chigh
    y_pull_gate: np.ndarray
    y_pull_fb: np.ndarray
    y_pull: np.ndarray        # pull source's own admittance
    y_pull_in: np.ndarray

    @classmethod
    def from_admittance(cls, ports, frequency, y, core):
        """`core` holds each core output per volt of vin (vref, nbias, ncas, ready)."""

        def entry(row, column):
            return y[:, ports.index(row), ports.index(column)]

        def from_input(row):
            # vin reaches a node directly, and through every line that the core drives
            total = entry(row, "vin").astype(complex)
            for line in ("nbias", "ncas", "ready"):
                total = total + entry(row, line) * core[line]
            return total

        gm1 = -entry("gate", "fb")
        gm_c = entry("comp", "comp")
        return cls(
            frequency=frequency,
            gm1=gm1,
            lowpass=entry("gate", "vref") / gm1,
            y_out=entry("gate", "gate"),
            gm_c=gm_c,
            alpha=-entry("gate", "comp") / gm_c,
            y_gate_in=from_input("gate"),
            y_comp_in=from_input("comp"),
            y_comp_fb=entry("comp", "fb"),
            y_comp_ref=entry("comp", "vref"),
            y_comp_gate=entry("comp", "gate"),
            y_fb=entry("fb", "fb"),
            y_fb_gate=entry("fb", "gate"),
            y_fb_in=from_input("fb") + entry("fb", "vref") * core["vref"],
            y_gate_pull=entry("gate", "pull"),
            y_comp_pull=entry("comp", "pull"),
            y_pull_comp=entry("pull", "comp"),
            y_pull_gate=entry("pull", "gate"),
            y_pull_fb=entry("pull", "fb"),
            y_pull=entry("pull", "pull"),
            y_pull_in=from_input("pull") + entry("pull", "vref") * core["vref"],
        )


class Stitched:
    """The two blocks' admittances joined at gate, comp, vout, fb and pull, as a cross-check of the model."""

    NODES = ["vin", "gate", "comp", "vout", "fb", "pull"]

    def __init__(self, stage, amplifier, vref_ripple):
        if not np.allclose(stage.frequency, amplifier.frequency):
            raise ValueError("the blocks were swept at different frequencies")
        self.stage = stage
        self.amplifier = amplifier
        self.vref_ripple = vref_ripple
        self.frequency = stage.frequency

    def network(self, k, gate_amplifier="gate", sources=()):
        """Node equations at frequency index k; the amplifier drives `gate_amplifier`."""
        p = self.stage
        a = self.amplifier
        s = 2j * np.pi * self.frequency[k]
        nodes = self.NODES + ([gate_amplifier] if gate_amplifier != "gate" else [])
        net = Network(nodes, sources)

        # pass device: drain current gm (vin - gate) + gds (vin - vout) from vin into vout
        for node, sign in (("vout", 1), ("vin", -1)):
            net.draw(node, "gate", sign * p.gm[k])
            net.draw(node, "vin", -sign * (p.gm[k] + p.gds[k]))
            net.draw(node, "vout", sign * p.gds[k])

        # capacitances of the output stage
        net.admittance("gate", "vin", s * p.c_gate_in[k])
        net.admittance("gate", "vout", s * p.c_gate_out[k])
        net.admittance("gate", 0, s * p.c_gate[k])
        net.admittance("vout", "vin", s * p.c_out_in[k])
        net.admittance("comp", "vout", s * p.cc[k])
        net.admittance("comp", 0, s * p.c_comp[k])

        # load, divider and output sink
        net.admittance("vout", 0, p.g_load[k] + s * p.c_load[k])
        net.admittance("vout", "fb", p.g_top[k])
        net.admittance("fb", 0, p.g_bottom[k] + s * p.c_fb[k])
        net.draw("vout", "pull", p.gm_sink[k])
        net.admittance("vout", "pull", s * p.c_out_pull[k])
        net.draw("pull", "pull", p.y_pull[k])

        # amplifier at gate: gm1 on fb less vref through its low-pass, the current buffer, its own output
        vref = self.vref_ripple[k]
        net.draw(gate_amplifier, "fb", -a.gm1[k])
        net.draw(gate_amplifier, "vin", a.gm1[k] * a.lowpass[k] * vref + a.y_gate_in[k])
        net.draw(gate_amplifier, gate_amplifier, a.y_out[k])
        net.draw(gate_amplifier, "comp", -a.alpha[k] * a.gm_c[k])
        net.draw(gate_amplifier, "pull", a.y_gate_pull[k])

        # amplifier at comp
        net.draw("comp", "comp", a.gm_c[k])
        net.draw("comp", "fb", a.y_comp_fb[k])
        net.draw("comp", gate_amplifier, a.y_comp_gate[k])
        net.draw("comp", "pull", a.y_comp_pull[k])
        net.draw("comp", "vin", a.y_comp_in[k] + a.y_comp_ref[k] * vref)

        # amplifier at fb and pull
        net.draw("fb", "fb", a.y_fb[k])
        net.draw("fb", gate_amplifier, a.y_fb_gate[k])
        net.draw("fb", "vin", a.y_fb_in[k])
        net.draw("pull", "comp", a.y_pull_comp[k])
        net.draw("pull", gate_amplifier, a.y_pull_gate[k])
        net.draw("pull", "fb", a.y_pull_fb[k])
        net.draw("pull", "pull", a.y_pull[k])
        net.draw("pull", "vin", a.y_pull_in[k])
        return net

    def rejection(self):
        """vout per volt at the input pin, at every frequency of the sweep."""
        result = []
        for k in range(len(self.frequency)):
            net = self.network(k, sources=["input"])
            net.voltage("input", "vin", 0, 1.0)
            result.append(net.solve()["vout"])
        return np.array(result)

    def loop_gain(self):
        """Loop gain by Tian's method, with the probe between the amplifier's gate and the pass gate."""
        result = []
        for k, frequency in enumerate(self.frequency):
            source = 1 / (SOURCE_R + 2j * np.pi * frequency * SOURCE_L)

            def build():
                net = self.network(k, "gate_amplifier", ["probe"])
                net.admittance("vin", 0, source)
                return net
            result.append(tian(build, "gate", "gate_amplifier"))
        return np.array(result)
