"""Small-signal model of the regulator in named elements, and its node equations."""

from dataclasses import dataclass, field

import numpy as np

from .elements import Admittance, Response, fit_admittance, fit_rising

# source impedance that every bench puts in front of the input pin
SOURCE_R = 1.0
SOURCE_L = 1e-9

# where each element is read: conductances at the low end of the sweep, capacitances here
CAPACITANCE_HZ = 1e6

# Fits of the amplifier's frequency dependence: zeros, poles, a zero at the origin, and the band.
# The bands stop where a path has no more say in the rejection or the loop.
FITS = {
    "fold": (1, 3, 0, (10.0, 10e6)),
    "tail": (1, 1, 0, (10.0, 10e6)),
    "reference": (2, 2, 0, (10.0, 5e6)),
    "gm_c": (1, 1, 0, (10.0, 30e6)),
    "alpha": (0, 1, 0, (10.0, 30e6)),
    "feedthrough": (2, 3, 0, (10.0, 10e6)),
    "direct": (3, 3, 0, (10.0, 10e6)),
    "kick": (1, 2, 1, (10.0, 10e6)),
    "kick_direct": (3, 3, 1, (10.0, 10e6)),
    "sense_load": (2, 2, 0, (10.0, 10e6)),
    "adapt": (0, 2, 0, (10.0, 10e6)),
    "adapt_fold": (1, 3, 0, (10.0, 10e6)),
    "limit": (2, 2, 0, (10.0, 10e6)),
    "limit_feed": (2, 3, 0, (10.0, 10e6)),
    "fb_feed": (1, 1, 1, (10.0, 10e6)),
}
ADMITTANCE_BAND = (10.0, 10e6)

# core outputs whose ripple reaches the amplifier, besides vin itself
BIAS_LINES = ("nbias", "ncas")


