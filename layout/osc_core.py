# ==============================================================================
# osc_core.py          layout of the four coupled LC cores
# ==============================================================================

import os
import sys
import warnings

import klayout.db as db

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros"))
import cells  # noqa: E402
from loguru import logger  # noqa: E402

# gdsfactory 8 warns on every PCell about its coming unit change
warnings.filterwarnings("ignore")
logger.remove()

# ------------------------------------------------------------------------------
# Layers and cut rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
}
TEXT   = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut layer, size, space, enclosure by the metals below and above
CUTS = [
    ("mcon", 0.17, 0.19, 0.06),
    ("via1", 0.15, 0.17, 0.085),
    ("via2", 0.20, 0.20, 0.085),
    ("via3", 0.20, 0.20, 0.09),
    ("via4", 0.80, 0.80, 0.31),
]

layout = db.Layout()
layout.dbu = 0.001
cells.sky130()


def layer(name):
    return layout.layer(*LAYERS[name])


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut_array(cell, name, size, space, margin, x0, y0, x1, y1):
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        count = max(1, int((high - low - 2 * margin + space) // (size + space) + 1e-6))
        counts.append(count)
    pitch = size + space
    xs = round(((x0 + x1) / 2 - (counts[0] * pitch - space) / 2) / 0.005) * 0.005
    ys = round(((y0 + y1) / 2 - (counts[1] * pitch - space) / 2) / 0.005) * 0.005
    for i in range(counts[0]):
        for j in range(counts[1]):
            rect(cell, name, xs + i * pitch, ys + j * pitch, xs + i * pitch + size, ys + j * pitch + size)


def stack(cell, x0, y0, x1, y1, low, high):
    """Metals from level low to high over one box, with the cuts between."""
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        name, size, space, margin = CUTS[level]
        cut_array(cell, name, size, space, margin, x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate or well tap strip up to metal 1."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    cut_array(cell, "licon", 0.17, 0.17, 0.12, x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    cut_array(cell, "mcon", 0.17, 0.19, 0.08, x0, y0, x1, y1)


def place(cell, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def shapes_of(child, name):
    return [item.shape().dbbox().transformed(item.dtrans()) for item in child.begin_shapes_rec(layer(name))]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The kit's fet PCell takes the width of one finger and leaves the fingers
# unstrapped. Fet places it and adds the straps: a metal-1 gate bar, and
# metal-2 bars on the even (lower) and odd (upper) source-drain strips.

class Fet:
    def __init__(self, cell, x, y, model, w, l, nf, top=False, extend=(0.0, 0.0, 0.0, 0.0)):
        kind = "pfet" if "pfet" in model else "nfet"
        params = {"type": model, "w": w / nf, "l": l, "nf": nf, "gate_con_pos": "top" if top else "bottom"}
        child = layout.create_cell(kind, "skywater130", params)
        place(cell, child, x, y)
        height = w / nf
        strips, pads = [], []
        for box in shapes_of(child, "m1"):
            box = box.moved(db.DVector(x, y))
            (strips if box.bottom >= y - 1e-6 and box.top <= y + height + 1e-6 else pads).append(box)
        strips.sort(key=lambda box: box.left)
        self.gate = db.DBox(min(b.left for b in pads), min(b.bottom for b in pads),
                            max(b.right for b in pads), max(b.top for b in pads))
        rect(cell, "m1", self.gate.left, self.gate.bottom, self.gate.right, self.gate.top)
        low, high = strips[0].bottom, strips[0].top
        bar = min(1.0, (high - low - 0.5) / 2)
        bars = {"lower": (low + 0.05, low + 0.05 + bar), "upper": (high - 0.05 - bar, high - 0.05)}
        self.bars = {}
        for index, (name, (bottom, top)) in enumerate(bars.items()):
            chosen = strips[index::2]
            for strip in chosen:
                middle = strip.center().x
                rect(cell, "m1", middle - 0.16, bottom, middle + 0.16, top)
                cut_array(cell, "via1", 0.15, 0.17, 0.085, middle - 0.16, bottom, middle + 0.16, top)
            left = chosen[0].center().x - 0.16 - extend[2 * index]
            right = chosen[-1].center().x + 0.16 + extend[2 * index + 1]
            self.bars[name] = db.DBox(left, bottom, right, top)
            rect(cell, "m2", left, bottom, right, top)
        self.top = y + height
        self.bottom = y


# The pair has 2.5 um fingers with a gate contact row at both ends. The
# PCell draws one row, so the shapes of its row are copied mirrored below the
# fingers. Drain strips rise through metal 2 to a metal-3 and metal-4 bar the
# size of the device. Each gate row has its own metal-1 to metal-4 bar.

GATE_LAYERS = ["poly", "licon", "li", "mcon", "m1", "npc"]
GATE_ROW    = (0.9, 2.45)
LAYERS["npc"] = (95, 20)

# lower edges of the metal-2 and metal-3 source bars
SOURCE_BAR  = (-0.8, -0.65)


class PairFet:
    def __init__(self, cell, x, y, w, nf):
        height = w / nf
        params = {"type": LVT, "w": height, "l": 0.15, "nf": nf, "gate_con_pos": "top"}
        child = layout.create_cell("nfet", "skywater130", params)
        place(cell, child, x, y)
        middle = y + height / 2
        for name in GATE_LAYERS:
            for box in shapes_of(child, name):
                box = box.moved(db.DVector(x, y))
                if box.top <= y + height + 1e-6:
                    continue
                bottom = max(box.bottom, y + height)
                rect(cell, name, box.left, 2 * middle - box.top, box.right, 2 * middle - bottom)

        pads = [box.moved(db.DVector(x, y)) for box in shapes_of(child, "m1")]
        strips = sorted((box for box in pads if box.top <= y + height + 1e-6), key=lambda box: box.left)
        pads = [box for box in pads if box.top > y + height + 1e-6]
        left, right = min(b.left for b in pads), max(b.right for b in pads)
        top = max(b.top for b in pads)
        reach = max(top, y + height + GATE_ROW[1])
        bars = [db.DBox(left, y + height + 0.25, right, reach), db.DBox(left, 2 * middle - reach, right, y - 0.25)]
        self.gates = [db.DBox(left, y + height + GATE_ROW[0], right, y + height + GATE_ROW[1]),
                      db.DBox(left, y - GATE_ROW[1], right, y - GATE_ROW[0])]
        for bar, row in zip(bars, self.gates):
            rect(cell, "m1", bar.left, bar.bottom, bar.right, bar.top)
            inner = db.DBox(bar.left, max(bar.bottom, row.bottom) + 0.05, bar.right, min(bar.top, row.top) - 0.05)
            stack(cell, inner.left, inner.bottom, inner.right, inner.top, 1, 3)
            rect(cell, "m4", row.left, row.bottom, row.right, row.top)
            cut_array(cell, "via3", 0.20, 0.20, 0.09, inner.left, inner.bottom, inner.right, inner.top)

        # sources on a metal-2 and metal-3 bar low in the strips, drains up to metal 4
        # The source bar reaches down over the gate bar to just short of the
        # gate row's vias, because the pair's differential current runs along
        # it and its resistance degenerates the pair.
        left, right = strips[0].center().x - 0.2, strips[-1].center().x + 0.2
        self.source = db.DBox(left, y + SOURCE_BAR[0], right, y + 1.0)
        self.source_m3 = db.DBox(left, y + SOURCE_BAR[1], right, y + 1.0)
        self.drain = db.DBox(strips[1].left - 0.2, y + 1.3, strips[-2].right + 0.2, y + height - 0.1)
        rect(cell, "m2", self.source.left, self.source.bottom, self.source.right, self.source.top)
        rect(cell, "m3", self.source_m3.left, self.source_m3.bottom, self.source_m3.right, self.source_m3.top)
        bar = self.source_m3
        cut_array(cell, *CUTS[2], bar.left, bar.bottom, bar.right, bar.top)
        for index, strip in enumerate(strips):
            xm = strip.center().x
            if index % 2 == 0:
                rect(cell, "m1", xm - 0.16, y + 0.2, xm + 0.16, y + 1.0)
                cut_array(cell, "via1", 0.15, 0.17, 0.085, xm - 0.16, y + 0.2, xm + 0.16, y + 1.0)
            else:
                rect(cell, "m1", xm - 0.13, y + 1.4, xm + 0.13, y + height - 0.2)
                cut_array(cell, "via1", 0.15, 0.17, 0.085, xm - 0.13, y + 1.4, xm + 0.13, y + height - 0.2)
                rect(cell, "m2", xm - 0.15, y + 1.4, xm + 0.15, y + height - 0.2)
                cut_array(cell, "via2", 0.20, 0.20, 0.085, xm - 0.15, y + 1.4, xm + 0.15, y + height - 0.2)
        rect(cell, "m3", self.drain.left, self.drain.bottom, self.drain.right, self.drain.top)
        self.span = (y - GATE_ROW[1], y + height + GATE_ROW[1])


# Varactor fingers end in a poly plate at both ends, and two devices of a
# section share the plate between them. Each plate carries rows of poly
# contacts under a metal-1 plate, because one contact a finger end was most
# of a finger's resistance. Metal 2 and 3 meet the plate only at its end next
# to the MIM, since metal beside the strips added capacitance from gate to
# vctl and cut the varactors' reach. The kit's fet PCell gives the diffusion,
# the fingers and the strips; its gate pads are left out.

PFET        = "sky130_fd_pr__pfet_01v8"
PLATE       = (0.2, 0.9)
PLATE_STEP  = 1.1
HEAD_GROWTH = 0.04
PLATE_VIAS  = 1.0


class Varactor:
    def __init__(self, cell, x, y, finger, length, nf, count):
        params = {"type": PFET, "w": finger, "l": length, "nf": nf, "gate_con_pos": "bottom"}
        child = layout.create_cell("pfet", "skywater130", params)
        self.rows = [y + index * (finger + PLATE_STEP) for index in range(count)]
        poly = [box for box in shapes_of(child, "poly") if box.top > finger]
        self.width = max(box.right for box in shapes_of(child, "diff"))
        for row in self.rows:
            for name in LAYERS:
                if name in ("poly", "nwell", "npc"):
                    continue
                for item in child.begin_shapes_rec(layer(name)):
                    shape = item.shape().dpolygon.transformed(item.dtrans())
                    if shape.bbox().top <= 1e-6:
                        continue
                    cell.shapes(layer(name)).insert(shape.moved(db.DVector(x, row)))
            for box in poly:
                rect(cell, "poly", x + box.left, row - PLATE[0], x + box.right, row + finger + PLATE[0])

        # gate plates below, between and above the devices
        left, right = x + min(box.left for box in poly), x + max(box.right for box in poly)
        spans = [(self.rows[0] - PLATE[1], self.rows[0] - PLATE[0])]
        spans += [(row + finger + PLATE[0], row + finger + PLATE[1]) for row in self.rows]
        self.plates = [db.DBox(left, bottom, right, top) for bottom, top in spans]
        for plate in self.plates:
            # one poly head a finger, so no current runs along the poly
            for box in poly:
                head = (x + box.left - HEAD_GROWTH, x + box.right + HEAD_GROWTH)
                rect(cell, "poly", head[0], plate.bottom, head[1], plate.top)
                cut_array(cell, "licon", 0.17, 0.17, 0.0, head[0] + 0.05, plate.bottom + 0.08, head[1] - 0.05, plate.top - 0.08)
            rect(cell, "npc", plate.left - 0.05, plate.bottom - 0.01, plate.right + 0.05, plate.top + 0.01)
            rect(cell, "li", plate.left - 0.04, plate.bottom, plate.right + 0.04, plate.top)
            cut_array(cell, "mcon", 0.17, 0.19, 0.0, plate.left + 0.06, plate.bottom + 0.06, plate.right - 0.06, plate.top - 0.06)
            rect(cell, "m1", plate.left, plate.bottom, plate.right, plate.top)
            stack(cell, plate.right - PLATE_VIAS, plate.bottom, plate.right, plate.top, 1, 3)

        # source and drain strips on one metal-2 bar a device
        self.bars = []
        for row in self.rows:
            strips = sorted((box.moved(db.DVector(x, row)) for box in shapes_of(child, "m1")
                             if box.bottom >= -1e-6 and box.top <= finger + 1e-6), key=lambda box: box.left)
            low, high = strips[0].bottom, strips[0].top
            bottom, top = low + 0.05, high - 0.05
            for strip in strips:
                middle = strip.center().x
                rect(cell, "m1", middle - 0.16, bottom, middle + 0.16, top)
                cut_array(cell, "via1", 0.15, 0.17, 0.085, middle - 0.16, bottom, middle + 0.16, top)
            bar = db.DBox(strips[0].center().x - 0.16, bottom, strips[-1].center().x + 0.16, top)
            rect(cell, "m2", bar.left, bar.bottom, bar.right, bar.top)
            self.bars.append(bar)
        self.bottom = self.plates[0].bottom
        self.top = self.plates[-1].top
        self.right = x + self.width
        if child.parent_cells() == 0:
            layout.delete_cell(child.cell_index())


def mim(cell, x, y, side, flip=False):
    """MIM cap with its capm corner at (x, y); returns top plate, strip and plate."""
    child = layout.create_cell("mim_cap", "skywater130", {"type": "sky130_fd_pr__model__cap_mim", "w": side, "l": side})
    if flip:
        place(cell, child, x + side, y, mirror=True)
        strip = db.DBox(x - 1.64, y - 0.14, x - 1.16, y + side + 0.14)
        plate = db.DBox(x - 1.66, y - 0.2, x + side + 0.2, y + side + 0.2)
    else:
        place(cell, child, x, y)
        strip = db.DBox(x + side + 1.16, y - 0.14, x + side + 1.64, y + side + 0.14)
        plate = db.DBox(x - 0.2, y - 0.2, x + side + 1.66, y + side + 0.2)
    top = db.DBox(x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    return top, strip, plate


def resistor(cell, x, y, model, length):
    """Vertical poly resistor centred at (x, y); returns its top and bottom heads."""
    params = {"type": model + "_0p35", "len": length, "w": 0.35, "gr": False}
    child = layout.create_cell("res_poly", "skywater130", params)
    place(cell, child, x, y)
    heads = sorted((box.moved(db.DVector(x, y)) for box in shapes_of(child, "m1")), key=lambda box: box.bottom)
    return heads[1], heads[0]


def head_stack(cell, head, at_top):
    """Via stack from a resistor head up to metal 3; returns its span."""
    x = head.center().x
    y = head.top - 0.6 if at_top else head.bottom + 0.1
    stack(cell, x - 0.25, y, x + 0.25, y + 0.5, 1, 3)
    return y, y + 0.5


# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------
# Metal-2 buses run under the whole block below the cores. Lanes drop to them
# on metal 3 and meet them with via2.

BUS_VSS  = (-7.0, -1.0)
BUS_NETS = ["vctl", "var1", "var2", "vgb", "var4", "var5", "tankcm",
            "amp0", "amp1", "amp2", "amp3", "band0", "band1", "band2", "band3",
            "bandb0", "bandb1", "bandb2", "bandb3"]
BUS      = {name: (-8.0 - index, -7.5 - index) for index, name in enumerate(BUS_NETS)}
BUS["vss"] = BUS_VSS
BOTTOM   = BUS["bandb3"][0] - 0.5


def drop(cell, x, y_top, net, width=0.5):
    """Metal-3 lane from y_top down to a bus, with its via2."""
    bottom, top = BUS[net]
    middle = (bottom + top) / 2
    rect(cell, "m3", x - width / 2, bottom, x + width / 2, y_top)
    stack(cell, x - width / 2, middle - 0.25, x + width / 2, middle + 0.25, 2, 3)


# ------------------------------------------------------------------------------
# Half core
# ------------------------------------------------------------------------------
# One side of a core: varactor resistors, varactors and their MIMs, bank MIMs
# and resistors, the tank common-mode resistor and the tank spine. The xn side
# is the same cell mirrored, so both tank nodes see the same wiring.

RES_PITCH  = 2.2
VAR_SIDES  = [7.38, 7.38, 7.38, 8.52, 8.52]
VAR_NETS   = ["var1", "var2", "vgb", "var4", "var5"]
# finger, length, fingers a device and devices of each varactor section
VAR_SPLIT  = [(1.75, 1, 2, 2), (1.75, 1, 2, 2), (1.5, 1, 2, 2), (2.0, 0.5, 4, 2), (2.0, 0.5, 4, 2)]
BANK_SIDES = [3.55, 5.08, 7.25, 10.30]
LANE_VSS   = (21.4, 22.45)
LANE_VCTL  = (22.8, 23.95)
VCTL_STRAP = (85.8, 88.6)
VCTL_PLATE = 26.8
PFET_X     = 24.4
MIM_RIGHT  = 39.2
SPINE      = (39.6, 42.0)
PLATE_LEFT = 28.4
HALF_WIDTH = 43.2
CORE_TOP   = 89.0

# Bank resistor segments sit 0.95 um apart, the nearest that keeps their
# psdm 0.38 um apart, above the tank common-mode resistor.
BANK_RES_X      = 0.25
BANK_RES_PITCH  = 0.95
BANK_RES_Y      = 54.0
BANK_RES_LENGTH = 63


def res_x(index):
    return 1.0 + index * RES_PITCH


def bank_res_x(index):
    return [BANK_RES_X + (3 * index + segment) * BANK_RES_PITCH for segment in range(3)]


def stacked_rows(y, sides):
    rows = []
    for side in sides:
        rows.append(y)
        y += side + 1.6
    return rows


def var_rows():
    return stacked_rows(6.0, VAR_SIDES)


def bank_rows():
    return stacked_rows(53.2, BANK_SIDES)


def draw_half():
    half = layout.create_cell("osc_half")

    # tank plate
    # Metal 5 over the MIM column and metal 4 beside it carry the tank from the
    # coil port at the bottom edge to the top bank unit. A 1.2 um metal-4
    # spine here was 4 Ohm, as much as the coil's own loss.
    rect(half, "m5", PLATE_LEFT, BOTTOM, SPINE[1], CORE_TOP)
    rect(half, "m4", PLATE_LEFT, BOTTOM, SPINE[1], 3.0)
    rect(half, "m4", SPINE[0], BOTTOM, SPINE[1], CORE_TOP)
    cut_array(half, *CUTS[4], PLATE_LEFT, BOTTOM, SPINE[1], 3.0)
    cut_array(half, *CUTS[4], SPINE[0], 3.0, SPINE[1], CORE_TOP)

    # varactor sections
    # Each section is two stacked devices whose gate plates meet a metal-3
    # bar on the MIM's bottom plate. Source and drain go to a wide lane,
    # vss for the lower three sections and vctl for the upper two.
    stacks = []
    for index, (y, side) in enumerate(zip(var_rows(), VAR_SIDES)):
        level = y + side / 2
        x_res = res_x(5 + index)
        finger, length, nf, count = VAR_SPLIT[index]
        height = count * finger + (count - 1) * PLATE_STEP + 2 * PLATE[1]
        device = Varactor(half, PFET_X, level - height / 2 + PLATE[1], finger, length, nf, count)
        stacks.append(device)
        lane = LANE_VSS if index < 3 else LANE_VCTL
        for bar in device.bars:
            rect(half, "m2", lane[0], bar.bottom, bar.left, bar.top)
            stack(half, lane[0], bar.bottom, lane[1], bar.top, 2, 3)

        # gate bars to the MIM's bottom plate on metal 3
        strip = mim(half, MIM_RIGHT - side, y, side, flip=True)[1]
        # The bar beside the devices may reach past the unit, but the joint to
        # the plate stays inside it, 1.34 um clear of the next unit's capm.
        joint = device.right + 0.2
        rect(half, "m3", joint, device.bottom, joint + 0.8, device.top)
        rect(half, "m3", joint, y - 0.2, strip.left + 0.6, y + side + 0.2)
        for plate in device.plates:
            rect(half, "m3", plate.right - PLATE_VIAS, plate.bottom, joint, plate.top)
        rect(half, "m4", MIM_RIGHT - 1.0, level - side / 2 + 0.5, SPINE[0] + 0.5, level + side / 2 - 0.5)

        # bias resistor, lane over it down to the lowest gate plate
        plate = device.plates[0]
        line = plate.center().y
        top, bottom = resistor(half, x_res, 33.0, "sky130_fd_pr__res_high_po", 60)
        y0, y1 = head_stack(half, top, True)
        rect(half, "m3", x_res - 0.25, line - 0.25, x_res + 0.25, y1)
        stack(half, x_res - 0.25, line - 0.25, x_res + 0.25, line + 0.25, 2, 3)
        rect(half, "m2", x_res - 0.25, line - 0.25, plate.right - PLATE_VIAS, line + 0.25)
        y0, y1 = head_stack(half, bottom, False)
        drop(half, x_res, y1, VAR_NETS[index])

    # The last bank segment's implant would end 0.03 um short of the first
    # varactor resistor's, so one rpm shape joins the two.
    span = BANK_RES_LENGTH / 2 + 2.36
    rect(half, "rpm", bank_res_x(3)[2], BANK_RES_Y - span, res_x(5), 33.0 + 32.36)

    # varactor well and its taps on vctl
    # The lower sections' RF current leaves through the well, so a tap row
    # at the top of the well meets the vctl lane nearest the strap.
    nwell = [PFET_X - 1.0, stacks[0].bottom - 1.57, PFET_X + 4.6, stacks[-1].top + 2.43]
    rect(half, "nwell", *nwell)
    rows = (nwell[1] + 0.4, nwell[3] - 0.93)
    for row in rows:
        tap(half, "n", PFET_X - 0.4, row, PFET_X + 4.38, row + 0.53)
        stack(half, PFET_X - 0.4, row, PFET_X + 4.38, row + 0.53, 1, 2)
        rect(half, "m2", LANE_VCTL[0], row, PFET_X - 0.4, row + 0.53)
    tap(half, "n", PFET_X + 3.85, rows[0] + 0.53, PFET_X + 4.38, rows[1])
    stack(half, LANE_VCTL[0], rows[0], LANE_VCTL[1], rows[0] + 0.53, 2, 3)
    stack(half, LANE_VSS[0], rows[1], LANE_VCTL[1], rows[1] + 1.6, 2, 3)
    drop(half, sum(LANE_VSS) / 2, stacks[2].top, "vss", width=LANE_VSS[1] - LANE_VSS[0])

    # vctl lane up to the strap across the top of the core
    # The RF current of a section flows from its p half's channel to its n
    # half's through vctl, so the two halves meet on a wide strap over the
    # banks instead of on the 0.5 um bus below.
    # Above the well the lane widens over the vss lane's column, and above
    # the bias resistors into a plate, 0.4 um off their lanes and 1.34 um off
    # the top bank unit's capm.
    drop(half, sum(LANE_VCTL) / 2, VCTL_STRAP[1], "vctl", width=LANE_VCTL[1] - LANE_VCTL[0])
    resistors_top = 33.0 + 32.36
    rect(half, "m3", LANE_VSS[0], stacks[-1].top + 1.0, LANE_VCTL[1], VCTL_STRAP[1])
    rect(half, "m3", res_x(5) - 0.25, resistors_top + 0.9, VCTL_PLATE, VCTL_STRAP[1])
    stack(half, res_x(5) - 0.25, VCTL_STRAP[0], HALF_WIDTH, VCTL_STRAP[1], 1, 3)

    # bank units above the varactor MIMs
    # The bottom plate runs on in metal 3, as tall as the unit, under the
    # spine to the switch in the centre. The resistor line meets the plate
    # along the whole strip.
    for index, (y, side) in enumerate(zip(bank_rows(), BANK_SIDES)):
        level = y + side / 2
        x_res = bank_res_x(index)[0]
        strip = mim(half, MIM_RIGHT - side, y, side, flip=True)[1]
        rect(half, "m4", MIM_RIGHT - 1.0, level - side / 2 + 0.5, SPINE[0] + 0.5, level + side / 2 - 0.5)
        rect(half, "m3", MIM_RIGHT, y - 0.2, HALF_WIDTH, y + side + 0.2)
        stack(half, strip.left + 0.02, strip.bottom, strip.right - 0.02, strip.top, 2, 3)
        rect(half, "m2", x_res - 0.25, level - 0.25, strip.right - 0.02, level + 0.25)

        # bank resistor to the bit's complement in three segments, lane over
        # the first down to the line, the last dropped to its bus
        heads = [resistor(half, x, BANK_RES_Y, "sky130_fd_pr__res_high_po", BANK_RES_LENGTH)
                 for x in bank_res_x(index)]
        y0, y1 = head_stack(half, heads[0][0], True)
        rect(half, "m3", x_res - 0.25, level - 0.25, x_res + 0.25, y1)
        stack(half, x_res - 0.25, level - 0.25, x_res + 0.25, level + 0.25, 2, 3)
        for first, second, end in ((heads[0], heads[1], 1), (heads[1], heads[2], 0)):
            left, right = first[end], second[end]
            rect(half, "li", left.left - 0.05, left.bottom, right.right + 0.05, left.top)
        y0, y1 = head_stack(half, heads[2][1], False)
        drop(half, bank_res_x(index)[2], y1, "bandb%d" % index)

    # tank common-mode resistor, its line to the spine between the first two
    # varactor MIMs
    x_res = res_x(4)
    top, bottom = resistor(half, x_res, 9.0, "sky130_fd_pr__res_xhigh_po", 15)
    y0, y1 = head_stack(half, top, False)
    line = var_rows()[1] - 0.85
    rect(half, "m3", x_res - 0.25, line - 0.25, x_res + 0.25, y1)
    stack(half, x_res - 0.25, line - 0.25, x_res + 0.25, line + 0.25, 2, 3)
    rect(half, "m2", x_res - 0.25, line - 0.25, 42.0, line + 0.25)
    stack(half, 40.8, line - 0.25, 42.0, line + 0.25, 2, 4)
    y0, y1 = head_stack(half, bottom, False)
    drop(half, x_res, y1, "tankcm")
    return half


# ------------------------------------------------------------------------------
# Core centre
# ------------------------------------------------------------------------------
# Tail DAC in four rows of two (tail_2 and tail_3 drawn as parallel nf = 8
# parts), the code switches with the tail unit and the enable, the pair, the
# bank switches on the bank levels. Lanes between rows
# and down to the buses are metal 3, bars metal 2.

CENTRE_WIDTH = 29.0
LVT          = "sky130_fd_pr__nfet_01v8_lvt"
SVT          = "sky130_fd_pr__nfet_01v8"
ROWS         = [2.0, 8.5, 15.0, 21.5, 28.0]
PAIR_Y       = (36.2, 46.5)
PAIR_SPAN    = 7.5
DRAIN_VIA    = 1.6
DRAIN_GAP    = 2.0
RAIL         = (32.6, 33.1)
REF_X        = 23.6
REF_LANE     = 24.4
SWITCHES     = (12, 24, 48, 96)
STRAP_GAP    = 0.45
TAIL_STRAP   = 24.9


def lane(cell, x, y0, y1):
    rect(cell, "m3", x - 0.25, min(y0, y1), x + 0.25, max(y0, y1))


def join(cell, x, bar, low=2):
    """via2 (and via1 from a metal-1 bar) where a lane meets a bar."""
    y = bar.center().y
    stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, low, 3)


def draw_centre(core, x0):
    def at(x):
        return x0 + x

    def fet(x, y, model, w, l, nf, **options):
        return Fet(core, at(x), y, model, w, l, nf, **options)

    def bar_span(devices, name):
        first, last = devices[0].bars[name], devices[-1].bars[name]
        rect(core, "m2", first.left, first.bottom, last.right, first.top)
        return db.DBox(first.left, first.bottom, last.right, first.top)

    def gate_span(devices):
        first, last = devices[0].gate, devices[-1].gate
        rect(core, "m1", first.left, first.bottom, last.right, first.top)
        return db.DBox(first.left, first.bottom, last.right, first.top)

    # tail rows, sources on the lower bars, gates on vbn
    pairs = [[fet(0.6, y, SVT, 32, 1, 8), fet(12.1, y, SVT, 32, 1, 8)] for y in ROWS[:3]]
    unit1 = fet(0.6, ROWS[3], SVT, 32, 1, 8)
    unit0 = fet(12.1, ROWS[3], SVT, 16, 1, 4)
    enable = fet(18.5, ROWS[3], LVT, 48, 0.15, 12)
    sources = [bar_span(row, "lower") for row in pairs] + [bar_span([unit1, unit0], "lower")]
    gates = [gate_span(row) for row in pairs] + [gate_span([unit1, unit0])]
    bit3 = [bar_span(row, "upper") for row in pairs[:2]]
    bit2 = bar_span(pairs[2], "upper")

    # code switches and tail unit, drains on the dac rail
    amp1 = fet(0.6, ROWS[4], LVT, 6, 0.15, 2, extend=(0, 0.7, 0, 0))
    amp2 = fet(3.2, ROWS[4], LVT, 12, 0.15, 4)
    amp3 = fet(6.2, ROWS[4], LVT, 24, 0.15, 8)
    amp0 = fet(12.1, ROWS[4], LVT, 3, 0.15, 1, extend=(0, 1.5, 0, 0))
    unit = fet(14.2, ROWS[4], SVT, 32, 1, 8)
    rect(core, "m2", at(0.6), RAIL[0], unit.bars["upper"].right, RAIL[1])
    for device in (amp1, amp2, amp3, amp0, unit):
        bar = device.bars["upper"]
        rect(core, "m2", bar.left, bar.bottom, bar.right, RAIL[1])

    # lanes between the rows
    for x, low, high in ((2.1, unit1.bars["upper"], amp1.bars["lower"]),
                         (4.9, bit2, amp2.bars["lower"]),
                         (13.45, unit0.bars["upper"], amp0.bars["lower"])):
        lane(core, at(x), low.bottom, high.top)
        join(core, at(x), low)
        join(core, at(x), high)
    lane(core, at(9.6), bit3[0].bottom, amp3.bars["lower"].top)
    for bar in bit3 + [amp3.bars["lower"]]:
        join(core, at(9.6), bar)
    dac = at(23.5)
    lane(core, dac, enable.bars["upper"].bottom, RAIL[1])
    join(core, dac, enable.bars["upper"])
    stack(core, dac - 0.25, RAIL[0], dac + 0.25, RAIL[1], 2, 3)

    # gate lanes down to the buses
    for x, device, net in ((1.0, amp1, "amp1"), (3.6, amp2, "amp2"), (6.7, amp3, "amp3"), (11.6, amp0, "amp0")):
        gate = device.gate
        rect(core, "m1", min(at(x) - 0.25, gate.left), gate.bottom, max(at(x) + 0.25, gate.right), gate.top)
        join(core, at(x), gate, low=1)
        drop(core, at(x), gate.center().y + 0.25, net)
    vbn = at(15.0)
    for gate in [unit.gate] + gates:
        join(core, vbn, gate, low=1)
    lane(core, vbn, gates[0].center().y - 0.25, unit.gate.center().y + 0.25)

    # tail reference, one half at the end of rows 1 and 2
    # Each half shares its row's source bar and gate bar, so it sees the IR
    # drop of the tails beside it. Drains and gates meet on one lane, which
    # takes the reference current in at the block's edge.
    ibn = at(REF_LANE)
    for row in (1, 2):
        reference = fet(REF_X, ROWS[row], SVT, 8, 1, 2, extend=(0, 0, 0.9, 0))
        source, gate = sources[row], gates[row]
        rect(core, "m2", source.right - 0.1, source.bottom, reference.bars["lower"].left + 0.1, source.top)
        rect(core, "m1", gate.right - 0.1, gate.bottom, reference.gate.left + 0.1, gate.top)
        join(core, ibn, reference.bars["upper"])
        join(core, ibn, reference.gate, low=1)
    lane(core, ibn, BOTTOM, reference.bars["upper"].top)
    vss = at(16.5)
    for bar in [unit.bars["lower"]] + sources:
        join(core, vss, bar)
    drop(core, vss, unit.bars["lower"].center().y + 0.25, "vss")
    en = at(19.0)
    join(core, en, enable.gate, low=1)
    lane(core, en, BOTTOM, enable.gate.center().y + 0.25)

    # pair, stacked, sources on one strap and down to the enable
    # The strap stays right of the n device's drain vias, so that device's
    # source bar reaches it on metal 2 alone.
    axis = CENTRE_WIDTH / 2
    pair_p = PairFet(core, at(axis - PAIR_SPAN / 2), PAIR_Y[0], 40, 16)
    pair_n = PairFet(core, at(axis - PAIR_SPAN / 2), PAIR_Y[1], 40, 16)
    gate_edge = max(gate.right for gate in pair_n.gates)
    strap = db.DBox(gate_edge + DRAIN_GAP + DRAIN_VIA + 0.3, pair_p.source_m3.bottom, at(TAIL_STRAP), pair_n.source.top)
    rect(core, "m3", strap.left, strap.bottom, strap.right, strap.top)
    for device in (pair_p, pair_n):
        bar = device.source
        rect(core, "m2", bar.left, bar.bottom, strap.right, bar.top)
        cut_array(core, *CUTS[2], strap.left, max(bar.bottom, strap.bottom), strap.right, bar.top)
    bar = pair_p.source_m3
    rect(core, "m3", bar.right - 0.1, bar.bottom, strap.left + 0.1, bar.top)
    cut_array(core, *CUTS[2], bar.right, bar.bottom, strap.left, bar.top)
    tail = at(22.6)
    lane(core, tail, enable.bars["lower"].bottom, strap.bottom + 0.1)
    join(core, tail, enable.bars["lower"])

    # tank plates over the pair
    # Each row (a drain bar or a gate row) runs on metal 4 out towards its
    # own tank's side, and the metal-5 plate of each tank covers that side of
    # the pair, so no strap is longer than the device.
    band = (pair_p.gates[1].bottom - 0.6, pair_n.gates[0].top + 0.6)
    edges = (min(box.left for box in pair_p.gates), max(box.right for box in pair_p.gates))
    overlap = HALF_WIDTH - SPINE[1]
    plates = {"xp": (at(-overlap - 1.0), edges[0] - 3.0), "xn": (edges[1] + 3.0, at(CENTRE_WIDTH + overlap + 1.0))}
    for net, (left, right) in plates.items():
        rect(core, "m5", left, band[0], right, band[1])

    # metal 4 stops short of the spine, and the plates carry the rows to it
    reach = {"xp": (at(-overlap) + 0.5, plates["xp"][1]), "xn": (plates["xn"][0], at(CENTRE_WIDTH + overlap) - 0.5)}
    rows = [("xp", pair_p.drain)] + [("xn", gate) for gate in pair_p.gates]
    rows += [("xn", pair_n.drain)] + [("xp", gate) for gate in pair_n.gates]
    for net, box in rows:
        left, right = reach[net]
        if box in (pair_p.drain, pair_n.drain):
            # The drain bar stays on metal 3 over the device, clear of the gate
            # rows, and meets a tall metal-3 and metal-4 block beside it.
            device = pair_p if box is pair_p.drain else pair_n
            gates = (min(gate.left for gate in device.gates), max(gate.right for gate in device.gates))
            if net == "xp":
                block = db.DBox(left, device.span[0], gates[0] - DRAIN_GAP, device.span[1])
                rect(core, "m3", block.right - 0.1, box.bottom, box.left + 0.1, box.top)
            else:
                block = db.DBox(gates[1] + DRAIN_GAP, device.span[0], right, device.span[1])
                rect(core, "m3", box.right - 0.1, box.bottom, block.left + 0.1, box.top)
            rect(core, "m4", block.left, block.bottom, block.right, block.top)
            rect(core, "m5", block.left, block.bottom, block.right, block.top)
            via = (block.right - DRAIN_VIA, block.right) if net == "xp" else (block.left, block.left + DRAIN_VIA)
            stack(core, via[0], block.bottom, via[1], block.top, 3, 4)
            cut_array(core, *CUTS[4], max(block.left, left), block.bottom, min(block.right, right), block.top)
            continue
        start, end = (left, box.right) if net == "xp" else (box.left, right)
        rect(core, "m4", start, box.bottom, end, box.top)
        cut_array(core, *CUTS[4], max(start, left), box.bottom, min(end, right), box.top)

    # bank switches between their units' straps
    # Each unit's bottom plate reaches the centre as a metal-3 strap as tall
    # as the unit. The p strap covers the lower half of its switch and the n
    # strap the upper half, with via2 along the whole source and drain bars.
    # The band lanes run on metal 2 under the straps and turn to metal 3
    # below the lowest unit.
    lanes = []
    for index, (y, side, width) in enumerate(zip(bank_rows(), BANK_SIDES, SWITCHES)):
        level = y + side / 2
        nf = width // 4
        span = 0.6 + 0.15 * nf + 0.3 * (nf - 1)
        left = axis - span / 2
        switch = fet(left, level - 2.0, LVT, width, 0.15, nf, extend=(1.5, 0, 0, 1.5))
        lower, upper = switch.bars["lower"], switch.bars["upper"]
        low, high = y - 0.2, y + side + 0.2
        xl, xr = upper.left - STRAP_GAP, lower.right + STRAP_GAP
        rect(core, "m3", at(0), low, xl, high)
        rect(core, "m3", xl, low, xr - STRAP_GAP, level - STRAP_GAP / 2)
        rect(core, "m3", xl + STRAP_GAP, level + STRAP_GAP / 2, xr, high)
        rect(core, "m3", xr, low, at(CENTRE_WIDTH), high)
        cut_array(core, *CUTS[2][:3], 0.085, lower.left, lower.bottom, xr - STRAP_GAP, lower.top)
        cut_array(core, *CUTS[2][:3], 0.085, xl + STRAP_GAP, upper.bottom, upper.right, upper.top)

        gate = switch.gate
        band = at(25.5 + index)
        stub = (gate.center().y - 0.25, gate.center().y + 0.25)
        stack(core, gate.left, stub[0], gate.left + 0.5, stub[1], 1, 2)
        rect(core, "m2", gate.left, stub[0], band + 0.25, stub[1])
        lanes.append((band, stub))
    turn = min(stub[0] for band, stub in lanes)
    for index, (band, stub) in enumerate(lanes):
        rect(core, "m2", band - 0.25, turn, band + 0.25, stub[1])
        stack(core, band - 0.25, turn, band + 0.25, turn + 0.5, 2, 3)
        drop(core, band, turn + 0.5, "band%d" % index)

    # vctl strap over the banks
    stack(core, at(0), VCTL_STRAP[0], at(CENTRE_WIDTH), VCTL_STRAP[1], 1, 3)

    # substrate tap along the bottom edge
    tap(core, "p", at(0), -0.9, at(CENTRE_WIDTH), -0.37)
    rect(core, "m2", at(0), BUS_VSS[1] - 0.1, at(CENTRE_WIDTH), -0.37)
    cut_array(core, "via1", 0.15, 0.17, 0.085, at(0), -0.9, at(CENTRE_WIDTH), -0.37)

    # substrate taps up both sides of the centre
    # Short pieces only, because Magic adds all tap area on vss to the source
    # of one vss-connected varactor, which then loads vctl in the netlist.
    for x in (-0.25, 28.3):
        for y in range(4, int(CORE_TOP) - 6, 12):
            tap(core, "p", at(x), y, at(x + 0.53), y + 2.0)
    return en, ibn


def draw_core(half):
    core = layout.create_cell("osc_cell")
    width = 2 * HALF_WIDTH + CENTRE_WIDTH
    place(core, half, 0, 0)
    place(core, half, width, 0, mirror=True)
    en, ibn = draw_centre(core, HALF_WIDTH)
    return core, width, en, ibn


# ------------------------------------------------------------------------------
# Gate-bias ladder
# ------------------------------------------------------------------------------
# Five xhigh_po resistors from the tank common mode down to vss, and the
# decoupling MIMs on the four ladder taps. Each resistor drops its lower end
# straight to its bus and its upper end through a lane beside it.

LADDER = [("rl_5", 19.73, "var5", "tankcm"), ("rl_4", 28.8, "var4", "var5"),
          ("rl_2", 50.4, "var2", "var4"), ("rl_1", 21.6, "var1", "var2"),
          ("rl_0", 57.6, "vss", "var1")]
DECOUPLED = ["var5", "var4", "var2", "var1"]


def draw_ladder(top, x0):
    for index, (name, length, lower, upper) in enumerate(LADDER):
        x = x0 + 1.0 + index * 3.0
        head_top, head_bottom = resistor(top, x, length / 2 + 3.0, "sky130_fd_pr__res_xhigh_po", length)
        y0, y1 = head_stack(top, head_bottom, False)
        drop(top, x, y1, lower)
        y0, y1 = head_stack(top, head_top, True)
        rect(top, "m3", x - 0.25, y0, x + 1.35, y1)
        drop(top, x + 1.1, y1, upper)

    x_mim = x0 + 22.0
    for index, net in enumerate(DECOUPLED):
        y = 2.0 + index * 19.0
        plate_top, strip, plate = mim(top, x_mim, y, 16.0)
        lane_x = x_mim - 2.0 - index * 1.0
        rect(top, "m4", lane_x - 0.25, y + 7.0, plate_top.left + 2.0, y + 9.0)
        stack(top, lane_x - 0.25, y + 7.75, lane_x + 0.25, y + 8.25, 3, 4)
        drop(top, lane_x, y + 8.25, net)
    drop(top, x_mim + 17.0, 2.0 + 3 * 19.0 + 16.0, "vss", width=1.2)
    return x_mim + 19.0


# ------------------------------------------------------------------------------
# Coupling channel
# ------------------------------------------------------------------------------
# Floorplan: cores 0 and 1 in the bottom row, cores 3 and 2 above them
# mirrored about the horizontal axis, so every core keeps its device
# orientation, the coil ports sit on the outer edges and the tops of all four
# cores face one channel. The channel has six rows of coupling MIMs: the
# links 0 to 1 in the lowest two, 2 to 3 in the highest two and the vertical
# links 1 to 2 and 3 to 0 between them. Tracks are metal 5 and risers metal 4,
# so a riser only crosses a track of another net, and is necked there. Each
# horizontal link has its MIM in the centre gap of one core, where no riser
# of that core's other node has to pass its track. The runs that are longest
# or cross most are drawn wider (TRACK_XP, RISER_XP, RETURN) to keep the
# eight links close in resistance.
#
# The anti-phase return 3 to 0 crosses over itself: xn3 comes down beside
# the xn0 riser and runs across it on metal 5 to its MIM.

LINKS       = [("xp0", "xp1"), ("xp1", "xp2"), ("xp2", "xp3"), ("xp3", "xn0"),
               ("xn0", "xn1"), ("xn1", "xn2"), ("xn2", "xn3"), ("xn3", "xp0")]
COUPLING    = 12.71
CHANNEL_Y   = CORE_TOP
ROW_STEPS   = [2.0, 15.5, 15.5, 15.5, 15.5, 15.5]
CHANNEL_TOP = CHANNEL_Y + sum(ROW_STEPS) + COUPLING + 2.0
TRACK       = 3.5
TRACK_XP    = 7.0
RISER_XP    = 5.0
RISER_XN    = 3.0
RETURN      = (8.0, 6.0, 5.5)
RISER       = 3.5
PAD         = 6.0
NECK        = (1.6, 1.6)
RETURN_JOG  = 10.0
COLUMN_XP   = 39.64
STRIP       = (1.16, 1.64)
MIM_PLACE   = (49.6, 54.0)
COUNTER     = 5.0


def row_y(row):
    return CHANNEL_Y + sum(ROW_STEPS[:row + 1])


def row_centre(row):
    return row_y(row) + COUPLING / 2


class Channel:
    def __init__(self, top, pitch, width):
        self.top = top
        self.pitch = pitch
        self.width = width
        self.tracks = []
        self.risers = []
        self.pads = set()

    # node places
    def core(self, net):
        return int(net[-1])

    def upper(self, net):
        return self.core(net) in (2, 3)

    def column(self, net):
        x = self.pitch if self.core(net) in (1, 2) else 0.0
        return x + (COLUMN_XP if net.startswith("xp") else self.width - COLUMN_XP)

    def home_row(self, net):
        """Row of the track that joins a node's horizontal link."""
        if self.upper(net):
            return 4 if net.startswith("xp") else 5
        return 1 if net.startswith("xp") else 0

    def edge(self, net):
        return CHANNEL_TOP + 3.0 if self.upper(net) else CHANNEL_Y - 3.0

    # drawing
    def track(self, net, x0, x1, y, width=TRACK):
        box = db.DBox(min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)
        self.tracks.append((net, box))

    def riser(self, net, x, y0, y1, width=RISER):
        self.risers.append((net, db.DBox(x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))))

    def pad(self, x, y):
        self.pads.add((round(x, 3), round(y, 3)))

    def junction(self, net, x, row):
        """Riser from the node's own track in a row, joined by a via4 pad."""
        y = row_centre(row)
        self.track(net, self.column(net), x, y, TRACK_XP if row in (1, 4) else TRACK)
        self.pad(x, y)
        return y

    def draw(self):
        crossings = [(riser, track) for name, riser in self.risers for other, track in self.tracks
                     if name != other and track.left < riser.right and track.right > riser.left
                     and track.bottom < riser.top and track.top > riser.bottom]

        # each crossing necks the riser and the track
        for net, box in self.tracks:
            gaps = sorted((riser.left - 0.3, riser.right + 0.3) for riser, track in crossings if track is box)
            self.necked(box, gaps, "m5", NECK[1], horizontal=True)
        for net, box in self.risers:
            gaps = sorted((track.bottom - 0.3, track.top + 0.3) for riser, track in crossings if riser is box)
            self.necked(box, gaps, "m4", NECK[0], horizontal=False)
        for x, y in sorted(self.pads):
            stack(self.top, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, 4, 5)

    def necked(self, box, gaps, metal, neck, horizontal):
        low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
        middle = box.center().y if horizontal else box.center().x
        position = low
        for start, end in gaps + [(high, high)]:
            start, end = max(start, low), min(end, high)
            pieces = [(position, start, None), (start, end, neck)]
            for first, last, width in pieces:
                if last <= first:
                    continue
                if horizontal:
                    half = box.height() / 2 if width is None else width / 2
                    rect(self.top, metal, first, middle - half, last, middle + half)
                else:
                    half = box.width() / 2 if width is None else width / 2
                    rect(self.top, metal, middle - half, first, middle + half, last)
            position = max(position, end)

    def counterpart(self):
        """Crossing of xp2 over xn1 between the in-phase MIMs.

        The return's crossing couples xn3 to xn0 by about 1 fF, which alone
        skewed the phase steps by 0.6 degrees in the capacitance-only view. An
        equal coupling across the in-phase link between cores 1 and 2 brings
        the steps back to 45 degrees."""
        strip = self.column("xp2") + COUPLING / 2 + STRIP[0] + RISER / 2
        x, y = self.column("xn1"), row_centre(3)
        stack(self.top, strip - 1.0, y - PAD / 2, strip + 4.0, y + PAD / 2, 4, 5)
        rect(self.top, "m5", strip, y - COUNTER / 2, x + COUNTER / 2, y + COUNTER / 2)
        rect(self.top, "m4", x - COUNTER / 2, row_centre(2), x + COUNTER / 2, y + COUNTER / 2)

    def ballast(self, net, length):
        """Plate of local interconnect beside a node's own pad, grown away from it."""
        x0 = self.pitch if self.core(net) in (1, 2) else 0.0
        xp = net.startswith("xp")
        column = self.column(net)
        rows = [row_centre(row) for row in range(6)]
        if self.upper(net):
            band = (rows[4] - 6.0, CHANNEL_TOP - 1.0) if self.core(net) == 3 or not xp else (rows[3] - 5.0, rows[4] + 5.0)
        else:
            band = (CHANNEL_Y + 1.0, rows[1] + 6.0) if self.core(net) == 0 or not xp else (rows[1] - 5.0, rows[2] + 5.0)
        anchor = {"xp0": (column - 3.0, -1, 1), "xp3": (column - 3.0, -1, 4),
                  "xn1": (column + 3.0, 1, 0), "xn2": (column + STRIP[0] + RISER / 2 + COUPLING / 2 + RISER / 2 + 3.0, 1, 5),
                  "xp1": (column - 3.0, -1, 1), "xp2": (column - 3.0, -1, 4),
                  "xn0": (column + 3.0, 1, 0), "xn3": (column + 3.0, 1, 5)}[net]
        start, direction, row = anchor
        if net in ("xn0", "xn3", "xp1", "xp2"):
            band = (rows[row] - 4.0, rows[row] + 4.0)
        end = start + direction * length
        left, right = min(start, end), max(start, end)
        rect(self.top, "li", left, band[0], right, band[1])
        y = rows[row]
        rect(self.top, "m5", left, y - 1.0, right, y + 1.0)
        blocked = sorted((px - PAD / 2 - 1.0, px + PAD / 2 + 1.0) for px, py in self.pads if abs(py - y) < PAD)
        position = left
        for low, high in blocked + [(right, right)]:
            if min(low, right) - position > 2.0:
                stack(self.top, position, y - 1.0, min(low, right), y + 1.0, 0, 5)
            position = max(position, high)
        bridge = (start - direction * 3.5, start) if direction > 0 else (start, start + 3.5)
        rect(self.top, "m5", min(bridge), y - 1.0, max(bridge), y + 1.0)

    # links
    def node_riser(self, net):
        y = row_centre(self.home_row(net))
        self.riser(net, self.column(net), self.edge(net), y, RISER_XP if net.startswith("xp") else RISER)
        self.pad(self.column(net), y)

    def horizontal(self, first, second):
        row = self.home_row(first)
        y = row_centre(row)
        a, b = self.column(first), self.column(second)
        flip = a > b
        if first.startswith("xp"):
            x = min(a, b) - COLUMN_XP + MIM_PLACE[0]
        else:
            x = max(a, b) - self.width + COLUMN_XP + MIM_PLACE[1]
        mim(self.top, x, row_y(row), COUPLING, flip=flip)
        width = TRACK_XP if first.startswith("xp") else TRACK
        plate_side = x + COUPLING + 1.0 if flip else x - 1.0
        strip_side = x - STRIP[1] - 1.0 if flip else x + COUPLING + STRIP[1] + 1.0
        self.track(first, a, plate_side, y, width)
        self.track(second, strip_side, b, y, width)

        # hooks: metal 4 onto the top plate and the strip, via4 clear of the capm
        if flip:
            rect(self.top, "m4", x + COUPLING - 2.0, y - width / 2, x + COUPLING + 4.5, y + width / 2)
            cut_array(self.top, *CUTS[4], x + COUPLING + 1.0, y - width / 2, x + COUPLING + 4.5, y + width / 2)
            rect(self.top, "m4", x - STRIP[1] - 4.5, y - width / 2, x - STRIP[0], y + width / 2)
            cut_array(self.top, *CUTS[4], x - STRIP[1] - 4.5, y - width / 2, x - STRIP[1] - 1.0, y + width / 2)
        else:
            rect(self.top, "m4", x - 4.5, y - width / 2, x + 2.0, y + width / 2)
            cut_array(self.top, *CUTS[4], x - 4.5, y - width / 2, x - 1.0, y + width / 2)
            rect(self.top, "m4", x + COUPLING + STRIP[0], y - width / 2, x + COUPLING + STRIP[1] + 4.5, y + width / 2)
            cut_array(self.top, *CUTS[4], x + COUPLING + STRIP[1] + 1.0, y - width / 2,
                      x + COUPLING + STRIP[1] + 4.5, y + width / 2)

    def vertical(self, first, second):
        row = 3 if first.startswith("xp") else 2
        y = row_y(row)
        if not self.upper(first):
            # straight: first rises into the top plate, second leaves the strip upwards
            a = self.column(first)
            x = a - COUPLING / 2
            mim(self.top, x, y, COUPLING)
            low = self.junction(first, a, self.home_row(first))
            self.riser(first, a, low, y + COUPLING / 2)
            strip = x + COUPLING + STRIP[0] + RISER / 2
            high = self.junction(second, strip, self.home_row(second))
            self.riser(second, strip, y + 1.0, high, RISER if first.startswith("xp") else RISER_XN)
        elif first.startswith("xp"):
            # return, upper row: first drops into the top plate, a hook takes
            # the strip across to second's column
            a, b = self.column(first), self.column(second)
            x = a - COUPLING / 2
            mim(self.top, x, y, COUPLING)
            high = self.junction(first, a, self.home_row(first))
            self.riser(first, a, high, y + COUPLING / 2)
            middle = y + COUPLING / 2
            rect(self.top, "m4", x + COUPLING + STRIP[0], middle - RETURN[0] / 2, b + RISER / 2, middle + RETURN[0] / 2)
            low = self.junction(second, b, self.home_row(second))
            self.riser(second, b, low, middle + RETURN[0] / 2, RETURN[2])
        else:
            # return, lower row: second rises onto the strip, first comes down
            # beside second's column and crosses it on metal 5
            a, b = self.column(first), self.column(second)
            x = b + RISER_XP / 2 + STRIP[0]
            mim(self.top, x, y, COUPLING, flip=True)
            low = self.junction(second, b, self.home_row(second))
            self.riser(second, b, low, y + COUPLING - 1.0, RISER_XP)
            middle = y + COUPLING / 2
            drop_x = a + RETURN_JOG
            high = self.junction(first, drop_x, self.home_row(first))
            self.riser(first, drop_x, high, middle, RETURN[0])
            self.pad(drop_x, middle)
            plate = x + COUPLING
            self.track(first, drop_x, plate + 1.0, middle, RETURN[1])
            rect(self.top, "m4", plate - 2.0, middle - RETURN[1] / 2, plate + 4.5, middle + RETURN[1] / 2)
            cut_array(self.top, *CUTS[4], plate + 1.0, middle - RETURN[1] / 2, plate + 4.5, middle + RETURN[1] / 2)


def draw_channel(top, pitch, width):
    channel = Channel(top, pitch, width)
    for k in range(4):
        for net in ("xp%d" % k, "xn%d" % k):
            channel.node_riser(net)
    for first, second in LINKS:
        if channel.upper(first) == channel.upper(second):
            channel.horizontal(first, second)
        else:
            channel.vertical(first, second)
    channel.draw()
    channel.counterpart()
    for net, length in BALLAST.items():
        channel.ballast(net, length)


# ------------------------------------------------------------------------------
# Ballast
# ------------------------------------------------------------------------------
# The bands were centred on the first drawn core's 211 fF a node, and the
# channel of this floorplan is lighter than the old one and unequal from node
# to node. Each node therefore carries a local-interconnect plate over the
# substrate, sized so that all eight nodes carry the same load (about 0.5 fF
# an um of length for a plate under a track, 1.4 fF for the taller plates at
# the block's sides). A via stack along the plate keeps its series
# resistance under an ohm.

BALLAST = {"xp0": 31.0, "xp1": 57.1, "xp2": 44.0, "xp3": 32.0,
           "xn0": 36.5, "xn1": 24.4, "xn2": 23.6, "xn3": 36.2}


# ------------------------------------------------------------------------------
# Buses of the upper row
# ------------------------------------------------------------------------------
# The upper cores reach a mirrored copy of the buses above them. Each copy
# joins its bus on a metal-3 lane down the left side of the block.

def mirrored(y):
    return CHANNEL_TOP + CORE_TOP - y


def draw_buses(top, start, end):
    # vss carries the tail currents of both rows, so it is 6 um of metal 2 on
    # metal 1 (kept 0.6 um off the core's tap strip), and a 6 um metal-4
    # strap beyond the lanes joins its copies.
    # A 0.5 um lane there was about 40 Ohm, enough to starve the upper cores.
    strap = (start - 8.0, start - 2.0)
    rows = [(BUS_VSS, (BUS_VSS[0], BUS_VSS[1] - 0.6)),
            ((mirrored(BUS_VSS[1]), mirrored(BUS_VSS[0])), (mirrored(BUS_VSS[1]) + 0.6, mirrored(BUS_VSS[0])))]
    for (bottom, top_y), (low, high) in rows:
        rect(top, "m1", start, low, end, high)
        for first, last in ((low + 0.2, low + 1.0), (high - 1.0, high - 0.2)):
            cut_array(top, *CUTS[1], start, first, end, last)
        rect(top, "m2", strap[0], bottom, start, top_y)
        stack(top, strap[0], bottom, strap[1], top_y, 2, 4)
    rect(top, "m4", strap[0], BUS_VSS[0], strap[1], mirrored(BUS_VSS[0]))

    for net, (bottom, top_y) in BUS.items():
        rect(top, "m2", start, bottom, end, top_y)
        rect(top, "m2", start, mirrored(top_y), end, mirrored(bottom))
        if net not in ("var1", "var2", "var4", "var5", "tankcm"):
            label(top, "m2", net, start + 0.2, (bottom + top_y) / 2)
    for index, (net, (bottom, top_y)) in enumerate(BUS.items()):
        x = start + 1.0 + index * 1.0
        middle = (bottom + top_y) / 2
        rect(top, "m3", x - 0.25, middle - 0.25, x + 0.25, mirrored(middle) + 0.25)
        for y in (middle, mirrored(middle)):
            stack(top, x - 0.25, y - 0.25, x + 0.25, y + 0.25, 2, 3)


# ------------------------------------------------------------------------------
# Nitride poly cut
# ------------------------------------------------------------------------------
# The kit's fet PCells draw the nitride poly cut 0.29 by 0.35 um around a
# 0.17 um gate contact, 0.06 um past it at the sides and 0.09 um above and
# below, short of the kit's 0.1 um enclosure of a poly contact (rule
# licon.15). Every poly contact of the block gets its own 0.1 um of it here,
# over the whole hierarchy, since the cut's spacing rule (npc.2, 0.27 um)
# reaches across cells; gaps and notches narrower than that are filled. Magic
# makes the layer alike when it writes GDS: 0.1 um around each contact, then
# its gaps closed.

NPC_ENCLOSURE = 0.10
NPC_FILL      = 0.14    # half of the largest gap filled, 0.28 um > 0.27 um


def cover_poly_contacts(top):
    def flat(name):
        return db.Region(top.begin_shapes_rec(layer(name)))
    contacts = flat("poly") & flat("licon")
    grow = round(NPC_ENCLOSURE / layout.dbu)
    fill = round(NPC_FILL / layout.dbu)
    npc = (flat("npc") + contacts.sized(grow)).merged()
    top.shapes(layer("npc")).insert(npc.sized(fill).sized(-fill))


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main(target):
    top = layout.create_cell("osc_core")
    half = draw_half()
    core, width, en, ibn = draw_core(half)
    pitch = width + 2.0
    spine = sum(SPINE) / 2
    for k in range(4):
        x = pitch if k in (1, 2) else 0.0
        if k in (2, 3):
            top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, mirrored(0.0)))))
            edge, en_edge = mirrored(BOTTOM + 0.5), mirrored(BOTTOM + 0.3)
        else:
            place(top, core, x, 0)
            edge, en_edge = BOTTOM + 0.5, BOTTOM + 0.3
        label(top, "m5", "xp%d" % k, x + spine, edge)
        label(top, "m5", "xn%d" % k, x + width - spine, edge)
        label(top, "m3", "en%d" % k, x + en, en_edge)
        label(top, "m3", "ibn%d" % k, x + ibn, en_edge)
    draw_channel(top, pitch, width)
    end = draw_ladder(top, pitch + width + 4.0)
    draw_buses(top, -2.0 - len(BUS) * 1.0, end)
    cover_poly_contacts(top)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1])
