"""Drawing functions for the few SKY130 device kinds that the Wakrel core uses."""
import math

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "hvntm": (125, 20),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005
STUB = 0.3       # metal1 pin stub width
SD_ROW = 0.30    # source or drain row between gates, one contact high
PNP_GDS = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def label(cell, layer, text, x, y):
    layer, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def row_of(size, pitch, start, end):
    """Positions of cuts of one size and pitch that fit between start and end, centred."""
    count = math.floor((end - start - size) / pitch + 1e-9) + 1
    if count < 1:
        raise ValueError(f"no room for a {size} um cut between {start} and {end}")
    used = (count - 1) * pitch + size
    first = start + (end - start - used) / 2
    return [snap(first + i * pitch) for i in range(count)]


def diff_contacts(cell, x0, x1, y0, y1):
    """licon, li, mcon and a metal1 strip along a diffusion row from x0 to x1."""
    cuts = row_of(0.17, 0.34, x0 + 0.06, x1 - 0.06)
    ymid = (y0 + y1) / 2
    for x in cuts:
        rect(cell, "licon", x, ymid - 0.085, x + 0.17, ymid + 0.085)
    rect(cell, "li", cuts[0] - 0.08, ymid - 0.115, cuts[-1] + 0.25, ymid + 0.115)
    for x in row_of(0.17, 0.36, cuts[0] - 0.08, cuts[-1] + 0.25):
        rect(cell, "mcon", x, ymid - 0.085, x + 0.17, ymid + 0.085)
    return ymid


