# ============================================================================
#  slice.py                draws the bit cores, drv and amp core
# ============================================================================
# Usage: $PYTHON_EXE layout/slice.py OUTPUT_FOLDER
#
# Every device size comes from the cell's schematic netlist in spice/, so a
# re-centring of the schematic is drawn again by rerunning this script.

import os
import re
import sys
from functools import partial

ROOT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(ROOT, "python"))
sys.path.append(os.path.join(ROOT, "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
#  Layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Substrate": (40, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, lower enclosure, upper enclosure
CUT_RULES = {
    "Cont": (160, 180, 70, 50),
    "Via1": (190, 290, 50, 50), "Via2": (190, 290, 50, 50), "Via3": (190, 290, 50, 50),
    "Via4": (190, 290, 50, 50), "TopVia1": (420, 420, 100, 420), "TopVia2": (900, 1060, 500, 500),
}
GATE_PITCH_EXTRA = 380            # contact strip and spacings beside each finger
GRID = 5                          # manufacturing grid


def um(value):
    return int(round(value * 1000))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    return value * scale.get(suffix[:1], 1.0) if suffix else value


# ----------------------------------------------------------------------------
#  Schematic reading
# ----------------------------------------------------------------------------

def read_devices(cell, path=None):
    """Instances of a subcircuit: name -> (nodes, model, {parameter: metres})."""
    path = path or os.path.join(HERE, "spice", f"{cell}.spice")
    devices, ports, inside = {}, None, False
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == cell:
                ports, inside = words[2:], True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                devices[words[0]] = (nodes[:-1], nodes[-1],
                                     {key: spice_number(value) for key, value in parameters.items()
                                      if key in ("w", "l", "ng", "b", "Nx")})
            elif inside and words[0][0].lower() in "crl":
                raise ValueError(f"{path}: ideal element {words[0]} cannot be drawn")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return ports, devices


# ----------------------------------------------------------------------------
#  Drawing helpers
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (GRID * round(value / GRID) for value in (x0, y0, x1, y1))
        rect = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index[layer]).insert(rect)
        return rect

    def place(self, name, parameters, trans):
        if trans.disp.x % GRID or trans.disp.y % GRID:
            raise ValueError(f"{name} placed off the {GRID} nm grid at {trans.disp}")
        device = self.layout.create_cell(name, "SG13_dev", parameters)
        self.cell.insert(db.CellInstArray(device.cell_index(), trans))
        return device.bbox().transformed(trans)

    def cuts(self, cut, rect):
        """Fill rect (the cut area) with an array of cuts on the grid of the rule."""
        size, space, _, _ = CUT_RULES[cut]
        count_x = max(1, (rect.width() + space) // (size + space))
        count_y = max(1, (rect.height() + space) // (size + space))
        used_x = count_x * size + (count_x - 1) * space
        used_y = count_y * size + (count_y - 1) * space
        x0 = GRID * ((rect.left + (rect.width() - used_x) // 2) // GRID)
        y0 = GRID * ((rect.bottom + (rect.height() - used_y) // 2) // GRID)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, lower, upper, rect):
        """Cuts and landing metal from metal lower up to metal upper over rect."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = CUTS[level]
            size, _, low_enclosure, high_enclosure = CUT_RULES[cut]
            margin = max(low_enclosure, high_enclosure)
            inner = rect.enlarged(-margin, -margin)
            if inner.width() < size or inner.height() < size:
                centre = rect.center()
                inner = db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)
            self.cuts(cut, inner)
            for metal, enclosure in ((METALS[level], low_enclosure), (METALS[level + 1], high_enclosure)):
                grown = inner.enlarged(enclosure, enclosure)
                self.box(metal, grown.left, grown.bottom, grown.right, grown.top)
                self.box(metal, rect.left, rect.bottom, rect.right, rect.top)

    def pins(self, cell_name, ports, named):
        """Label every port of the schematic, each on its drawn (metal, rect)."""
        if sorted(named) != sorted(ports):
            raise ValueError(f"{cell_name} ports {ports} are not the drawn {sorted(named)}")
        for name, (metal, rect) in named.items():
            self.label(metal, rect, name)

    def label(self, metal, rect, text):
        rect = db.Box(*(GRID * round(value / GRID) for value in (rect.left, rect.bottom, rect.right, rect.top)))
        layer, _ = LAYERS[metal]
        pin = self.layout.layer(layer, PIN_PURPOSE)
        self.cell.shapes(pin).insert(rect)
        label = self.layout.layer(layer, TEXT_PURPOSE)
        centre = db.Vector(GRID * (rect.center().x // GRID), GRID * (rect.center().y // GRID))
        self.cell.shapes(label).insert(db.Text(text, db.Trans(centre)))
        self.cell.shapes(self.index[metal]).insert(db.Text(text, db.Trans(centre)))


def mos(canvas, kind, parameters, x, y, mirror=False):
    """A multi-finger MOS with its gates joined above the active.

    Returns the terminal rectangles: gate on Metal1 above, source on Metal1
    below (even strips), drain on Metal2 across the active (odd strips).
    Mirrored devices have gate below and source above.
    """
    width, length, fingers = um(parameters["w"] * 1e6), um(parameters["l"] * 1e6), int(parameters["ng"])
    finger = width // fingers
    pitch = length + GATE_PITCH_EXTRA
    trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(x, y))
    shapes = []

    def local(layer, x0, y0, x1, y1):
        shapes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        return shapes[-1][1]

    canvas.place(kind, {"w": f"{parameters['w'] * 1e6:.4g}u", "l": f"{parameters['l'] * 1e6:.4g}u",
                        "ng": str(fingers)}, trans)

    # joined gates
    poly_left = 340
    poly_right = 340 + (fingers - 1) * pitch + length
    if poly_right - poly_left < 300:
        centre = (poly_left + poly_right) // 2
        poly_left, poly_right = centre - 150, centre + 150
    local("GatPoly", poly_left, finger + 100, poly_right, finger + 460)
    contact_x = poly_left + 70
    while contact_x + 160 <= poly_right - 70:
        local("Cont", contact_x, finger + 230, contact_x + 160, finger + 390)
        contact_x += 340
    gate = local("Metal1", poly_left + 20, finger + 180, poly_right - 20, finger + 440)

    # source strips down to a bar
    strips = [70 + index * pitch for index in range(fingers + 1)]
    for strip in strips[0::2]:
        local("Metal1", strip, -180, strip + 160, 0)
    source = local("Metal1", strips[0], -580, strips[-1 if fingers % 2 == 0 else -2] + 160, -180)

    # drain strips up to Metal2
    # The Metal2 bar crosses every source strip, so it is kept to a narrow
    # band across the middle of the fingers to hold its overlap down.
    via_low, via_high = (finger - 190) // 2, (finger + 190) // 2
    if finger >= 1600:
        via_low, via_high = finger // 2 - 340, finger // 2 + 340
    drains = strips[1::2]
    for strip in drains:
        centre = strip + 80
        local("Metal1", centre - 145, via_low - 50 if via_low >= 50 else 0, centre + 145,
              via_high + 50 if via_high + 50 <= finger else finger)
        column = db.Box(centre - 95, via_low, centre + 95, via_high)
        size, space, _, _ = CUT_RULES["Via1"]
        count = max(1, (column.height() + space) // (size + space))
        start = column.bottom + (column.height() - (count * size + (count - 1) * space)) // 2
        for index in range(count):
            local("Via1", centre - 95, start + index * (size + space), centre + 95, start + index * (size + space) + size)
    drain = local("Metal2", drains[0] + 80 - 145, via_low - 50, drains[-1] + 80 + 145, via_high + 50)

    for layer, rect in shapes:
        placed = rect.transformed(trans)
        canvas.box(layer, placed.left, placed.bottom, placed.right, placed.top)
    return {name: rect.transformed(trans) for name, rect in (("g", gate), ("s", source), ("d", drain))}


# ----------------------------------------------------------------------------
#  Driver slice
# ----------------------------------------------------------------------------

DRIVER_STAGES = [("xnin", "xpin"), ("xnlp", "xplp"), ("xnhp", "xphp")]
STAGE_PITCH = 3600
PMOS_TOP = 5600


def draw_drv(layout):
    ports, devices = read_devices("drv")
    cell = layout.create_cell("drv")
    canvas = Canvas(layout, cell)
    stages = []
    for number, (nmos_name, pmos_name) in enumerate(DRIVER_STAGES):
        x = 1500 + number * STAGE_PITCH
        nmos = mos(canvas, "nmos", devices[nmos_name][2], x, 0)
        pmos = mos(canvas, "pmos", devices[pmos_name][2], x, PMOS_TOP, mirror=True)
        stages.append((nmos, pmos, x))

    # rails
    right = 1500 + len(DRIVER_STAGES) * STAGE_PITCH
    vss = canvas.box("Metal1", 0, -1400, right, -580)
    vdd = canvas.box("Metal1", 0, PMOS_TOP + 580, right, PMOS_TOP + 1400)
    for nmos, pmos, _ in stages:
        canvas.box("Metal1", nmos["s"].left, -1000, nmos["s"].right, nmos["s"].bottom)
        canvas.box("Metal1", pmos["s"].left, pmos["s"].top, pmos["s"].right, PMOS_TOP + 1000)

    # taps under the rails
    tap_length = f"{(right - 400) / 1000:.2f}u"
    canvas.place("ptap1", {"w": tap_length, "l": "0.6u"}, db.Trans(db.Vector(200, -1300)))
    canvas.place("ntap1", {"w": tap_length, "l": "1u"}, db.Trans(db.Vector(200, PMOS_TOP + 500)))
    canvas.box("NWell", -300, 2400, right + 300, PMOS_TOP + 1700)

    # gates and drains of each stage
    inputs, outputs = [], []
    for nmos, pmos, x in stages:
        gate_x = x - 700
        canvas.box("Metal1", gate_x, nmos["g"].bottom, gate_x + 400, pmos["g"].top)
        canvas.box("Metal1", gate_x, nmos["g"].bottom, nmos["g"].right, nmos["g"].top)
        canvas.box("Metal1", gate_x, pmos["g"].bottom, pmos["g"].right, pmos["g"].top)
        drain_x = nmos["d"].right - 290
        canvas.box("Metal2", drain_x, nmos["d"].bottom, drain_x + 290, pmos["d"].top)
        inputs.append(db.Box(gate_x, 2500, gate_x + 400, 2900))
        outputs.append(db.Box(drain_x, 2500, drain_x + 290, 2900))

    # stage to stage
    for source, target in zip(outputs[:-1], inputs[1:]):
        canvas.box("Metal2", source.left, source.bottom, target.right, source.top)
        canvas.via("Metal1", "Metal2", target)

    # ports
    named = {"b": ("Metal1", inputs[0]), "lp": ("Metal2", outputs[1]), "hp": ("Metal2", outputs[2]),
             "vdd": ("Metal1", vdd), "vss": ("Metal1", vss)}
    canvas.pins("drv", ports, named)
    return cell


# ----------------------------------------------------------------------------
#  RF drawing
# ----------------------------------------------------------------------------
# Every drawing below works in the device's own frame and places its shapes
# through trans, so a caller mirrors or turns a whole device at once.

STRIP_WIDTH     = {"Metal1": 210, "Metal2": 200}   # narrowest that encloses Via1
BAR_HEIGHT      = 4000            # Metal2 bar gathering the strips at each end
SOURCE_GAP      = 250             # active to source bar
DRAIN_GAP       = 700             # active to drain bar, clear of the gate strap
PLATE_MARGIN    = 600             # Metal5 plate beyond the MIM, and TopMetal1 clearance to it
TOP_METAL_WIDTH = 1640            # narrowest TopMetal1, wider than the plate of a small MIM
RING_WIDTH      = 1000            # ptap body ring around every switch
RING_GAP        = 300             # ring to the switch's active and gate poly
POLY_END        = 180             # gate poly beyond the active at the source end
GATE_TOP        = 460             # joined gate poly above the active
GATE_STRAP      = (180, 440)      # gate strap's Metal1 above the active
RING_EXIT_SPACE = 250             # ring Metal1 to the gate strap where it leaves
PSD_ENCLOSURE   = 30              # pSD beyond the tap diffusion
TAP_CONTACT_INSET = 80            # tap diffusion to its contacts across the ring
TAP_CONTACT_END = 210             # and along it, clear of the next side's contacts


def placed(canvas, trans, layer, x0, y0, x1, y1):
    rect = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(trans)
    return canvas.box(layer, rect.left, rect.bottom, rect.right, rect.top)


def switch(canvas, parameters, trans, gate_exit="left", ring=True):
    """An RF nMOS switch from the kit's nmos PCell, inside its own body ring.

    In its own frame the fingers run from y = 0 to the finger width, the
    source bar lies below them and the drain bar above, beyond the joined
    gates. The ptap ring leaves a gap on the gate_exit side ("left" or
    "right") for the gate strap's Metal1. Returns the placed Metal2 bars
    ("s", "d"), the Metal1 gate strap ("g") and the ring's outer box
    ("ring") and Metal1 sides ("left", "right", "top", "bottom").
    """
    width, length, fingers = um(parameters["w"] * 1e6), um(parameters["l"] * 1e6), int(parameters["ng"])
    finger = width // fingers
    pitch = length + GATE_PITCH_EXTRA
    if trans.disp.x % GRID or trans.disp.y % GRID:
        raise ValueError(f"switch placed off the {GRID} nm grid at {trans.disp}")
    device = canvas.layout.create_cell("nmos", "SG13_dev", {"w": f"{parameters['w'] * 1e6:.4g}u",
                                                           "l": f"{parameters['l'] * 1e6:.4g}u",
                                                           "ng": str(fingers)})
    canvas.cell.insert(db.CellInstArray(device.cell_index(), trans))

    # joined gates beside the drain end
    poly_left = 340
    poly_right = 340 + (fingers - 1) * pitch + length
    placed(canvas, trans, "GatPoly", poly_left, finger + 100, poly_right, finger + 460)
    contact_x = poly_left + 70
    while contact_x + 160 <= poly_right - 70:
        placed(canvas, trans, "Cont", contact_x, finger + 230, contact_x + 160, finger + 390)
        contact_x += 340
    gate = placed(canvas, trans, "Metal1", poly_left + 20, finger + 180, poly_right - 20, finger + 440)

    # strips doubled in Metal2 with vias along their length
    # The strips are kept at the narrowest width that holds a via, because
    # the sidewall capacitance between neighbours adds to the switch's Coff.
    first, second = STRIP_WIDTH["Metal1"] // 2, STRIP_WIDTH["Metal2"] // 2
    centres = [150 + index * pitch for index in range(fingers + 1)]
    for index, centre in enumerate(centres):
        placed(canvas, trans, "Metal1", centre - first, 0, centre + first, finger)
        column = db.Box(centre - 95, 60, centre + 95, finger - 60).transformed(trans)
        canvas.cuts("Via1", column)
        if index % 2 == 0:
            placed(canvas, trans, "Metal2", centre - second, -SOURCE_GAP, centre + second, finger)
        else:
            placed(canvas, trans, "Metal2", centre - second, 0, centre + second, finger + DRAIN_GAP)

    # bars at opposite ends
    left, right = centres[0] - first, centres[-1] + first
    source = placed(canvas, trans, "Metal2", left, -SOURCE_GAP - BAR_HEIGHT, right, -SOURCE_GAP)
    drain = placed(canvas, trans, "Metal2", left, finger + DRAIN_GAP, right, finger + DRAIN_GAP + BAR_HEIGHT)
    bars = {"s": source, "d": drain, "g": gate}
    if ring:
        bars.update(body_ring(canvas, trans, fingers * pitch + 300, finger, gate_exit))
    return bars


def body_ring(canvas, trans, active_width, finger, gate_exit):
    """A ptap ring tight around a switch's active and joined gates.

    The body of every finger reaches the ring within a few um of
    substrate, so the body network is set by the drawing and not by taps
    far away. The diffusion runs all round, and its contacts and Metal1
    are broken on one side where the gate strap leaves.
    """
    if gate_exit not in ("left", "right"):
        raise ValueError(f"gate exit {gate_exit} is neither left nor right")
    inner = db.Box(-RING_GAP, -POLY_END - RING_GAP, active_width + RING_GAP, finger + GATE_TOP + RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = {
        "bottom": [db.Box(outer.left, outer.bottom, outer.right, inner.bottom)],
        "top": [db.Box(outer.left, inner.top, outer.right, outer.top)],
        "left": [db.Box(outer.left, inner.bottom, inner.left, inner.top)],
        "right": [db.Box(inner.right, inner.bottom, outer.right, inner.top)],
    }
    for pieces in sides.values():
        for piece in pieces:
            placed(canvas, trans, "Activ", piece.left, piece.bottom, piece.right, piece.top)
            placed(canvas, trans, "Substrate", piece.left, piece.bottom, piece.right, piece.top)
    for piece in (outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE), ):
        ring_implant = db.Region(piece) - db.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE))
        for implant in ring_implant.transformed(trans).each():
            canvas.cell.shapes(canvas.index["pSD"]).insert(implant)

    column = sides[gate_exit][0]
    gap_low, gap_high = finger + GATE_STRAP[0] - RING_EXIT_SPACE, finger + GATE_STRAP[1] + RING_EXIT_SPACE
    sides[gate_exit] = [db.Box(column.left, column.bottom, column.right, gap_low),
                        db.Box(column.left, gap_high, column.right, column.top)]
    for name, pieces in sides.items():
        for piece in pieces:
            across, along = (TAP_CONTACT_INSET, TAP_CONTACT_END) if name in ("left", "right") else \
                            (TAP_CONTACT_END, TAP_CONTACT_INSET)
            size = CUT_RULES["Cont"][0]
            if piece.width() - 2 * across >= size and piece.height() - 2 * along >= size:
                contacts = db.Box(piece.left + across, piece.bottom + along, piece.right - across, piece.top - along)
                canvas.cuts("Cont", contacts.transformed(trans))
            placed(canvas, trans, "Metal1", piece.left, piece.bottom, piece.right, piece.top)
    ring = {"ring": outer.transformed(trans)}
    ring.update({name: [piece.transformed(trans) for piece in pieces] for name, pieces in sides.items()})
    return ring


def strap(canvas, rect, metals, landings=()):
    """A strap on one metal or a stack of them, with a via array down to each landing.

    landings holds (metal, rect) pairs. Each landing must lie inside the
    strap, and a stack is tied by arrays along its whole length.
    """
    for metal in metals:
        canvas.box(metal, rect.left, rect.bottom, rect.right, rect.top)
    if len(metals) > 1:
        canvas.via(metals[0], metals[-1], rect)
    for lower, landing in landings:
        if not rect.contains(landing.p1) or not rect.contains(landing.p2):
            raise ValueError(f"landing {landing} lies outside the strap {rect}")
        canvas.via(lower, metals[0], landing)
    return rect


def mim(canvas, parameters, trans):
    """A cap_cmim PCell. Returns its MIM box, the top plate on TopMetal1 and the Metal5 plate."""
    if trans.disp.x % GRID or trans.disp.y % GRID:
        raise ValueError(f"MIM placed off the {GRID} nm grid at {trans.disp}")
    device = canvas.layout.create_cell("cmim", "SG13_dev", {"w": f"{parameters['w'] * 1e6:.4g}u",
                                                           "l": f"{parameters['l'] * 1e6:.4g}u"})
    canvas.cell.insert(db.CellInstArray(device.cell_index(), trans))
    layer_box = {name: device.bbox_per_layer(canvas.layout.layer(*LAYERS[name])).transformed(trans)
                 for name in ("TopMetal1", "Metal5")}
    capacitor = device.bbox_per_layer(canvas.layout.layer(36, 0)).transformed(trans)
    return {"mim": capacitor, "plus": layer_box["TopMetal1"], "minus": layer_box["Metal5"]}


def gate_feed(canvas, parameters, trans):
    """An rppd gate resistor. Returns its Metal1 terminals "1" (first node) and "2"."""
    length = um(parameters["l"] * 1e6)
    canvas.place("rppd", {"w": f"{parameters['w'] * 1e6:.4g}u", "l": f"{parameters['l'] * 1e6:.4g}u",
                          "b": str(int(parameters.get("b", 0)))}, trans)
    return {"1": db.Box(20, -430, 480, -130).transformed(trans),
            "2": db.Box(20, length + 130, 480, length + 430).transformed(trans)}


def substrate_tap(canvas, rect):
    """A ptap1 filling rect, with Metal1 over its length. Returns the Metal1 box."""
    canvas.place("ptap1", {"w": f"{rect.width() / 1000:.3f}u", "l": f"{rect.height() / 1000:.3f}u"},
                 db.Trans(db.Vector(rect.left, rect.bottom)))
    return canvas.box("Metal1", rect.left + 80, rect.bottom + 80, rect.right - 80, rect.top - 80)


# ----------------------------------------------------------------------------
#  180 degree core
# ----------------------------------------------------------------------------
# Each arm is a switch with its MIM on one side and its gate feed on the
# other. Names ending in 1 are drawn above the signal axis and those ending
# in 2 as their mirror images below it. An arm's inner net (switch source
# and MIM bottom plate) runs on a Metal3 to Metal5 strap along the axis,
# one strap for both halves where they share the net. Its outer net (drain
# and MIM top plate) runs on TopMetal1, and a TopMetal1 strap beyond the
# MIM joins the two halves where they share it.
#
# Each switch's body ring rises on a Metal1 and Metal2 column under its MIM
# into a vss bus of Metal2 to Metal5 above the arms. The buses of both
# halves meet on a full-stack join at the left edge, which carries the vss
# pin at the axis.

# arms from left to right: switch, capacitor, gate feed
CORE_ARMS = [
    ("xme", "xce", "xre"),
    ("xms", "xcs", "xrs"),
    ("xmm", "xcm", "xrm"),
]
CORE_RETURN     = "xrd"           # DC return of each port, one per half

STRAP_WIDTH     = 5000            # every RF strap
SHARED_HALF     = BAR_HEIGHT      # half of an inner strap that both halves share
SPLIT_GAP       = 600             # between the inner straps of two nets
FEED_EDGE       = 680             # gate feed origin to the edge of its implant
FEED_GAP        = 2800            # gate feed to the switch active, across the body ring
MIM_GAP         = 1200            # switch bar to the MIM
ARM_GAP         = 2000
BODY_COLUMN     = 3000            # Metal1 and Metal2 from each ring up to the vss bus
BUS_SPACE       = 600             # arms to the vss bus
BUS_HEIGHT      = 4000
RETURN_CLEAR    = 1000            # vss bus to the DC returns
RAIL_WIDTH      = 400
RAIL_SPACE      = 1000
TAP_HEIGHT      = 1000
JOIN_SPACE      = 1200            # left ends of the rails
VSS_JOIN_WIDTH  = 4000            # vss join of both halves, beyond the rail joins
VSS_STACK       = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Half:
    """Draws in the frame of the upper half; frame mirrors it below the axis."""

    def __init__(self, canvas, frame):
        self.canvas = canvas
        self.frame = frame
        self.inverse = frame.inverted()

    def box(self, layer, rect):
        placed_rect = rect.transformed(self.frame)
        return self.canvas.box(layer, placed_rect.left, placed_rect.bottom, placed_rect.right, placed_rect.top)

    def trans(self, *arguments):
        return self.frame * db.Trans(*arguments)

    def upper(self, rect):
        return rect.transformed(self.inverse)

    def placed(self, rect):
        return rect.transformed(self.frame)


def draw_arm(half, devices, names, x, shared_inner):
    """One half of an arm from its left edge x. Returns its boxes in the upper frame."""
    switch_name, capacitor_name, feed_name = names
    (drain, gate, source, body), _, switch_size = devices[switch_name]
    (plus, minus), _, capacitor_size = devices[capacitor_name]
    (control, feed_gate, feed_body), _, feed_size = devices[feed_name]
    if (plus, minus) != (drain, source) or feed_gate != gate or body != "vss" or feed_body != "vss":
        raise ValueError(f"{switch_name}, {capacitor_name} and {feed_name} do not form one arm")

    # switch above its inner strap
    inner_bottom = 0 if shared_inner else SPLIT_GAP // 2
    inner_top = SHARED_HALF if shared_inner else inner_bottom + STRAP_WIDTH
    switch_x = x + FEED_EDGE + FEED_GAP
    bars = switch(half.canvas, switch_size, half.trans(db.Vector(switch_x, inner_top + SOURCE_GAP)))
    source_bar, drain_bar, gate_strap, ring = (half.upper(bars[key]) for key in ("s", "d", "g", "ring"))

    # MIM beside it, top edge level with the outer strap
    length = um(capacitor_size["l"] * 1e6)
    outer = db.Box(source_bar.left, drain_bar.bottom, drain_bar.right + PLATE_MARGIN, drain_bar.bottom + STRAP_WIDTH)
    mim_x = drain_bar.right + MIM_GAP
    mim_y = outer.top + 30 - length
    capacitor = mim(half.canvas, capacitor_size, half.trans(db.Vector(mim_x, mim_y)))
    plate, bottom_plate = half.upper(capacitor["plus"]), half.upper(capacitor["minus"])
    # The lead covers the whole plate, so that the plate of a small MIM is
    # never left narrower than TopMetal1 may be drawn.
    lead_bottom = max(outer.bottom, min(plate.bottom, outer.top - TOP_METAL_WIDTH))
    lead = db.Box(outer.right, lead_bottom, plate.right, outer.top)
    half.box("TopMetal1", lead)
    inner = db.Box(source_bar.left, inner_bottom, bottom_plate.right, inner_top)
    if bottom_plate.bottom > inner.top:
        half.box("Metal5", db.Box(bottom_plate.left, inner.top - 100, bottom_plate.right, bottom_plate.bottom))

    # gate feed beside the switch, its gate end level with the gate strap
    feed_length = um(feed_size["l"] * 1e6)
    feed = gate_feed(half.canvas, feed_size, half.trans(db.Trans.R180, db.Vector(x + FEED_EDGE, gate_strap.bottom + feed_length + 430)))
    feed_gate_end, feed_control_end = half.upper(feed["2"]), half.upper(feed["1"])
    half.box("Metal1", db.Box(feed_gate_end.left, gate_strap.bottom, gate_strap.left + 200, gate_strap.top))

    # body column under the MIM, from the ring's far side
    column = db.Box(ring.right - RING_WIDTH, ring.bottom, ring.right + BODY_COLUMN - RING_WIDTH, ring.top)

    return {"source": source_bar, "drain": drain_bar, "outer": outer, "inner": inner, "plate": plate, "lead": lead,
            "control": feed_control_end, "right": bottom_plate.right, "column": column,
            "top": max(bottom_plate.top, plate.top),
            "nets": {"inner": source, "outer": drain, "control": control}}


def draw_core(layout, cell_name="bit180_core", path=None):
    ports, devices = read_devices(cell_name, path)
    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    halves = (Half(canvas, db.Trans()), Half(canvas, db.Trans(db.Trans.M0, db.Vector(0, 0))))
    labels = {}
    controls = []
    columns = []
    plate_top = 0

    # arms
    x = 0
    for names in CORE_ARMS:
        upper_names = [name + "1" for name in names]
        lower_names = [name + "2" for name in names]
        for first, second in zip(upper_names, lower_names):
            if devices[first][1:] != devices[second][1:]:
                raise ValueError(f"{first} and {second} differ, so they cannot be drawn as a mirrored pair")
        shared_inner = devices[upper_names[0]][0][2] == devices[lower_names[0]][0][2]
        arms = [draw_arm(half, devices, group, x, shared_inner)
                for half, group in zip(halves, (upper_names, lower_names))]
        right = arms[0]["right"]

        # inner straps, one across the axis where the net is shared
        if shared_inner:
            # The two source bars meet at the axis and take one via array,
            # because arrays drawn for each bar would crowd at the seam.
            inner = db.Box(arms[0]["inner"].left, -arms[0]["inner"].top, arms[0]["inner"].right, arms[0]["inner"].top)
            source = arms[0]["source"]
            strap(canvas, inner, ["Metal3", "Metal4", "Metal5"],
                  [("Metal2", db.Box(source.left, -source.top, source.right, source.top))])
            labels[arms[0]["nets"]["inner"]] = ("Metal5", inner)
        else:
            for half, arm in zip(halves, arms):
                inner = half.placed(arm["inner"])
                strap(canvas, inner, ["Metal3", "Metal4", "Metal5"], [("Metal2", half.placed(arm["source"]))])
                labels[arm["nets"]["inner"]] = ("Metal5", inner)

        # outer straps, joined beyond the MIMs where the net is shared
        for half, arm in zip(halves, arms):
            outer = half.placed(arm["outer"])
            strap(canvas, outer, ["TopMetal1"], [("Metal2", half.placed(arm["drain"]))])
            labels.setdefault(arm["nets"]["outer"], ("TopMetal1", outer))
        if arms[0]["nets"]["outer"] == arms[1]["nets"]["outer"]:
            outer, plate, lead = arms[0]["outer"], arms[0]["plate"], arms[0]["lead"]
            join_left = right
            for half in halves:
                half.box("TopMetal1", db.Box(plate.left, lead.bottom, join_left, outer.top))
            canvas.box("TopMetal1", join_left, -outer.top, join_left + STRAP_WIDTH, outer.top)
            right = join_left + STRAP_WIDTH

        for half, arm in zip(halves, arms):
            controls.append((half, arm["control"], arm["nets"]["control"]))
            columns.append((half, arm["column"]))
            plate_top = max(plate_top, arm["top"])
        x = right + ARM_GAP
    core_right = x - ARM_GAP

    # DC returns of the ports above the arms
    (port, ground, body), _, return_size = devices[CORE_RETURN + "1"]
    if devices[CORE_RETURN + "2"][1:] != devices[CORE_RETURN + "1"][1:] or (ground, body) != ("vss", "vss"):
        raise ValueError(f"{CORE_RETURN}1 and {CORE_RETURN}2 are not a mirrored pair of returns to vss")
    arm_top = max(max(shape.top for _, shape, _ in controls), max(label[1].top for label in labels.values()),
                  plate_top)

    # vss bus above the arms, each body column rising into it
    # The bus keeps off Metal1, which carries the control lines across it.
    bus = db.Box(0, arm_top + BUS_SPACE, core_right, arm_top + BUS_SPACE + BUS_HEIGHT)
    for half in halves:
        strap(canvas, half.placed(bus), VSS_STACK[1:])
    for half, column in columns:
        strap(canvas, half.placed(db.Box(column.left, column.bottom, column.right, bus.top)), VSS_STACK[:2])

    return_length = um(return_size["l"] * 1e6)
    return_y = bus.top + RETURN_CLEAR + 180
    return_ends = []
    for half, number in zip(halves, "12"):
        name = CORE_RETURN + number
        ends = gate_feed(canvas, return_size, half.trans(db.Trans.R90, db.Vector(core_right - 610, return_y)))
        port_end, ground_end = half.upper(ends["1"]), half.upper(ends["2"])
        labels[devices[name][0][0]] = ("Metal1", half.placed(port_end))
        return_ends.append((half, ground_end))
    return_top = return_y + 680

    # rails
    lp_y = return_top + RAIL_SPACE
    rails = {}
    for net in ("lp", "hp"):
        rails[net] = db.Box(0, lp_y, core_right, lp_y + RAIL_WIDTH)
        lp_y += RAIL_WIDTH + RAIL_SPACE
    tap = db.Box(0, lp_y, core_right, lp_y + TAP_HEIGHT)
    left = -JOIN_SPACE
    joins = {}
    for net in ("lp", "hp"):
        left -= RAIL_WIDTH
        rails[net] = db.Box(left, rails[net].bottom, rails[net].right, rails[net].top)
        joins[net] = db.Box(left, -rails[net].top, left + RAIL_WIDTH, rails[net].top)
        left -= JOIN_SPACE
    left -= VSS_JOIN_WIDTH
    tap = db.Box(left, tap.bottom, tap.right, tap.top)
    for half in halves:
        for net, rail in rails.items():
            half.box("Metal2", rail)
        substrate_tap(canvas, half.placed(tap))
    for net, join in joins.items():
        canvas.box("Metal2", join.left, join.bottom, join.right, join.top)
    # The vss pin sits on the join at the axis, so that both halves reach it alike.
    vss_join = strap(canvas, db.Box(left, -tap.top, left + VSS_JOIN_WIDTH, tap.top), VSS_STACK)
    for half in halves:
        strap(canvas, half.placed(db.Box(vss_join.right, bus.bottom, 0, bus.top)), VSS_STACK[2:])
    labels["vss"] = ("Metal1", db.Box(vss_join.left, -VSS_JOIN_WIDTH // 2, vss_join.right, VSS_JOIN_WIDTH // 2))
    for net in ("lp", "hp"):
        labels[net] = ("Metal2", rails[net])

    # control lines to the rails
    for half, end, net in controls:
        if net not in rails:
            raise ValueError(f"gate feed control {net} has no rail")
        rail = rails[net]
        half.box("Metal1", db.Box(end.left, end.bottom, end.right, rail.top))
        canvas.via("Metal1", "Metal2", half.placed(db.Box(end.left, rail.bottom, end.right, rail.top)))
    for half, end in return_ends:
        half.box("Metal1", db.Box(end.left, end.bottom, end.right, tap.top))

    # ports
    canvas.pins(cell_name, ports, labels)
    return cell

# ----------------------------------------------------------------------------
#  90 degree core
# ----------------------------------------------------------------------------
# The series switch lies on the signal axis, turned so that its drain bar
# (series1) faces the in port and its source bar (series2) the out port.
# The shunt arms mirror each other about the series switch's centre line,
# above the axis, each switch with its drain bar under its port strap.
#
#   device  place                                    orientation
#   xcp1    above the in strap, at the outer end     R0
#   xmp1    above the in strap, drain bar on it      M0
#   xrp1    beside xmp1, towards the centre          M0
#   xms     on the axis at the centre line           R90
#   xcs     above xms, between its two straps        R0
#   xrs     below xms, under its gate strap          R0
#   xcb     below the out strap                      R0
#   xcp2    mirror of xcp1                           R0
#   xmp2    mirror of xmp1                           R180
#   xrp2    mirror of xrp1                           R180
#
# Port and arm straps are 5 um stacks of Metal3 to Metal5, with TopMetal1
# added where a MIM top plate joins them. A 3 um vss frame of Metal1 to
# Metal5 runs round the core over ptap rows at top and bottom, with the vss
# pin on the bottom row under the series switch. Each shunt switch's body
# ring reaches the frame beside it on a short Metal1 and Metal2 tie, and the
# series ring reaches the bottom row on a column below it.

BIT90_NODES = {
    "xms":  ["series1", "gs", "series2", "vss"],  "xcs":  ["series1", "series2"], "xrs":  ["lp", "gs", "vss"],
    "xcb":  ["bridge", "out"],
    "xmp1": ["in", "gp1", "shunt1", "vss"],       "xcp1": ["in", "shunt1"],       "xrp1": ["hp", "gp1", "vss"],
    "xmp2": ["out", "gp2", "shunt2", "vss"],      "xcp2": ["out", "shunt2"],      "xrp2": ["hp", "gp2", "vss"],
}
ARM_SPACE       = 1500            # between neighbouring arms
FEED_SPACE      = 2800            # switch active to its gate resistor, across the body ring
SERIES_FEED_SPACE = 2800          # series switch active to its gate resistor
M5_CLEAR        = 350             # Metal5 of one net to a MIM plate of another
PIN_LENGTH      = 2000
FRAME_WIDTH     = 3000            # vss frame round the core, ptap rows included
FRAME_SPACE     = 1500            # frame to the port straps
TIE_INSET       = 700             # series body tie to the gate line and feed


def draw_bit90(layout, path=None):
    ports, devices = read_devices("bit90_core", path)
    for name, nodes in BIT90_NODES.items():
        if name not in devices or devices[name][0] != nodes:
            raise ValueError(f"bit90_core: {name} is not {nodes} as drawn")
    if sorted(devices) != sorted(BIT90_NODES):
        raise ValueError(f"bit90_core: devices {sorted(devices)} are not the drawn {sorted(BIT90_NODES)}")
    for pair in (("xmp1", "xmp2"), ("xcp1", "xcp2"), ("xrp1", "xrp2")):
        if devices[pair[0]][2] != devices[pair[1]][2]:
            raise ValueError(f"{pair[0]} and {pair[1]} differ, so they cannot be drawn as a mirrored pair")
    cell = layout.create_cell("bit90_core")
    canvas = Canvas(layout, cell)
    size = {name: devices[name][2] for name in devices}
    stack, top_stack = ["Metal3", "Metal4", "Metal5"], ["Metal5", "TopMetal1"]
    half = STRAP_WIDTH // 2

    def snap(value):
        return GRID * round(value / GRID)

    def extent(parameters):
        fingers = int(parameters["ng"])
        finger = um(parameters["w"] * 1e6) // fingers
        return finger, fingers * (um(parameters["l"] * 1e6) + GATE_PITCH_EXTRA) + 300

    shunt_finger, shunt_length = extent(size["xmp1"])
    series_finger, series_length = extent(size["xms"])
    shunt_width = um(size["xcp1"]["w"] * 1e6)
    series_width = um(size["xcs"]["w"] * 1e6)
    bridge_width, bridge_height = um(size["xcb"]["w"] * 1e6), um(size["xcb"]["l"] * 1e6)
    feed_length = um(size["xrp1"]["l"] * 1e6)
    series_feed_length = um(size["xrs"]["l"] * 1e6)

    # shunt arm at in
    mim_x, mim_y = PLATE_MARGIN + 400, half + M5_CLEAR + PLATE_MARGIN
    shunt_x = mim_x + shunt_width + PLATE_MARGIN + ARM_SPACE
    shunt_y = shunt_finger + DRAIN_GAP + half
    feed_x = shunt_x + shunt_length + FEED_SPACE
    feed_y = feed_length + 430 + half + 200
    in_end = shunt_x + shunt_length

    # series arm, centred on the axis
    series1_left = feed_x + 700 + ARM_SPACE
    series_x = series1_left + series_finger + DRAIN_GAP + STRAP_WIDTH
    series_y = snap(-series_length / 2)
    centre = snap(series_x - series_finger / 2)
    bar_top = series_y + series_length - 5
    # A small series MIM is pushed off the series1 strap, so that the strap's
    # TopMetal1 keeps its space to the MIM.
    series_mim_x = max(snap(centre - series_width / 2), series1_left + STRAP_WIDTH + PLATE_MARGIN)
    series_mim_y = bar_top + M5_CLEAR + PLATE_MARGIN
    series_feed_x = series_x - series_finger - 460
    series_feed_y = series_y - SERIES_FEED_SPACE - 430 - series_feed_length

    def mirror_x(x):
        return 2 * centre - x

    def mirrored(rect):
        return db.Box(mirror_x(rect.right), rect.bottom, mirror_x(rect.left), rect.top)

    out_end = mirror_x(0)
    bridge_x = out_end - PIN_LENGTH - bridge_width
    bridge_y = -half - 500 - bridge_height

    # devices
    shunt1 = switch(canvas, size["xmp1"], db.Trans(db.Trans.M0, db.Vector(shunt_x, shunt_y)), "right")
    shunt2 = switch(canvas, size["xmp2"], db.Trans(db.Trans.R180, db.Vector(mirror_x(shunt_x), shunt_y)), "right")
    cap1 = mim(canvas, size["xcp1"], db.Trans(db.Vector(mim_x, mim_y)))
    cap2 = mim(canvas, size["xcp2"], db.Trans(db.Vector(mirror_x(mim_x + shunt_width), mim_y)))
    feed1 = gate_feed(canvas, size["xrp1"], db.Trans(db.Trans.M0, db.Vector(feed_x, feed_y)))
    feed2 = gate_feed(canvas, size["xrp2"], db.Trans(db.Trans.R180, db.Vector(mirror_x(feed_x), feed_y)))
    series = switch(canvas, size["xms"], db.Trans(db.Trans.R90, db.Vector(series_x, series_y)))
    series_cap = mim(canvas, size["xcs"], db.Trans(db.Vector(series_mim_x, series_mim_y)))
    series_feed = gate_feed(canvas, size["xrs"], db.Trans(db.Vector(series_feed_x, series_feed_y)))
    bridge = mim(canvas, size["xcb"], db.Trans(db.Vector(bridge_x, bridge_y)))

    # port straps, TopMetal1 over their upper half for the MIM top plates
    in_strap = db.Box(0, -half, in_end, half)
    strap(canvas, in_strap, stack, [("Metal2", shunt1["d"])])
    in_top = strap(canvas, db.Box(0, 0, mim_x + shunt_width + PLATE_MARGIN, half), top_stack)
    out_strap = strap(canvas, mirrored(in_strap), stack, [("Metal2", shunt2["d"])])
    out_top = strap(canvas, mirrored(in_top), top_stack)
    for cap in (cap1, cap2):
        plate = cap["plus"]
        canvas.box("TopMetal1", plate.left, 0, plate.right, plate.bottom + 500)

    # shunt arm straps, joined to the MIM bottom plates
    shunt_strap = db.Box(mim_x - PLATE_MARGIN, shunt1["s"].bottom, in_end, shunt1["s"].bottom + STRAP_WIDTH)
    strap(canvas, shunt_strap, stack, [("Metal2", shunt1["s"])])
    strap(canvas, mirrored(shunt_strap), stack, [("Metal2", shunt2["s"])])
    for cap in (cap1, cap2):
        plate = cap["minus"]
        canvas.box("Metal5", plate.left, plate.top - 100, plate.right, shunt_strap.bottom + 100)

    # series arm straps
    series1_strap = db.Box(series1_left, series["d"].bottom, series1_left + STRAP_WIDTH, series["d"].top)
    strap(canvas, series1_strap, stack + ["TopMetal1"], [("Metal2", series["d"])])
    series2_strap = db.Box(series["s"].left, series["s"].bottom, series["s"].left + STRAP_WIDTH,
                           series_cap["minus"].top)
    strap(canvas, series2_strap, stack, [("Metal2", series["s"])])
    plate = series_cap["plus"]
    canvas.box("TopMetal1", series1_strap.left, series1_strap.bottom, series1_strap.right, plate.top)
    canvas.box("TopMetal1", series1_strap.left, plate.bottom, plate.left + 2000, plate.top)

    # bridge MIM under the out strap
    canvas.box("Metal5", bridge["minus"].left, bridge["minus"].top - 100, bridge["minus"].right, -half + 100)

    # gate feeds
    for gate, feed in ((shunt1["g"], feed1["2"]), (shunt2["g"], feed2["2"])):
        canvas.box("Metal1", min(gate.left, feed.left), gate.bottom, max(gate.right, feed.right), gate.top)
        canvas.box("Metal1", feed.left, min(feed.bottom, gate.bottom), feed.right, max(feed.top, gate.top))
    gate = series["g"]
    canvas.box("Metal1", gate.left, series_feed["2"].bottom, gate.right, gate.bottom + 400)
    canvas.box("Metal1", series_feed["2"].left, series_feed["2"].bottom, gate.right, series_feed["2"].top)

    # hp bus above the core
    top = max(shunt_strap.top, series_cap["minus"].top) + 1000
    bus = canvas.box("Metal2", feed1["1"].left, top, mirror_x(feed1["1"].left), top + 600)
    for feed in (feed1["1"], feed2["1"]):
        canvas.via("Metal1", "Metal2", feed)
        canvas.box("Metal2", feed.left, feed.bottom, feed.right, bus.top)

    # ptap rows and the vss frame
    left, right = -FRAME_WIDTH - FRAME_SPACE, out_end + FRAME_WIDTH + FRAME_SPACE
    bottom = min(series_feed["1"].bottom - 600, bridge["minus"].bottom) - FRAME_SPACE - FRAME_WIDTH
    row_top = bus.top + FRAME_SPACE
    upper = db.Box(left, row_top, right, row_top + FRAME_WIDTH)
    lower = db.Box(left, bottom, right, bottom + FRAME_WIDTH)
    sides = [db.Box(x, lower.top, x + FRAME_WIDTH, upper.bottom) for x in (left, right - FRAME_WIDTH)]
    for row in (upper, lower):
        substrate_tap(canvas, row)
        strap(canvas, row, VSS_STACK)
    for side in sides:
        strap(canvas, side, VSS_STACK)

    # body ties, each ring to the frame on Metal1 and Metal2
    # The shunt ties keep between the port strap and the shunt strap, clear
    # of both RF nets' upper metals.
    for shunt, side in ((shunt1, sides[0]), (shunt2, sides[1])):
        ring_side = shunt["left"][0]
        low, high = max(ring_side.bottom, half), min(ring_side.top, shunt_strap.bottom)
        strap(canvas, db.Box(min(side.right, ring_side.left), low, max(side.left, ring_side.right), high), VSS_STACK[:2])
    ring_side = max(series["left"], key=lambda piece: piece.width())
    strap(canvas, db.Box(ring_side.left + TIE_INSET, lower.top, ring_side.right, ring_side.top), VSS_STACK[:2])

    # ports
    named = {
        "in": ("TopMetal1", db.Box(0, 0, PIN_LENGTH, half)),
        "out": ("TopMetal1", db.Box(out_end - PIN_LENGTH, 0, out_end, half)),
        "series1": ("Metal5", db.Box(series1_strap.left, -half, series1_strap.right, half)),
        "series2": ("Metal5", db.Box(series2_strap.left, -half, series2_strap.right, half)),
        "shunt1": ("Metal5", db.Box(shunt_strap.left, shunt_strap.top - PIN_LENGTH, shunt_strap.left + PIN_LENGTH,
                                    shunt_strap.top)),
        "shunt2": ("Metal5", mirrored(db.Box(shunt_strap.left, shunt_strap.top - PIN_LENGTH,
                                             shunt_strap.left + PIN_LENGTH, shunt_strap.top))),
        "bridge": ("TopMetal1", bridge["plus"]),
        "hp": ("Metal2", bus),
        "lp": ("Metal1", series_feed["1"]),
        "vss": ("Metal1", lower),
    }
    canvas.pins("bit90_core", ports, named)
    return cell


# ----------------------------------------------------------------------------
#  Small bit cores
# ----------------------------------------------------------------------------
# bit22_core and bit45_core hold the same devices and nets, so one drawing
# serves both. The series arm stands on the centre line, and the port-shunt
# arms mirror each other about it, below the signal axis at the two ends.
# Names ending in 1 are drawn at the in end and those ending in 2 as their
# mirror images at the out end.
#
#   device      place                                          orientation   gate exit
#   xms         on the axis at the centre line                 R90           below
#   xmh         above xms, source bars on one strap            R90           above
#   xcs         above xmh, bottom plate on the balance strap   R0
#   xcb         below xms, between its two straps              R0
#   xrs         below xcb, under the xms gate                  R0
#   xrh         above xmh, under xcs                           M0
#   xrb         beside the balance strap                       R0
#   xca1, xca2  under the port straps, a mirrored pair         R0
#   xma1, xma2  under their MIMs, drain bar on the shunt strap R0            towards the centre
#   xra1, xra2  beside the shunt switch, towards the centre    R0
#   xrd1, xrd2  beyond the gate feed, down from the shunt strap M0
#
# Every ring joins a vss tie of Metal1 and Metal2 with via arrays. The
# series rings meet a tie across the core between xms and xmh, which holds
# the vss pin, and the shunt rings a column at the core's edge that runs up
# to it. Ptap rows close the core at the top and the bottom.

SMALL_NODES = {
    "xms":  ["series1", "gs", "series2", "vss"],  "xrs":  ["lp", "gs", "vss"],  "xcb": ["series1", "series2"],
    "xcs":  ["series1", "balance"],               "xmh":  ["balance", "gh", "series2", "vss"],
    "xrh":  ["hp", "gh", "vss"],                  "xrb":  ["balance", "vss", "vss"],
    "xca1": ["in", "shunt1"],                     "xma1": ["shunt1", "ga1", "ground1", "vss"],
    "xra1": ["lp", "ga1", "vss"],                 "xrd1": ["shunt1", "vss", "vss"],
    "xca2": ["out", "shunt2"],                    "xma2": ["shunt2", "ga2", "ground2", "vss"],
    "xra2": ["lp", "ga2", "vss"],                 "xrd2": ["shunt2", "vss", "vss"],
}
SMALL_PAIRS     = (("xma1", "xma2"), ("xra1", "xra2"), ("xrd1", "xrd2"))
VSS_COLUMN      = 4000            # Metal1 and Metal2 column at each edge of the core
SPLIT_SPACE     = 1000            # between straps of two RF nets
RING_SPACE      = 1000            # between the rings of xms and xmh
PORT_DROP       = 700             # port strap to the top edge of its MIM, clear of MIM.e
SERIES_SPACE    = 1500            # shunt arm's DC return to the series1 strap
RETURN_PAD      = (-100, -1130, 600, -130)   # Metal1 beyond an rppd's first terminal, in its frame


def rppd_pad(trans):
    """The Metal1 pad beyond an rppd's first terminal, wide enough for a via array."""
    return db.Box(*RETURN_PAD).transformed(trans)


def draw_small(layout, cell_name, path=None):
    ports, devices = read_devices(cell_name, path)
    for name, nodes in SMALL_NODES.items():
        if name not in devices or devices[name][0] != nodes:
            raise ValueError(f"{cell_name}: {name} is not {nodes} as drawn")
    if sorted(devices) != sorted(SMALL_NODES):
        raise ValueError(f"{cell_name}: devices {sorted(devices)} are not the drawn {sorted(SMALL_NODES)}")
    for first, second in SMALL_PAIRS:
        if devices[first][2] != devices[second][2]:
            raise ValueError(f"{first} and {second} differ, so they cannot be drawn as a mirrored pair")
    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    size = {name: devices[name][2] for name in devices}
    stack = ["Metal3", "Metal4", "Metal5"]
    half = STRAP_WIDTH // 2

    def snap(value):
        return GRID * round(value / GRID)

    def extent(parameters):
        fingers = int(parameters["ng"])
        return um(parameters["w"] * 1e6) // fingers, fingers * (um(parameters["l"] * 1e6) + GATE_PITCH_EXTRA) + 300

    def length(name):
        return um(size[name]["l"] * 1e6)

    def width(name):
        return um(size[name]["w"] * 1e6)

    # The vss pieces abut, so each via array keeps clear of its piece's
    # edges and arrays of neighbouring pieces never meet.
    def stacked(rect):
        for metal in ("Metal1", "Metal2"):
            canvas.box(metal, rect.left, rect.bottom, rect.right, rect.top)
        canvas.via("Metal1", "Metal2", rect.enlarged(-200, -200))
        return rect

    # shunt arm at in, in the frame of the in end
    shunt_finger, shunt_active = extent(size["xma1"])
    shunt_x = VSS_COLUMN + RING_WIDTH + RING_GAP
    ring_right = shunt_x + shunt_active + RING_GAP + RING_WIDTH
    feed_x = ring_right + FEED_GAP
    return_x = feed_x + 500 + FEED_GAP
    mim_top = -half - PORT_DROP
    mim_height = max(length("xca1"), length("xca2"))
    shunt_top = snap(mim_top - mim_height - PLATE_MARGIN + 500)
    shunt_y = snap(shunt_top - 500 - BAR_HEIGHT - DRAIN_GAP - shunt_finger)
    return_y = snap(shunt_top - STRAP_WIDTH // 2 - 280)

    # series arm on the centre line
    series_finger, series_active = extent(size["xms"])
    series1_left = return_x + 680 + SERIES_SPACE
    series_x = snap(series1_left + STRAP_WIDTH + series_finger + DRAIN_GAP)
    series_y = snap(-series_active / 2)
    centre = snap(series_x - series_finger / 2)
    balance_y = snap(series_y + series_active + 2 * (RING_GAP + RING_WIDTH) + RING_SPACE)
    edge = 2 * centre

    frames = (db.Trans(), db.Trans(db.Trans.M90, db.Vector(edge, 0)))

    # shunt arms
    shunt_arms = []
    for frame, number in zip(frames, "12"):
        def local(rect, frame=frame):
            return rect.transformed(frame)
        bars = switch(canvas, size["xma" + number], frame * db.Trans(db.Vector(shunt_x, shunt_y)), "right")
        capacitor_width = width("xca" + number)
        capacitor_x = snap(shunt_x + shunt_active / 2 - capacitor_width / 2)
        capacitor = mim(canvas, size["xca" + number],
                        frame * db.Trans(db.Vector(capacitor_x, snap(mim_top - length("xca" + number)))))
        gate_length = length("xra" + number)
        gate = bars["g"].transformed(frame.inverted())
        feed_y = snap(gate.top - gate_length - 430)
        feed = gate_feed(canvas, size["xra" + number], frame * db.Trans(db.Vector(feed_x, feed_y)))
        return_trans = frame * db.Trans(db.Trans.M0, db.Vector(return_x, return_y))
        dc_return = gate_feed(canvas, size["xrd" + number], return_trans)
        shunt_arms.append({"frame": frame, "bars": bars, "capacitor": capacitor, "feed": feed, "return": dc_return,
                           "pad": rppd_pad(return_trans), "local": local, "gate": gate})

    # port straps, shunt straps and ground straps
    plates = [arm["capacitor"]["minus"].transformed(arm["frame"].inverted()) for arm in shunt_arms]
    drain = shunt_arms[0]["bars"]["d"]
    shunt_strap = db.Box(min(min(plate.left for plate in plates), drain.left), shunt_top - STRAP_WIDTH,
                         rppd_pad(db.Trans(db.Trans.M0, db.Vector(return_x, return_y))).right + 500, shunt_top)
    source = shunt_arms[0]["bars"]["s"]
    ground_strap = db.Box(source.left, source.top - STRAP_WIDTH, source.right, source.top)
    in_end = max(plate.right for plate in plates)
    port_strap = db.Box(0, -half, in_end, half)
    labels = {}
    for arm, number, port in zip(shunt_arms, "12", ("in", "out")):
        local = arm["local"]
        strap(canvas, local(port_strap), ["TopMetal1"])
        plus, minus = arm["capacitor"]["plus"], arm["capacitor"]["minus"]
        canvas.box("TopMetal1", plus.left, plus.bottom, plus.right, local(port_strap).bottom)
        canvas.box("Metal5", minus.left, local(shunt_strap).top - 500, minus.right, minus.bottom + 100)
        strap(canvas, local(shunt_strap), stack, [("Metal2", arm["bars"]["d"])])
        canvas.via("Metal1", "Metal3", arm["pad"])
        strap(canvas, local(ground_strap), stack, [("Metal2", arm["bars"]["s"])])

        # gate out through the ring's gap to its feed
        gate, feed_end = arm["gate"], arm["feed"]["2"].transformed(arm["frame"].inverted())
        joint = local(db.Box(gate.right - 200, gate.bottom, feed_end.right, gate.top))
        canvas.box("Metal1", joint.left, joint.bottom, joint.right, joint.top)

        labels[port] = ("TopMetal1", local(db.Box(0, -half, PIN_LENGTH, half)))
        labels["shunt" + number] = ("Metal5", local(db.Box(shunt_strap.left, shunt_strap.bottom,
                                                            shunt_strap.left + PIN_LENGTH, shunt_strap.top)))
        labels["ground" + number] = ("Metal5", local(ground_strap))

    # series switches, source bars on one series2 strap
    series = switch(canvas, size["xms"], db.Trans(db.Trans.R90, db.Vector(series_x, series_y)), "left")
    balance = switch(canvas, size["xmh"], db.Trans(db.Trans.R90, db.Vector(series_x, balance_y)), "right")
    series1_strap = db.Box(series1_left, series["d"].bottom, series["d"].right, series["d"].top)
    strap(canvas, series1_strap, stack + ["TopMetal1"], [("Metal2", series["d"])])

    # xcb below xms
    bridge_top = snap(series["ring"].bottom - 1000)
    bridge_x = snap(centre - width("xcb") / 2)
    bridge = mim(canvas, size["xcb"], db.Trans(db.Vector(bridge_x, snap(bridge_top - length("xcb")))))

    # xcs above xmh, its bottom plate on the balance strap
    balance_right = balance["d"].right
    balance_left = balance_right - STRAP_WIDTH
    series_cap_y = snap(balance["s"].top + SPLIT_SPACE + PLATE_MARGIN)
    series_cap = mim(canvas, size["xcs"], db.Trans(db.Vector(snap(balance_left + PLATE_MARGIN), series_cap_y)))
    balance_strap = db.Box(balance_left, balance["d"].bottom, balance_right, series_cap["minus"].bottom + 500)
    strap(canvas, balance_strap, stack, [("Metal2", balance["d"])])
    series2_strap = db.Box(series["s"].left, bridge["minus"].bottom, series["s"].left + STRAP_WIDTH, balance["s"].top)
    strap(canvas, series2_strap, stack, [("Metal2", series["s"]), ("Metal2", balance["s"])])
    canvas.box("Metal5", bridge["minus"].left, bridge["minus"].bottom, series2_strap.right, bridge["minus"].top)

    # series1 in TopMetal1 up to the xcs plate and down over the xcb plate
    canvas.box("TopMetal1", series1_left, series1_strap.top, series1_left + STRAP_WIDTH, series_cap["plus"].top)
    # One box crosses the whole top edge of xcb, so that no TopMetal1 edge
    # runs beside the MIM closer than MIM.e allows.
    canvas.box("TopMetal1", series1_left, bridge["plus"].bottom, max(series1_left + STRAP_WIDTH, bridge["plus"].right),
               series1_strap.bottom)

    # gate feeds of the series arm
    gate = series["g"]
    series_feed_x = snap(gate.left - 120)
    series_feed_y = snap(bridge["minus"].bottom - 1000 - length("xrs") - 430)
    series_feed = gate_feed(canvas, size["xrs"], db.Trans(db.Vector(series_feed_x, series_feed_y)))
    canvas.box("Metal1", gate.left, series_feed["2"].bottom, gate.right, gate.bottom + 200)
    gate = balance["g"]
    balance_feed_y = snap(balance["ring"].top + 600 + length("xrh") + 610)
    balance_feed_trans = db.Trans(db.Trans.M0, db.Vector(snap(gate.left - 120), balance_feed_y))
    balance_feed = gate_feed(canvas, size["xrh"], balance_feed_trans)
    canvas.box("Metal1", gate.left, gate.top - 200, gate.right, balance_feed["2"].top)
    hp_pad = rppd_pad(balance_feed_trans)
    stacked(hp_pad)

    # DC return of balance, left of its strap
    balance_return_x = snap(balance_left - 1500)
    balance_return_y = snap(balance["d"].bottom + 350 + 430)
    balance_return = gate_feed(canvas, size["xrb"], db.Trans(db.Vector(balance_return_x, balance_return_y)))
    # The return lands on Metal2 beside the drain bar and joins it there,
    # because a via array of its own under the bar would crowd the bar's.
    end = balance_return["1"]
    landing = db.Box(balance_left + 100, end.bottom - 350, balance["d"].left - 200, end.top + 350)
    canvas.box("Metal1", end.left, end.bottom, landing.right, end.top)
    canvas.via("Metal1", "Metal2", landing)
    canvas.box("Metal2", landing.left, landing.bottom, balance["d"].left + 300, landing.top)

    # rails and ptap rows
    lowest = min(min(arm["return"]["2"].bottom for arm in shunt_arms), series_feed["1"].bottom,
                 shunt_arms[0]["feed"]["1"].bottom, ground_strap.bottom, bridge["minus"].bottom)
    highest = max(series_cap["minus"].top, balance_return["2"].top, hp_pad.top)
    inner_left, inner_right = VSS_COLUMN + 500, edge - VSS_COLUMN - 500
    lp_rail = db.Box(inner_left, lowest - RAIL_SPACE - RAIL_WIDTH, inner_right, lowest - RAIL_SPACE)
    hp_rail = db.Box(inner_left, highest + RAIL_SPACE, inner_right, highest + RAIL_SPACE + RAIL_WIDTH)
    canvas.box("Metal2", lp_rail.left, lp_rail.bottom, lp_rail.right, lp_rail.top)
    canvas.box("Metal2", hp_rail.left, hp_rail.bottom, hp_rail.right, hp_rail.top)
    bottom_row = db.Box(0, lp_rail.bottom - RAIL_SPACE - TAP_HEIGHT, edge, lp_rail.bottom - RAIL_SPACE)
    top_row = db.Box(0, hp_rail.top + RAIL_SPACE, edge, hp_rail.top + RAIL_SPACE + TAP_HEIGHT)
    for row in (bottom_row, top_row):
        substrate_tap(canvas, row)
        stacked(row)

    # control and return lines
    for arm in shunt_arms:
        control = arm["feed"]["1"]
        canvas.box("Metal1", control.left, lp_rail.bottom, control.right, control.top)
        canvas.via("Metal1", "Metal2", db.Box(control.left, lp_rail.bottom, control.right, lp_rail.top))
        ground = arm["return"]["2"]
        canvas.box("Metal1", ground.left, bottom_row.top - 100, ground.right, ground.top)
    control = series_feed["1"]
    canvas.box("Metal1", control.left, lp_rail.bottom, control.right, control.top)
    canvas.via("Metal1", "Metal2", db.Box(control.left, lp_rail.bottom, control.right, lp_rail.top))
    canvas.box("Metal2", hp_pad.left, hp_pad.bottom, hp_pad.right, hp_rail.top)
    ground = balance_return["2"]
    canvas.box("Metal1", ground.left, ground.bottom, ground.right, top_row.top - 100)

    # vss tie between the series rings, columns at the edges
    tie = db.Box(0, series["ring"].top - RING_WIDTH, edge, balance["ring"].bottom + RING_WIDTH)
    stacked(tie)
    for frame, arm in zip(frames, shunt_arms):
        ring = arm["bars"]["ring"].transformed(frame.inverted())
        for bottom, top in ((bottom_row.top, tie.bottom), (tie.top, top_row.bottom)):
            stacked(db.Box(0, bottom, VSS_COLUMN, top).transformed(frame))
        stacked(db.Box(VSS_COLUMN, ring.bottom, ring.left + RING_WIDTH, ring.top).transformed(frame))

    # ports
    labels.update({
        "series1": ("TopMetal1", series1_strap),
        "series2": ("Metal5", db.Box(series2_strap.left, series["s"].bottom, series2_strap.right, series["s"].top)),
        "balance": ("Metal5", db.Box(balance_strap.left, balance["d"].bottom, balance_strap.right, balance["d"].top)),
        "hp": ("Metal2", hp_rail),
        "lp": ("Metal2", lp_rail),
        "vss": ("Metal1", db.Box(centre - 2000, tie.bottom, centre + 2000, tie.top)),
    })
    canvas.pins(cell_name, ports, labels)
    return cell


def main(output):
    from amp import draw_amp

    os.makedirs(output, exist_ok=True)
    sizes = []
    for name, draw in (("bit180_core", draw_core), ("bit90_core", draw_bit90),
                       ("bit22_core", partial(draw_small, cell_name="bit22_core")),
                       ("bit45_core", partial(draw_small, cell_name="bit45_core")), ("drv", draw_drv),
                       ("lasquad_amp_core", draw_amp)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.technology_name = "sg13g2"
        layout.write(os.path.join(output, f"{name}.gds"), db.SaveLayoutOptions())
        sizes.append(f"{name}: {cell.bbox().width() / 1000:.2f} x {cell.bbox().height() / 1000:.2f} um")

    # the datasheet reads the cell sizes from here
    with open(os.path.join(output, "size.txt"), "w") as handle:
        handle.write("\n".join(sizes) + "\n")
    print("\n".join(sizes))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "build", "layout"))
