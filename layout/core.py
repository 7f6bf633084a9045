"""Draws wakrel_core, the ripple stabilizer and the bandgap core, into build/gds/wakrel_core.gds."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (STUB, label, mim, mosfet, pnp_cell, rect, resistor_strip, snap,
                     tap_column, tap_ring, tap_strip, via_stack)

PORTS = ["vin", "vss", "vref", "nbias", "ncas", "ota", "shunt", "ready"]
PNP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                   "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
TRACK = 0.5        # metal2 track pitch in a channel
TRUNK = 0.8        # metal3 trunk pitch
ROW_GAP = 1.6      # clear space between a channel and the next row's shapes


class Row:
    """A placed group of devices whose pins all leave at its top edge."""

    def __init__(self, name):
        self.cell = lib.new_cell(name)
        self.pins = []      # (net, x, y_top) in the row's own frame
        self.x = 0.0

    def place(self, device, nets, gap=0.6):
        self.cell.add(gdstk.Reference(device.cell, (snap(self.x), 0)))
        for terminal, x in device.pins:
            self.pins.append((nets[terminal], snap(self.x + x), device.height))
        self.x = snap(self.x + device.width + gap)

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def beside(name, *rows, gap=3.0):
    """Rows side by side, bottoms aligned, sharing one channel."""
    joined = Row(name)
    for row in rows:
        x0, y0, x1, y1 = row.bbox()
        dx, dy = snap(joined.x - x0), snap(-y0)
        joined.cell.add(gdstk.Reference(row.cell, (dx, dy)))
        joined.pins += [(net, snap(x + dx), snap(y + dy)) for net, x, y in row.pins]
        joined.x = snap(joined.x + x1 - x0 + gap)
    return joined


# device rows

def device_cell(kind, w, l, fingers=1):
    name = f"{kind}mos_w{w:g}_l{l:g}" + (f"_f{fingers}" if fingers > 1 else "")
    name = name.replace(".", "p")
    if name not in cache:
        cache[name] = mosfet(lib, name, kind, w, l, fingers)
    return cache[name]


def mos_row(name, groups, ring=False):
    """groups: (kind, bulk net, [(w, l, d, g, s[, fingers])]) each, a well or substrate
    region of its own; ring draws a grounded tap ring round the whole row.

    Every device has a tap column on each side, so that no diffusion lies more than
    15 um from a tap.
    """
    row = Row(name)
    row.x = 1.8 if ring else 0.0
    top = 0
    for kind, bulk, members in groups:
        top = max([top] + [device_cell(kind, *d[:2], *d[5:]).diff_top for d in members])
    for kind, bulk, members in groups:
        tap = "n" if kind == "p" else "p"
        start = row.x
        columns = [start]
        row.x = snap(start + 0.75)
        for w, l, d, g, s, *rest in members:
            row.place(device_cell(kind, w, l, *rest), {"d": d, "g": g, "s": s}, gap=0.35)
            columns.append(row.x)
            row.x = snap(row.x + 0.75)
        end = columns[-1] + 0.4
        tap_strip(row.cell, tap, start, end, -1.0)
        for i, x in enumerate(columns):
            tap_column(row.cell, tap, x, -1.0, top, metal=(i == 0))
        rect(row.cell, "m1", start, top - 0.2, start + 0.4, top + 1.2)
        row.pins.append((bulk, snap(start + 0.2), snap(top + 1.2)))
        if kind == "p":
            rect(row.cell, "nwell", start - 0.4, -1.4, end + 0.4, top + 0.4)
        rect(row.cell, "hvi", start - 0.6, -1.6, end + 0.6, top + 0.6)
        row.x = snap(end + (3.0 if kind == "p" or groups[-1][0] == "p" else 1.2))
    if ring:
        # the ring's lower side joins the last group's substrate tap strip on li
        x0, y0, x1, y1 = 0.0, -2.8, snap(row.x + 0.6), snap(top + 1.9)
        tap_ring(row.cell, x0, y0, x1, y1)
        rect(row.cell, "li", x1 - 2.0, -1.0, x1 - 0.5, -0.6)
    return row


def resistor_row(name, length, pattern, strings):
    """Unit strips in the order of `pattern`, one letter a strip ('d' a dummy on vss).

    strings maps a letter to (entry side, entry net, exit net). A string's strips join
    head to head, alternately at the far and the near end; neighbours join on metal1
    and others on a metal2 level of the string's own, so strings can interleave.
    """
    row = Row(name)
    pitch = 1.6
    exits = set()
    for letter, (side, first, last) in strings.items():
        odd = pattern.count(letter) % 2
        exits |= {net for net, at in ((first, side), (last, side if not odd else "other"))
                  if at == "bottom" or (at == "other" and side == "top")}
    left = 1.0 + 0.8 * (len(exits) + 1)
    heads, total = {}, 0
    for i, letter in enumerate(pattern):
        heads[i], total = resistor_strip(row.cell, left + i * pitch, length)
    right = left + (len(pattern) - 1) * pitch + 1.0
    rect(row.cell, "rpm", left - 0.4, -0.4, right + 0.4, total + 0.4)
    rect(row.cell, "psdm", left - 0.4, -0.4, right + 0.4, total + 0.4)
    rect(row.cell, "npc", left - 0.4, -0.4, right + 0.4, total + 0.4)

    levels = {letter: i for i, letter in enumerate(sorted(strings))}
    pin_top = snap(total + 0.8 + (len(strings) + 1) * TRACK)
    centre = {i: left + i * pitch + 0.5 for i in heads}
    side_box = {"bottom": 0, "top": 1}

    def head(i, side):
        return heads[i][side_box[side]]

    def to_level(i, side, y):
        x0, y0, x1, y1 = head(i, side)
        x = centre[i]
        if side == "top":
            rect(row.cell, "m1", x - STUB / 2, y1 - 0.3, x + STUB / 2, y + 0.16)
        else:
            rect(row.cell, "m1", x - STUB / 2, y - 0.16, x + STUB / 2, y0 + 0.3)
        rect(row.cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def level_y(side, level):
        return total + 0.8 + level * TRACK if side == "top" else -0.8 - level * TRACK

    def pin(i, net, side):
        if side == "top":
            x0, y0, x1, y1 = head(i, "top")
            rect(row.cell, "m1", centre[i] - STUB / 2, y1 - 0.3, centre[i] + STUB / 2, pin_top)
            row.pins.append((net, snap(centre[i]), pin_top))
        else:
            bottom_exit.setdefault(net, []).append(i)

    bottom_exit = {}
    for letter, (side, first, last) in strings.items():
        strips = [i for i, l in enumerate(pattern) if l == letter]
        pin(strips[0], first, side)
        for a, b in zip(strips, strips[1:]):
            side = "bottom" if side == "top" else "top"
            if b == a + 1:
                ax0, ay0, ax1, ay1 = head(a, side)
                bx0, by0, bx1, by1 = head(b, side)
                y = ay1 - 0.3 if side == "top" else ay0
                rect(row.cell, "m1", ax0, y, bx1, y + 0.3)
            else:
                y = level_y(side, levels[letter])
                to_level(a, side, y)
                to_level(b, side, y)
                rect(row.cell, "m2", centre[a] - 0.25, y - 0.16, centre[b] + 0.25, y + 0.16)
        pin(strips[-1], last, "bottom" if side == "top" else "top")

    # dummies: both heads on a metal1 strap beside the strip, then up to vss
    for i, letter in enumerate(pattern):
        if letter == "d":
            x = left + i * pitch + (-0.45 if i < len(pattern) / 2 else 1.15)
            bottom, top = head(i, "bottom"), head(i, "top")
            rect(row.cell, "m1", x, bottom[1], x + 0.3, top[3])
            rect(row.cell, "m1", min(x, bottom[0]), bottom[1], max(x + 0.3, bottom[2]), bottom[1] + 0.3)
            rect(row.cell, "m1", min(x, top[0]), top[3] - 0.3, max(x + 0.3, top[2]), top[3])
            pin(i, "vss", "top")

    # bottom exits: a metal2 line below the levels, then up the left side
    for j, net in enumerate(sorted(bottom_exit)):
        y = level_y("bottom", len(strings) + j)
        x = 1.0 + 0.8 * j
        for i in bottom_exit[net]:
            to_level(i, "bottom", y)
        rect(row.cell, "m2", x - 0.25, y - 0.16, centre[max(bottom_exit[net])] + 0.25, y + 0.16)
        rect(row.cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(row.cell, "m1", x - STUB / 2, y - 0.16, x + STUB / 2, pin_top)
        row.pins.append((net, snap(x), pin_top))
    return row


def mim_row(name, caps):
    """caps: (w, l, top net, bottom net) each, side by side."""
    row = Row(name)
    for w, l, top, bottom in caps:
        key = f"mim_w{w:g}_l{l:g}"
        if key not in cache:
            cache[key] = mim(lib, key, w, l)
        row.place(cache[key], {"top": top, "bottom": bottom}, gap=1.6)
    return row


def pnp_row(name, kit_gds, centre_net, outer_net, ground):
    """A 3 x 3 array of the kit's PNP with the centre unit apart, in a grounded tap ring.

    Bases and collectors are joined on local interconnect to the ring; the centre emitter
    leaves on metal2 and the outer eight join on metal3.
    """
    row = Row(name)
    unit = pnp_cell(lib, kit_gds)
    pitch, size = 7.2, 6.7
    ring = 1.0
    origin = 1.2 + ring + 0.5

    # the ring, on metal1 along its left side for the ground pin
    x0, y0 = origin - ring - 0.5, origin - ring - 0.5
    x1, y1 = origin + 2 * pitch + size + ring + 0.5, origin + 2 * pitch + size + ring + 0.5
    tap_ring(row.cell, x0, y0, x1, y1)
    for y in devices.row_of(0.17, 0.36, y0 + 0.7, y1 - 0.7):
        rect(row.cell, "mcon", x0 + 0.165, y, x0 + 0.335, y + 0.17)
    rect(row.cell, "m1", x0, y0 + 0.6, x0 + 0.5, y1 + 3.0 + 3 * TRACK)

    # units; their collector rings and base rings tied to each other and to the ring
    for i in range(3):
        for j in range(3):
            ux, uy = origin + i * pitch, origin + j * pitch
            row.cell.add(gdstk.Reference(unit, (ux, uy)))
            rect(row.cell, "li", ux + 0.5, uy + 3.1, ux + 1.1, uy + 3.6)
            rect(row.cell, "li", ux + 5.6, uy + 3.1, ux + 6.2, uy + 3.6)
            rect(row.cell, "li", ux + 3.1, uy + 0.5, ux + 3.6, uy + 1.1)
            rect(row.cell, "li", ux + 3.1, uy + 5.6, ux + 3.6, uy + 6.2)
            rect(row.cell, "li", ux - pitch + size - 0.2, uy + 3.1, ux + 0.3, uy + 3.6)
            rect(row.cell, "li", ux + 3.1, uy - pitch + size - 0.2, ux + 3.6, uy + 0.3)
            if i == 2:
                rect(row.cell, "li", ux + size - 0.3, uy + 3.1, x1, uy + 3.6)
            if j == 2:
                rect(row.cell, "li", ux + 3.1, uy + size - 0.3, ux + 3.6, y1)

    # emitters
    centre = origin + pitch + size / 2
    ex = centre - 1.0
    rect(row.cell, "via1", ex - 0.075, centre - 0.075, ex + 0.075, centre + 0.075)
    pin_top = snap(y1 + 3.0 + 3 * TRACK)
    rect(row.cell, "m2", ex - 0.2, centre - 0.2, ex + 0.2, pin_top - 1.0)
    via_stack(row.cell, ex, pin_top - 1.0, 1, 2, size=0.4)
    rect(row.cell, "m1", ex - STUB / 2, pin_top - 1.2, ex + STUB / 2, pin_top)
    row.pins.append((centre_net, snap(ex), pin_top))
    for j in range(3):
        yc = origin + j * pitch + size / 2
        for i in range(3):
            if (i, j) != (1, 1):
                via_stack(row.cell, origin + i * pitch + size / 2, yc, 1, 3)
        rect(row.cell, "m3", origin + size / 2 - 0.25, yc - 0.25, origin + 2 * pitch + size / 2 + 0.25, yc + 0.25)
    xq = origin + size / 2
    rect(row.cell, "m3", xq - 0.25, origin + size / 2 - 0.25, xq + 0.25, pin_top - 1.0)
    via_stack(row.cell, xq, pin_top - 1.0, 1, 3)
    rect(row.cell, "m1", xq - STUB / 2, pin_top - 1.2, xq + STUB / 2, pin_top)
    row.pins.append((outer_net, snap(xq), pin_top))
    row.pins.append((ground, snap(x0 + 0.25), pin_top))
    return row


# routing

def route(top, rows):
    """Stack the rows with a metal2 channel above each, and join channels on metal3 trunks."""
    rows_nets = [set(net for net, _, _ in row.pins) for row in rows]
    count = {}
    for nets in rows_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    trunk_nets = sorted(net for net in count if count[net] > 1 or net in PORTS)
    width = max(row.bbox()[2] for row in rows)
    trunk_x = {net: snap(width + 3.0 + i * TRUNK) for i, net in enumerate(trunk_nets)}
    trunk_y = {}

    y = 0.0
    for row in rows:
        x0, y0, x1, y1 = row.bbox()
        oy = snap(y - y0)
        top.add(gdstk.Reference(row.cell, (0, oy)))
        base = oy + y1

        # track assignment, left edge first
        spans = {}
        for net, x, _ in row.pins:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in spans:
            if net in trunk_x:
                spans[net] = (spans[net][0], trunk_x[net])
        ends, track_of = [], {}
        for net in sorted(spans, key=lambda n: spans[n][0]):
            lo, hi = spans[net]
            for i, end in enumerate(ends):
                if end + 0.9 < lo:
                    ends[i], track_of[net] = hi, i
                    break
            else:
                track_of[net] = len(ends)
                ends.append(hi)
        for net, (lo, hi) in spans.items():
            ty = snap(base + 0.6 + track_of[net] * TRACK)
            rect(top, "m2", lo - 0.25, ty - 0.15, hi + 0.25, ty + 0.15)
            if net in trunk_x:
                tx = trunk_x[net]
                rect(top, "via2", tx - 0.1, ty - 0.1, tx + 0.1, ty + 0.1)
                lo_y, hi_y = trunk_y.get(net, (ty, ty))
                trunk_y[net] = (min(lo_y, ty), max(hi_y, ty))
            for pin_net, x, yt in row.pins:
                if pin_net == net:
                    rect(top, "m1", x - STUB / 2, oy + yt - 0.3, x + STUB / 2, ty + 0.16)
                    rect(top, "via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
        y = base + 0.6 + len(ends) * TRACK + ROW_GAP

    for net, tx in trunk_x.items():
        lo, hi = trunk_y[net]
        rect(top, "m3", tx - 0.2, lo - 0.3, tx + 0.2, hi + 0.3)
        if net in PORTS:
            label(top, "m3", net, tx, (lo + hi) / 2)


lib = gdstk.Library("wakrel_core", unit=1e-6, precision=1e-9)
cache = {}


def stab_rows():
    """The ripple stabilizer: mirror pairs, beta multiplier, start-up leg, resistors, MIMs."""
    n2 = [(5, 4, "n2", "nbias", "s2")] * 4
    n2c = [(5, 1, "pcas", "ncas", "n2")] * 4
    nmos = mos_row("stab_nmos", [
        ("n", "vss", n2 + [(5, 4, "n1", "nbias", "vss")] + n2
         + [(5, 4, "start", "nbias", "vss"), (1, 2, "pgate", "start", "vss")]),
    ])
    cascodes = mos_row("stab_cascodes", [
        ("n", "vss", n2c + [(5, 1, "nbias", "ncas", "n1")] + n2c),
    ])
    # each W10 device as two W5 halves, ABBA
    pmos = mos_row("stab_pmos", [
        ("p", "vin", [(5, 4, "p1", "pgate", "vin"), (5, 4, "p2", "pgate", "vin"),
                      (5, 4, "p2", "pgate", "vin"), (5, 4, "p1", "pgate", "vin"),
                      (5, 1, "ncas", "pcas", "p1"), (5, 1, "pgate", "pcas", "p2"),
                      (5, 1, "pgate", "pcas", "p2"), (5, 1, "ncas", "pcas", "p1")]),
        ("p", "vin", [(0.42, 20, "vin", "ncas", "su1"), (0.42, 20, "su1", "ncas", "su2"),
                      (0.42, 20, "su2", "ncas", "su3"), (0.42, 20, "su3", "ncas", "start")]),
    ])
    resistors = resistor_row("stab_resistors", 22, "d" + "P" * 23 + "N" * 23 + "S" * 7 + "Z" * 12 + "d", {
        "P": ("top", "pgate", "pcas"), "N": ("top", "ncas", "nbias"),
        "S": ("top", "s2", "vss"), "Z": ("top", "shunt", "zero")})
    caps = mim_row("stab_mims", [(30, 30, "nbias", "vss"), (30, 30, "ncas", "vss"),
                                 (30, 30, "pgate", "vin"), (30, 30, "pcas", "vin")])
    return nmos, cascodes, pmos, resistors, caps


def bgr_rows():
    """The bandgap core: PNP array, branch resistors, OTA, shunt and its start-up logic."""
    inverters = [("released", "hold"), ("shunt_on", "shunt_low"), ("room", "room_n"),
                 ("take", "take_n"), ("preset_n", "preset")]
    pnp = pnp_row("bgr_pnp", PNP, "va", "q2e", "vss")
    resistors = resistor_row("bgr_resistors", 20.5, "dd" + "AB" * 19 + "RR" + "AB" + "RR" + "BA" * 19 + "dd", {
        "A": ("bottom", "vref", "va"), "B": ("bottom", "vref", "vb"), "R": ("top", "vb", "q2e")})
    # input pair ABBA in the tail's well, load ABBA, in one guard ring
    ota = mos_row("bgr_ota", [
        ("p", "tail", [(80, 8, "ota", "va", "tail", 4), (80, 8, "mirror", "vb", "tail", 4),
                       (80, 8, "mirror", "vb", "tail", 4), (80, 8, "ota", "va", "tail", 4)]),
        ("n", "vss", [(10, 20, "mirror", "mirror", "mirror_mid"), (10, 20, "ota", "mirror", "ota_mid"),
                      (10, 20, "ota_mid", "mirror", "vss"), (10, 20, "mirror_mid", "mirror", "vss")]),
    ], ring=True)
    bias = mos_row("bgr_pmos_bias", [
        ("p", "vin", [(10, 4, "pbias", "pbias", "vin")] + [(10, 4, "vref", "pbias", "vin")] * 4
         + [(10, 4, "tail", "pbias", "vin"), (5, 8, "detect_tail", "pbias", "vin"),
            (5, 4, "shunt_low", "pbias", "vin"), (5, 4, "replica_tail", "pbias", "vin"),
            (1.25, 4, "take_n", "pbias", "vin"), (1.25, 4, "take_hyst", "pbias", "vin"),
            (1.25, 4, "room_n", "pbias", "vin"), (1.25, 4, "room_hyst", "pbias", "vin")]),
    ])
    # the logic sits at the right, next to the trunks, to keep its sense nodes short
    logic_p = mos_row("bgr_pmos_logic", [
        ("p", "replica_tail", [(20, 8, "replica_drain", "va", "replica_tail")]),
        ("p", "vref", [(0.42, 10, "tg_gate", "vss", "vref"), (4, 1, "shunt", "tg_gate", "vref"),
                       (4, 1, "zero", "tg_gate", "vref")]),
        ("p", "vin", [(10, 2, "hold", "vref", "detect_tail"), (5, 2, "detect_mirror", "va", "detect_tail"),
                      (1, 1, "take_n", "preset_n", "take_hyst"), (1, 1, "take_n", "released", "vin"),
                      (1, 1, "take_n", "shunt_on", "shunt_up"), (1, 1, "shunt_up", "preset_n", "vin"),
                      (1, 1, "take_n", "room", "vin"), (1, 1, "room_n", "preset_n", "room_hyst"),
                      (2, 1, "preset", "take", "vin"), (2, 1, "ready_n", "preset_n", "vin"),
                      (1, 1, "ready", "ready_n", "vin")]
         + [(1, 2, out, inp, "vin") for out, inp in inverters]),
    ])
    analog_n = mos_row("bgr_nmos", [
        ("n", "vss", [(5, 4, "vref", "shunt", "vss"), (5, 1, "pbias", "ncas", "sink_mid"),
                      (5, 4, "sink_mid", "nbias", "vss"),
                      (2, 4, "detect_mirror", "detect_mirror", "vss"), (2, 4, "detect_mirror", "detect_mirror", "vss"),
                      (2, 4, "hold", "detect_mirror", "vss"), (2.5, 4, "shunt_low", "shunt", "vss"),
                      (2.5, 10, "copy_mid", "mirror", "vss"), (2, 8, "room_n", "replica_drain", "vss"),
                      (2, 8, "replica_drain", "replica_drain", "vss")]),
    ])
    logic_n = mos_row("bgr_nmos_logic", [
        ("n", "vss", [(1, 1, "take_n", "released", "take_mid"), (1, 1, "take_mid", "shunt_on", "sense_mid"),
                      (1, 1, "take_mid", "preset_n", "sense_mid"), (1, 1, "sense_mid", "room", "copy_mid"),
                      (1, 1, "preset", "take", "delay_mid"), (1, 4, "delay_mid", "nbias", "vss"),
                      (1, 4, "preset", "preset_n", "vss"), (1, 1, "tg_gate", "preset", "vss"),
                      (1, 1, "vref", "preset", "shunt"), (1, 1, "vref", "preset", "zero"),
                      (1, 1, "ready_n", "preset_n", "ready_mid"), (1, 4, "ready_mid", "nbias", "vss"),
                      (1, 4, "ready_n", "ready", "vss"), (1, 1, "ready", "ready_n", "vss")]
         + [(1, 2, out, inp, "vss") for out, inp in inverters]),
    ])
    caps = mim_row("bgr_mims", [(30, 30, "pbias", "vin"), (50, 50, "zero", "vss")])
    # the two delay MIMs sit by the logic that charges them, to keep their nodes short
    delays = mim_row("bgr_delay_mims", [(13, 13, "preset", "vin"), (10.5, 10.5, "ready_n", "vin")])
    return logic_n, analog_n, logic_p, delays, bias, ota, resistors, pnp, caps


def main(out):
    top = lib.new_cell("wakrel_core")
    nmos, cascodes, pmos, resistors, caps = stab_rows()
    logic_n, analog_n, logic_p, delays, bias, ota, bgr_resistors, pnp, bgr_caps = bgr_rows()
    rows = [caps, beside("stab_devices", nmos, cascodes), beside("stab_resistors_pmos", resistors, pmos),
            beside("bgr_nmos_all", analog_n, logic_n), beside("bgr_logic", logic_p, delays), bias, ota,
            bgr_resistors, beside("bgr_pnp_mims", bgr_caps, pnp)]
    route(top, rows)

    # Magic reads each GDS cell on its own, so a device cell without its row's well would
    # read as taps; write one flat cell instead.
    top.flatten()
    flat = gdstk.Library("wakrel_core", unit=1e-6, precision=1e-9)
    flat.add(top)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    flat.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wakrel_core.gds")