def pick(frequency, values, at):
    """One value of a swept quantity, interpolated on a log frequency axis."""
    axis = np.log10(frequency)
    point = np.log10(at)
    if not axis[0] <= point <= axis[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    return np.interp(point, axis, values.real) + 1j * np.interp(point, axis, values.imag)


class Roles:
    """Which port of each block plays which part, so that a port added or renamed is one edit here."""

    def __init__(self, feedback="fb", taps=("fb",), sink_gate="comp", copy_drain="sense", copy_source="copy_top"):
        self.feedback = feedback
        self.taps = tuple(taps)
        self.sink_gate = sink_gate
        self.copy_drain = copy_drain
        self.copy_source = copy_source


class Ports:
    """Entries of a port-admittance matrix by port name: y[k, i, j] is the current drawn from port i per volt at j."""

    def __init__(self, ports, frequency, y):
        self.ports = list(ports)
        self.frequency = np.asarray(frequency, dtype=float)
        self.y = y
        self.low = 0
        self.at = int(np.argmin(np.abs(np.log10(self.frequency / CAPACITANCE_HZ))))
        self.omega = 2 * np.pi * self.frequency[self.at]

    def __contains__(self, port):
        return port in self.ports

    def entry(self, row, column):
        if row not in self.ports or column not in self.ports:
            return np.zeros(len(self.frequency), dtype=complex)
        return self.y[:, self.ports.index(row), self.ports.index(column)]

    def to_ground(self, row):
        return self.y[:, self.ports.index(row), :].sum(axis=1)

    def conductance(self, row, column):
        """Conductance from row to column as the row sees it (a positive value for a resistor)."""
        return float(-self.entry(row, column)[self.low].real)

    def capacitance(self, row, column):
        return float(-self.entry(row, column)[self.at].imag / self.omega)

    def ground_capacitance(self, row):
        return float(self.to_ground(row)[self.at].imag / self.omega)


@dataclass
class OutputStage:
    """Pass device and its copy, Cc, Cgv, Cff, divider, output sink and the 500 pF load, from the pass stage alone.

    A MOSFET's capacitances are not reciprocal, so each is kept as the row in which it was read.
    """

    gm: float              # pass transconductance
    gds: float             # pass output conductance
    c_gate_in: float       # gate to vin: Cgv and the pass device's Cgs
    c_gate_out: float      # gate to vout: Cgd as the gate sees it
    c_gate: float          # gate to ground: wiring
    c_out_gate: float      # vout to gate: Cdg as the drain sees it
    c_out_in: float        # vout to vin: the drain's junction in the vin well, less the channel's share
    cc: float              # comp to vout, with the sink's Cgd as comp sees it
    c_ff: float            # comp to vin
    c_comp: float          # comp to ground: the sink's Cgs and wiring
    g_load: float          # vout to ground: the bench load and the sink's drain
    c_load: float          # vout to ground: 500 pF, drains and the divider's own
    divider: list          # (upper node, lower node, conductance) from vout down to ground
    c_taps: dict           # each tap to ground
    c_out_comp: float = None   # vout to comp: Cc with the sink's Cdg as vout sees it; cc where not given
    c_divider: list = None     # (upper node, lower node, capacitance) along the divider, as the lower sees it
    gm_sink: float = 0.0   # output sink, from its gate on comp into vout
    gm_copy: float = 0.0   # pass copy: gate to the sense drain, source on copy_top
    gmb_copy: float = 0.0      # its body effect, the body on vin
    gds_copy: float = 0.0
    c_copy_source: float = 0.0     # gate to copy_top, as the gate sees it
    c_copy_drain: float = 0.0      # gate to sense
    copy_drain: str = None
    copy_source: str = None
    c_gate_source: float = None    # the pass device's own share of c_gate_in, when it was run alone

    @classmethod
    def from_admittance(cls, ports, frequency, y, roles=None, device=None):
        """`device` holds the pass device's own ports and admittances, which split Cgs from Cgv."""
        roles = roles or Roles()
        p = Ports(ports, frequency, y)
        chain = ["vout", *roles.taps]
        divider = [(upper, lower, p.conductance(upper, lower)) for upper, lower in zip(chain, chain[1:])]
        divider.append((chain[-1], 0, float(p.to_ground(chain[-1])[p.low].real)))
        c_taps = {tap: p.ground_capacitance(tap) for tap in roles.taps}
        c_divider = [(upper, lower, p.capacitance(lower, upper)) for upper, lower in zip(chain, chain[1:])]

        # the vout row sums every element to ground, and the sink's gm, which is stamped apart
        gm_sink = float(p.entry("vout", roles.sink_gate)[p.low].real)
        g_load = float(p.to_ground("vout")[p.low].real) - gm_sink
        stage = cls(
            gm=float(p.entry("vout", "gate")[p.low].real),
            gds=float(-(p.entry("vout", "vin") + p.entry("vout", "gate"))[p.low].real),
            c_gate_in=p.capacitance("gate", "vin"),
            c_gate_out=p.capacitance("gate", "vout"),
            c_gate=p.ground_capacitance("gate"),
            c_out_gate=p.capacitance("vout", "gate"),
            c_out_in=p.capacitance("vout", "vin"),
            cc=p.capacitance("comp", "vout"),
            c_ff=p.capacitance("comp", "vin"),
            c_comp=p.ground_capacitance("comp"),
            g_load=g_load,
            c_load=p.ground_capacitance("vout"),
            divider=divider,
            c_taps=c_taps,
            c_out_comp=p.capacitance("vout", "comp"),
            c_divider=c_divider,
            gm_sink=gm_sink,
        )

        # the copy: its drain current leaves copy_top and enters sense
        drain, source = roles.copy_drain, roles.copy_source
        if drain in p and source in p:
            stage.gm_copy = float(p.entry(drain, "gate")[p.low].real)
            stage.gmb_copy = float(p.entry(drain, "vin")[p.low].real)
            stage.gds_copy = float(p.entry(drain, drain)[p.low].real)
            stage.c_copy_source = p.capacitance("gate", source)
            stage.c_copy_drain = p.capacitance("gate", drain)
            stage.copy_drain, stage.copy_source = drain, source
        if device:
            stage.c_gate_source = Ports(device[0], frequency, device[1]).capacitance("gate", "vin")
        return stage

    def stamp(self, net, frequency):
        s = 2j * np.pi * frequency

        def row_capacitance(node, other, value):
            net.draw(node, node, s * value)
            net.draw(node, other, -s * value)

        # pass device: drain current gm (vin - gate) + gds (vin - vout) from vin into vout
        for node, sign in (("vout", 1), ("vin", -1)):
            net.draw(node, "gate", sign * self.gm)
            net.draw(node, "vin", -sign * (self.gm + self.gds))
            net.draw(node, "vout", sign * self.gds)

        row_capacitance("gate", "vin", self.c_gate_in)
        row_capacitance("gate", "vout", self.c_gate_out)
        row_capacitance("vout", "gate", self.c_out_gate)
        row_capacitance("vout", "vin", self.c_out_in)
        net.draw("vin", "vin", s * (self.c_gate_in + self.c_out_in + self.c_ff))
        net.draw("vin", "gate", -s * self.c_gate_in)
        net.draw("vin", "vout", -s * self.c_out_in)
        net.draw("vin", "comp", -s * self.c_ff)
        net.admittance("gate", 0, s * self.c_gate)
        row_capacitance("comp", "vout", self.cc)
        row_capacitance("vout", "comp", self.cc if self.c_out_comp is None else self.c_out_comp)
        row_capacitance("comp", "vin", self.c_ff)
        net.admittance("comp", 0, s * self.c_comp)

        # load, divider and the output sink on comp
        net.admittance("vout", 0, self.g_load + s * self.c_load)
        for upper, lower, conductance in self.divider:
            net.admittance(upper, lower, conductance)
        for tap, capacitance in self.c_taps.items():
            net.admittance(tap, 0, s * capacitance)
        for upper, lower, capacitance in self.c_divider or ():
            net.admittance(upper, lower, s * capacitance)
        net.draw("vout", "comp", self.gm_sink)

        # pass copy: gm (top - gate) - gmb (vin - top) + gds (top - sense) from copy_top into sense
        if self.copy_drain:
            drain, source = self.copy_drain, self.copy_source
            for node, sign in ((drain, 1), (source, -1)):
                net.draw(node, "gate", sign * self.gm_copy)
                net.draw(node, "vin", sign * self.gmb_copy)
                net.draw(node, drain, sign * self.gds_copy)
                net.draw(node, source, -sign * (self.gm_copy + self.gmb_copy + self.gds_copy))
            net.admittance("gate", source, s * self.c_copy_source)
            net.admittance("gate", drain, s * self.c_copy_drain)

    def tap_resistance(self, tap):
        """The divider's resistance seen at one tap: the string above it in parallel with the string below."""
        resistances = [1 / conductance for _, _, conductance in self.divider]
        split = [upper for upper, _, _ in self.divider].index(tap)
        above, below = sum(resistances[:split]), sum(resistances[split:])
        return above * below / (above + below)

    def elements(self):
        values = {
            "gm_pass_ms": 1e3 * self.gm,
            "gds_pass_ms": 1e3 * self.gds,
            "c_gate_in_pf": 1e12 * self.c_gate_in,
            **({"cgs_pass_pf": 1e12 * self.c_gate_source, "cgv_pf": 1e12 * (self.c_gate_in - self.c_gate_source)}
               if self.c_gate_source is not None else {}),
            "c_gate_out_pf": 1e12 * self.c_gate_out,
            "c_out_gate_pf": 1e12 * self.c_out_gate,
            "c_gate_ff": 1e15 * self.c_gate,
            "cc_pf": 1e12 * self.cc,
            "cff_pf": 1e12 * self.c_ff,
            "c_comp_ff": 1e15 * self.c_comp,
            "c_load_pf": 1e12 * self.c_load,
            "g_load_us": 1e6 * self.g_load,
            "gm_sink_us": 1e6 * self.gm_sink,
        }
        for upper, lower, conductance in self.divider:
            values[f"r_{upper}_{lower or 'vss'}_kohm"] = 1e-3 / conductance
        for upper, lower, capacitance in self.c_divider or ():
            values[f"c_{upper}_{lower}_ff"] = 1e15 * capacitance
        if self.copy_drain:
            values.update(gm_copy_us=1e6 * self.gm_copy, gmb_copy_us=1e6 * self.gmb_copy,
                          gds_copy_us=1e6 * self.gds_copy)
        return values


@dataclass
class Amplifier:
    """Error amplifier in named elements, each frequency dependence a fitted pole or zero.

    The pair's side at fb reaches gate through the fold and the PMOS mirror, its other side enters
    comp, and the current buffer carries comp's current into gate. Whatever vin does to the buffer's
    current (through its boost loads and the bias lines) shows up at comp and, times alpha, at gate,
    and so does copy_top, whose limit device kicks pbias through its gate capacitance. The copy's
    current sets sense across a diode, and two copies of that diode add it, through a low-pass, to
    both fold nodes: at comp directly and at gate through the fold and the mirror.
    """

    gm1: float                 # pair, fb to gate through the fold
    fold: Response             # the fold and mirror poles, per gm1
    gm1_comp: float            # pair, fb into comp on its other side
    tail: Response             # per gm1_comp
    reference: Response        # vref's RC low-pass into the pair, on comp's side per gm1_comp
    g_out: Admittance          # gate to ground
    g_return: Admittance       # gate back into comp, through the cascode's drain
    gm_c: Response             # current buffer's input admittance at comp
    alpha: Response            # its current gain into gate
    feedthrough: dict          # current into the buffer per volt of vin, each bias line and copy_top
    direct: dict               # the rest of each one's current at gate
    reference_fold: Response = None    # vref's path on the fold's side, per gm1 and the fold
    fb_load: Admittance = None     # load on fb: the pair's gate
    fb_feed: dict = None       # current drawn from fb per volt of vin, each line, vref and the amplifier's nodes
    sense_load: Response = None    # the copy's diode and its filter, at sense
    adapt: Response = None     # current drawn from comp per volt at sense
    adapt_fold: Response = None    # the same current at gate through the fold, per adapt
    limit: Response = None     # the copy's limit device at copy_top
    limit_feed: dict = None    # its current per volt of vin and of each bias line
    feedback: str = "fb"
    copy_drain: str = None
    copy_source: str = None
    lines: tuple = field(default=("vin", *BIAS_LINES))

    @classmethod
    def from_admittance(cls, ports, frequency, y, core, roles=None):
        """`core` holds each core output per volt of vin; only vref's enters here, as the reference's drive."""
        roles = roles or Roles()
        p = Ports(ports, frequency, y)
        fb = roles.feedback

        def fitted(name, values):
            zeros, poles, origin, band = FITS[name]
            return fit_rising(frequency, values, zeros, poles, origin, band)

        # pair, fold and reference
        fold = fitted("fold", -p.entry("gate", fb))
        tail = fitted("tail", -p.entry("comp", fb))
        reference = fitted("reference", p.entry("comp", "vref") / -p.entry("comp", fb))
        reference_fold = fitted("reference", p.entry("gate", "vref") / -p.entry("gate", fb))
        gm1, gm1_comp = fold.gain, tail.gain
        fold.gain, tail.gain = 1.0, 1.0

        # current buffer
        gm_c = fitted("gm_c", p.entry("comp", "comp"))
        alpha_measured = -p.entry("gate", "comp") / p.entry("comp", "comp")
        alpha = fitted("alpha", alpha_measured)

        # feed-throughs, each line's comp current taken as the buffer's
        lines = ("vin", *[line for line in BIAS_LINES if line in p])
        drain, source = roles.copy_drain, roles.copy_source
        copy = drain in p and source in p
        feedthrough = {line: fitted("feedthrough", -p.entry("comp", line)) for line in lines}
        if copy:
            feedthrough[source] = fitted("kick", -p.entry("comp", source))
        direct = {line: fitted("kick_direct" if line == source else "direct",
                               p.entry("gate", line) + alpha_measured * p.entry("comp", line)) for line in feedthrough}

        # fb sees the tail through the pair's gate, and the tail follows pbias and vfilt
        feeds = [column for column in (*lines, "vref", "comp", source if copy else None)
                 if column and np.any(p.entry(fb, column))]
        fb_feed = {column: fitted("fb_feed", p.entry(fb, column)) for column in feeds}

        amplifier = cls(
            gm1=gm1, fold=fold, gm1_comp=gm1_comp, tail=tail, reference=reference, reference_fold=reference_fold,
            g_out=fit_admittance(frequency, p.entry("gate", "gate"), ADMITTANCE_BAND),
            g_return=fit_admittance(frequency, p.entry("comp", "gate"), ADMITTANCE_BAND),
            gm_c=gm_c, alpha=alpha, feedthrough=feedthrough, direct=direct,
            fb_load=fit_admittance(frequency, p.entry(fb, fb), ADMITTANCE_BAND) if np.any(p.entry(fb, fb)) else None,
            fb_feed=fb_feed, feedback=fb, lines=lines,
        )

        # the copy path: sense diode, the adaptive bias into both fold nodes, the limit at copy_top
        if copy:
            amplifier.copy_drain, amplifier.copy_source = drain, source
            amplifier.sense_load = fitted("sense_load", p.entry(drain, drain))
            amplifier.adapt = fitted("adapt", p.entry("comp", drain))
            amplifier.adapt_fold = fitted("adapt_fold", p.entry("gate", drain) / p.entry("comp", drain))
            amplifier.limit = fitted("limit", p.entry(source, source))
            amplifier.limit_feed = {line: fitted("limit_feed", p.entry(source, line)) for line in lines}
        return amplifier

    def stamp(self, net, frequency, ripple, gate="gate"):
        """Stamps the amplifier with its drive at `gate`; `ripple` holds each core line per volt of vin."""
        fold = self.gm1 * self.fold(frequency)
        tail = self.gm1_comp * self.tail(frequency)
        reference = self.reference(frequency) * ripple["vref"]
        reference_fold = (self.reference if self.reference_fold is None else self.reference_fold)(frequency) \
            * ripple["vref"]
        gm_c = self.gm_c(frequency)
        alpha = self.alpha(frequency)
        fb = self.feedback

        # pair: fb against the filtered vref
        net.draw(gate, fb, -fold)
        net.draw("comp", fb, -tail)

        # vin, through the reference, the buffer's feed-through and directly at gate
        from_input_gate = fold * reference_fold
        from_input_comp = tail * reference
        from_input_source = 0.0
        for line in self.lines:
            level = 1.0 if line == "vin" else ripple[line]
            feedthrough = self.feedthrough[line](frequency) * level
            from_input_gate += alpha * feedthrough + self.direct[line](frequency) * level
            from_input_comp -= feedthrough
            if self.copy_source:
                from_input_source += self.limit_feed[line](frequency) * level
        net.draw(gate, "vin", from_input_gate)
        net.draw("comp", "vin", from_input_comp)

        # current buffer and the gate's own output
        net.draw("comp", "comp", gm_c)
        net.draw(gate, "comp", -alpha * gm_c)
        net.draw(gate, gate, self.g_out(frequency))
        net.draw("comp", gate, self.g_return(frequency))

        # load on fb, and what the tail couples into it
        if self.fb_load is not None:
            net.draw(fb, fb, self.fb_load(frequency))
        from_input_fb = 0.0
        for column, feed in (self.fb_feed or {}).items():
            if column in self.lines or column == "vref":
                from_input_fb += feed(frequency) * (1.0 if column == "vin" else ripple[column])
            else:
                net.draw(fb, column if column != "gate" else gate, feed(frequency))
        net.draw(fb, "vin", from_input_fb)

        # copy path
        if self.copy_source:
            drain, source = self.copy_drain, self.copy_source
            adapt = self.adapt(frequency)
            kick = self.feedthrough[source](frequency)
            net.draw(drain, drain, self.sense_load(frequency))
            net.draw("comp", drain, adapt)
            net.draw(gate, drain, self.adapt_fold(frequency) * adapt)
            net.draw(source, source, self.limit(frequency))
            net.draw(source, "vin", from_input_source)
            net.draw("comp", source, -kick)
            net.draw(gate, source, alpha * kick + self.direct[source](frequency))

    def elements(self, frequency=CAPACITANCE_HZ):
        """Named elements for the log: scalars, then each fitted response."""
        values = {
            "gm1_us": 1e6 * self.gm1,
            "gm1_comp_us": 1e6 * self.gm1_comp,
            "gm_c_ms": 1e3 * self.gm_c.gain,
            "alpha": self.alpha.gain,
            "r_out_mohm": 1e-6 / self.g_out.g,
            "c_out_ff": 1e15 * self.g_out.c,
        }
        for line in self.lines:
            values[f"feedthrough_{line}_us"] = 1e6 * self.feedthrough[line].gain
        lines = {
            "fold": self.fold.describe("", 1),
            "tail": self.tail.describe("", 1),
            "reference": self.reference.describe("", 1),
            **({"reference_fold": self.reference_fold.describe("", 1)} if self.reference_fold is not None else {}),
            "gm_c": self.gm_c.describe("mS", 1e3),
            "alpha": self.alpha.describe("", 1),
            "g_out": self.g_out.describe("uS", 1e6),
            "g_return": self.g_return.describe("uS", 1e6),
            **{f"feedthrough_{line}": self.feedthrough[line].describe("uS", 1e6) for line in self.lines},
            **{f"direct_{line}": self.direct[line].describe("uS", 1e6) for line in self.direct},
        }
        if self.fb_load is not None:
            lines["fb_load"] = self.fb_load.describe("uS", 1e6)
        for column, feed in (self.fb_feed or {}).items():
            lines[f"fb_feed_{column}"] = feed.describe("pF", 1e12)
        if self.copy_source:
            values.update(sense_load_us=1e6 * self.sense_load.gain, adapt_us=1e6 * self.adapt.gain,
                          adapt_fold=self.adapt_fold.gain, limit_us=1e6 * self.limit.gain)
            lines.update({
                "kick": self.feedthrough[self.copy_source].describe("pF", 1e12),
                "sense_load": self.sense_load.describe("uS", 1e6),
                "adapt": self.adapt.describe("uS", 1e6),
                "adapt_fold": self.adapt_fold.describe("", 1),
                "limit": self.limit.describe("uS", 1e6),
                **{f"limit_feed_{line}": self.limit_feed[line].describe("uS", 1e6) for line in self.lines},
            })
        return values, lines


class Network:
    """Node equations at one frequency, with a branch current for each voltage source."""

    def __init__(self, nodes, sources=()):
        self.nodes = list(nodes)
        self.sources = list(sources)
        size = len(self.nodes) + len(self.sources)
        self.a = np.zeros((size, size), dtype=complex)
        self.b = np.zeros(size, dtype=complex)

    def draw(self, node, control, value):
        """Current drawn from `node` per volt at `control` (ground is 0)."""
        if node == 0 or control == 0:
            return
        self.a[self.nodes.index(node), self.nodes.index(control)] += value

    def admittance(self, first, second, value):
        self.draw(first, first, value)
        self.draw(first, second, -value)
        self.draw(second, second, value)
        self.draw(second, first, -value)

    def inject(self, node, current):
        self.b[self.nodes.index(node)] += current

    def voltage(self, name, plus, minus, value):
        """v(plus) - v(minus) = value; its branch current flows from plus through the source to minus."""
        row = len(self.nodes) + self.sources.index(name)
        for node, sign in ((plus, 1), (minus, -1)):
            if node != 0:
                column = self.nodes.index(node)
                self.a[row, column] += sign
                self.a[column, row] += sign
        self.b[row] = value

    def solve(self):
        result = np.linalg.solve(self.a, self.b)
        values = dict(zip(self.nodes, result))
        values.update({f"i({name})": result[len(self.nodes) + index] for index, name in enumerate(self.sources)})
        return values


def tian(build, node, driver):
    """Loop gain by Tian's method, with a probe source named "probe" from `node` to `driver`.

    `build()` returns a fresh network that holds the probe's branch. T is the return ratio: a volt
    forced across the probe comes back as -T volts at the driver.
    """
    # voltage injection
    net = build()
    net.voltage("probe", node, driver, 1.0)
    voltages = net.solve()
    tv = -voltages[driver] / voltages[node]

    # current injection into the driver's side
    net = build()
    net.voltage("probe", node, driver, 0.0)
    net.inject(driver, 1.0)
    iy = -net.solve()["i(probe)"]
    ti = (1 - iy) / iy
    return (tv * ti - 1) / (tv + ti + 2)


class Regulator:
    """The output stage and the amplifier joined at their shared nodes."""

    def __init__(self, stage, amplifier, ripple, frequency):
        self.stage = stage
        self.amplifier = amplifier
        self.ripple = ripple
        self.frequency = np.asarray(frequency, dtype=float)
        for name, values in ripple.items():
            if len(values) != len(self.frequency):
                raise ValueError(f"the core's {name} ripple was swept at other frequencies")
        self.nodes = ["vin", "gate", "comp", "vout", *[tap for tap in stage.c_taps]]
        for node in (stage.copy_drain, stage.copy_source, amplifier.copy_drain, amplifier.copy_source):
            if node and node not in self.nodes:
                self.nodes.append(node)

    def network(self, k, gate_amplifier="gate", sources=()):
        """Node equations at frequency index k; the amplifier drives `gate_amplifier`."""
        nodes = self.nodes + ([gate_amplifier] if gate_amplifier != "gate" else [])
        net = Network(nodes, sources)
        frequency = self.frequency[k]
        self.stage.stamp(net, frequency)
        self.amplifier.stamp(net, frequency, {name: values[k] for name, values in self.ripple.items()},
                             gate_amplifier)
        return net

    def rejection(self):
        """vout per volt at the input pin, at every frequency of the sweep."""
        result = []
        for k in range(len(self.frequency)):
            net = self.network(k, sources=["input"])
            net.voltage("input", "vin", 0, 1.0)
            result.append(net.solve()["vout"])
        return np.array(result)

    def noise_gains(self):
        """vout per volt on vref at the amplifier's input, and per volt in series with its fb input.

        The input pin is held still; these carry the reference's and the amplifier's own noise.
        """
        a = self.amplifier
        reference, amplifier_input = [], []
        for k, frequency in enumerate(self.frequency):
            fold = a.gm1 * a.fold(frequency)
            tail = a.gm1_comp * a.tail(frequency)
            low_pass = a.reference(frequency)
            low_pass_fold = (a.reference if a.reference_fold is None else a.reference_fold)(frequency)
            gains = []
            for gate_current, comp_current in ((-fold * low_pass_fold, -tail * low_pass), (fold, tail)):
                net = self.network(k, sources=["input"])
                net.voltage("input", "vin", 0, 0.0)
                net.inject("gate", gate_current)
                net.inject("comp", comp_current)
                gains.append(net.solve()["vout"])
            reference.append(gains[0])
            amplifier_input.append(gains[1])
        return np.array(reference), np.array(amplifier_input)

    def loop_gain(self):
        """Loop gain by Tian's method, with the probe between the amplifier's gate and the pass gate.

        The input pin sits behind the source's 1 Ohm and 1 nH, as in the loop bench.
        """
        result = []
        for k, frequency in enumerate(self.frequency):
            source = 1 / (SOURCE_R + 2j * np.pi * frequency * SOURCE_L)

            def build():
                net = self.network(k, "gate_amplifier", ["probe"])
                net.admittance("vin", 0, source)
                return net
            result.append(tian(build, "gate", "gate_amplifier"))
        return np.array(result)


def phase_margin(frequency, loop):
    """Crossover and phase margin as the loop bench reads them: 180 degrees plus the phase at |T| = 1."""
    if not np.all(np.isfinite(loop)):
        raise ValueError("the loop gain has samples that are not finite")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    k = crossings[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    axis = np.log10(frequency)
    crossover = 10 ** (axis[k] + share * (axis[k + 1] - axis[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return crossover, 180 + phase_at, phase[0]