def via_stack(cell, x, y, low, high, size=0.5):
    """Square pads and cuts from metal `low` up to metal `high` (1 to 4) centred on x, y."""
    names = ["li", "m1", "m2", "m3", "m4"]
    cuts = {0: ("mcon", 0.17), 1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
    half = size / 2
    for level in range(low, high + 1):
        rect(cell, names[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        name, cut = cuts[level]
        rect(cell, name, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


class Device:
    """A drawn device: a cell, its size, and its pins as (terminal, x) at the top edge."""

    def __init__(self, name, cell, width, height, pins, diff_top=None):
        self.name, self.cell, self.width, self.height, self.pins = name, cell, width, height, pins
        self.diff_top = diff_top


def mosfet(lib, name, kind, w, l, fingers=1):
    """A thick-oxide MOSFET with horizontal gates, its fingers stacked upwards.

    The drains are joined on a metal1 spine at the left, the sources on one at the
    right, and the gates on a poly spine between the drain spine and the diffusion, so
    that drain, gate and source all leave at the top edge.
    """
    cell = lib.new_cell(name)
    wf = w / fingers
    x0 = 1.6
    x1 = snap(x0 + wf)
    rows = fingers + 1
    top = rows * SD_ROW + fingers * l
    rect(cell, "diff", x0, 0, x1, top)

    # gates and the poly spine
    for finger in range(fingers):
        yb = (finger + 1) * SD_ROW + finger * l
        rect(cell, "poly", 0.7, yb, x1 + 0.15, yb + l)
    rect(cell, "poly", 0.7, SD_ROW, 1.3, top + 0.55)
    rect(cell, "licon", 0.915, top + 0.30, 1.085, top + 0.47)
    rect(cell, "npc", 0.815, top + 0.20, 1.185, top + 0.57)
    rect(cell, "li", 0.835, top + 0.27, 1.165, top + 0.50)
    rect(cell, "mcon", 0.915, top + 0.30, 1.085, top + 0.47)
    pin_top = snap(top + 1.2)
    rect(cell, "m1", 0.85, top + 0.24, 1.15, pin_top)

    # source and drain rows with their spines
    xs = x1 + 0.45
    lowest_drain = None
    for row in range(rows):
        yb = row * (SD_ROW + l)
        ymid = diff_contacts(cell, x0, x1, yb, yb + SD_ROW)
        if row % 2 == 0:
            rect(cell, "m1", x0 - 0.1, ymid - 0.115, xs + STUB, ymid + 0.115)
        else:
            rect(cell, "m1", 0, ymid - 0.115, x1 + 0.1, ymid + 0.115)
            lowest_drain = ymid if lowest_drain is None else lowest_drain
    rect(cell, "m1", xs, SD_ROW / 2 - 0.115, xs + STUB, pin_top)
    rect(cell, "m1", 0, lowest_drain - 0.115, STUB, pin_top)

    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x0 - 0.125, -0.125, x1 + 0.125, top + 0.125)
    if kind == "n":
        rect(cell, "hvntm", x0 - 0.185, -0.185, x1 + 0.185, top + 0.185)
    width = snap(xs + STUB)
    return Device(name, cell, width, pin_top, [("d", STUB / 2), ("g", 1.0), ("s", snap(xs + STUB / 2))],
                  diff_top=snap(top))


def tap_strip(cell, kind, x0, x1, y0):
    """A substrate or well tap strip 0.4 um high from x0 to x1 with a metal1 strip on it."""
    rect(cell, "tap", x0, y0, x1, y0 + 0.4)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.525)
    cuts = row_of(0.17, 0.34, x0 + 0.12, x1 - 0.12)
    for x in cuts:
        rect(cell, "licon", x, y0 + 0.115, x + 0.17, y0 + 0.285)
    rect(cell, "li", x0, y0 + 0.085, x1, y0 + 0.315)
    for x in row_of(0.17, 0.36, x0 + 0.06, x1 - 0.06):
        rect(cell, "mcon", x, y0 + 0.115, x + 0.17, y0 + 0.285)
    rect(cell, "m1", x0, y0 + 0.055, x1, y0 + 0.345)


def tap_column(cell, kind, x0, y0, y1, metal=False):
    """A tap column 0.4 um wide from y0 to y1 with contacts along it, on metal1 too if asked.

    Its contacts start 0.65 um up, clear of those of a tap strip along y0.
    """
    rect(cell, "tap", x0, y0, x0 + 0.4, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + 0.525, y1 + 0.125)
    cuts = row_of(0.17, 0.34, y0 + 0.65, y1 - 0.12)
    for y in cuts:
        rect(cell, "licon", x0 + 0.115, y, x0 + 0.285, y + 0.17)
    rect(cell, "li", x0 + 0.085, y0 + 0.1, x0 + 0.315, cuts[-1] + 0.25)
    if metal:
        for y in row_of(0.17, 0.36, cuts[0] - 0.08, cuts[-1] + 0.25):
            rect(cell, "mcon", x0 + 0.115, y, x0 + 0.285, y + 0.17)
        rect(cell, "m1", x0, cuts[0] - 0.14, x0 + 0.4, y1)


def tap_ring(cell, x0, y0, x1, y1):
    """A substrate tap ring 0.5 um wide on the box, with contacts all round."""
    sides = ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1))
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li", *side)
        rect(cell, "psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for x in row_of(0.17, 0.34, x0 + 0.2, x1 - 0.2):
        for yb in (y0, y1 - 0.5):
            rect(cell, "licon", x, yb + 0.165, x + 0.17, yb + 0.335)
    for y in row_of(0.17, 0.34, y0 + 0.7, y1 - 0.7):
        for xb in (x0, x1 - 0.5):
            rect(cell, "licon", xb + 0.165, y, xb + 0.335, y + 0.17)


def mim(lib, name, w, l):
    """A metal3 to capm MIM capacitor: top plate (pin 'top') on metal4, bottom plate ('bottom') on metal3."""
    cell = lib.new_cell(name)
    edge = 0.5
    rect(cell, "capm", edge, edge, edge + w, edge + l)
    rect(cell, "m3", 0, 0, w + 2 * edge, l + 2 * edge)
    for x in row_of(0.2, 2.0, edge + 0.3, edge + w - 0.3):
        for y in row_of(0.2, 2.0, edge + 0.3, edge + l - 0.3):
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)
    rect(cell, "m4", edge + 0.1, edge + 0.1, edge + w - 0.1, edge + l - 0.1)

    # top plate out over the top edge, down to a pad 1.4 um clear of the plate
    xt = edge + w - 1.0
    ypad = l + 2 * edge + 1.7
    rect(cell, "m4", xt - 0.25, edge + l - 1.0, xt + 0.25, ypad + 0.25)
    via_stack(cell, xt, ypad, 1, 4)
    # bottom plate from a tab on its top edge
    xb = 1.0
    rect(cell, "m3", xb - 0.25, l + 2 * edge - 0.1, xb + 0.25, ypad + 0.25)
    via_stack(cell, xb, ypad, 1, 3)
    pin_top = snap(ypad + 1.0)
    rect(cell, "m1", xb - STUB / 2, ypad, xb + STUB / 2, pin_top)
    rect(cell, "m1", xt - STUB / 2, ypad, xt + STUB / 2, pin_top)
    return Device(name, cell, w + 2 * edge, pin_top, [("bottom", xb), ("top", snap(xt))])


def resistor_strip(cell, x, length, width=1.0):
    """One p+ poly strip at x with contact heads at both ends; returns the heads' metal1 boxes.

    The poly-resistor marker covers exactly the body, since the extracted length is the
    marker's length.
    """
    head = 2.08
    total = 2 * head + length
    rect(cell, "poly", x, 0, x + width, total)
    rect(cell, "polyres", x, head, x + width, head + length)
    mid = x + width / 2
    boxes = []
    for y0 in (0.08, head + length):
        rect(cell, "licon", mid - 0.095, y0, mid + 0.095, y0 + 2.0)
        rect(cell, "li", mid - 0.175, y0, mid + 0.175, y0 + 2.0)
        for y in row_of(0.17, 0.36, y0, y0 + 2.0):
            rect(cell, "mcon", mid - 0.085, y, mid + 0.085, y + 0.17)
        box = (mid - 0.145, y0 - 0.03, mid + 0.145, y0 + 2.03)
        rect(cell, "m1", *box)
        boxes.append(box)
    return boxes, total


def pnp_cell(lib, kit_lib):
    """The kit's fixed 3.4 um PNP, read from the kit at build time."""
    source = gdstk.read_gds(kit_lib)
    cell = source[PNP_GDS]
    # its terminal labels would name nine emitters alike once flattened
    cell.remove(*cell.labels)
    lib.add(cell)
    return cell
