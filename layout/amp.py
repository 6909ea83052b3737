# ============================================================================
#  amp.py                  draws lasquad_amp_core from kit PCells
# ============================================================================
# The RF device and its passives are drawn around xq1 on wide straps. The
# bias mirror and the reference are placed in rows from RF_PLACES and
# ROWS, keyed by instance name, and joined by a channel router, so a new
# device of the schematic is one more entry in a row.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from slice import LAYERS, Canvas, db, mim, mos, read_devices, strap, substrate_tap, um  # noqa: E402

CELL = "lasquad_amp_core"

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------
# RF devices, each at a fixed place beside xq1:
#
#   device  place                                           orientation
#   xq1     centre, collector up, base down                 R0
#   xrstop  under xq1, its full width on the base bar       R0
#   xre     right of xq1, the emitter strap on its left     R270
#   xcin    left of xq1, bottom plate on the base strap     R0
#   xrf     between xcin and xq1, base end down             R0
#   xrb     under the base strap, base end up               R0
#   xcf     above xq1, bottom plate on the collector strap  R0
#   xcout   right of xcf, top plate on the collector strap  R0

RF_PLACES = ("xq1", "xrstop", "xre", "xcin", "xrf", "xrb", "xcf", "xcout")

# Rows of the router from the bottom up, each device in order from the
# left. The 3 by 3 array of the delta-VBE core keeps xref_q1 at its centre
# in the three HBT rows, whose places line up and whose channels are
# equally high.
ROWS = [
    ("ptap", ["xcd", "xcb"]),
    ("ptap", ["xref_q2a", "xref_q2b", "xref_q2c"]),
    ("ptap", ["xref_q2d", "xref_q1", "xref_q2e"]),
    ("ptap", ["xref_q2f", "xref_q2g", "xref_q2h"]),
    ("ptap", ["xref_mi_n", "xref_mse", "xref_ms", "xref_md", "xref_mto", "xref_mro", "xref_mtb", "xref_mt",
              "xref_ma", "xref_mb"]),
    ("ntap", ["xref_mi_p", "xref_mkp", "xref_mpu", "xref_mw", "xref_ml1", "xref_ml2", "xref_m4", "xref_m1",
              "xref_m2", "xref_m3"]),
    ("ptap", ["xrb2", "xref_r"]),
]
MIRROR_ROW = ("ptap", ["xq2", "xre2"])   # beside xq1, right of xre and under xcout
ARRAY_ROWS = (1, 2, 3)             # rows whose channels take one track count
PIN_NETS = ("en", "vdd", "vss")

# ----------------------------------------------------------------------------
#  Dimensions (nm)
# ----------------------------------------------------------------------------

PAD             = 800             # router pad, a via stack of 2 by 2 cuts up to Metal3
PAD_SPACE       = 500             # between pad columns and between devices
TRACK_WIDTH     = 800             # 2 by 2 cuts where a pad's stub lands
TRACK_PITCH     = 1300
CHANNEL_GAP     = 800             # row top to its first track, last track to the next row
TAP_HEIGHT      = 1000
TAP_GAP         = 800             # row's lowest shape to its tap
TRUNK_WIDTH     = 600
TRUNK_PITCH     = 1400
TRUNK_GAP       = 2000            # widest row to the first trunk
NWELL_MARGIN    = 400
ROUTER_GAP      = 3000            # router to the RF devices
CHECK_SPACE     = 250             # routed metal of two nets

STRAP           = 6000            # base, emitter and collector straps
RF_GAP          = 600             # between straps of two RF nets
HBT_CLEAR       = 500             # pSD of xq1 to its base stopper
EMITTER_CLEAR   = 1000            # xq1 metal to the emitter column
SIDE_WIDTH      = 3000            # between xcin and xq1, for xrf and xrb
MIM_CLEAR       = 2000            # TopMetal1 of two nets beside a MIM
PLATE_OVERLAP   = 500             # lead over a MIM top plate
TOP_VIA_LENGTH  = 4000            # collector strap's TopVia1 array
PIN_LENGTH      = 3000
JOIN_CLEAR      = 500             # via arrays of a strap to the strap it abuts
MIM_SPACE       = 1000            # Metal5 plate beyond a router MIM


def snap(value):
    return 5 * round(value / 5)


def box(x0, y0, x1, y1):
    return db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

def hbt(canvas, size, x, y):
    """An npn13G2 at (x, y). Returns its C and B bars (Metal1), E bar (Metal2) and pSD extent."""
    device = canvas.layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(size.get("Nx", 1))})
    trans = db.Trans(db.Vector(x, y))
    canvas.cell.insert(db.CellInstArray(device.cell_index(), trans))
    bars = sorted((shape.box for shape in device.shapes(canvas.layout.layer(8, 2)).each() if shape.is_box()),
                  key=lambda rect: rect.bottom)
    emitter = device.bbox_per_layer(canvas.layout.layer(*LAYERS["Metal2"]))
    extent = device.bbox_per_layer(canvas.layout.layer(*LAYERS["pSD"]))
    return {"C": bars[-1].transformed(trans), "B": bars[0].transformed(trans), "E": emitter.transformed(trans),
            "extent": extent.transformed(trans)}


def resistor(canvas, size, trans):
    """An rppd. Returns its Metal1 terminals "1" (first node) and "2"."""
    width, length = um(size["w"] * 1e6), um(size["l"] * 1e6)
    canvas.place("rppd", {"w": f"{size['w'] * 1e6:.4g}u", "l": f"{size['l'] * 1e6:.4g}u",
                          "b": str(int(size.get("b", 0)))}, trans)
    return {"1": db.Box(20, -430, width - 20, -130).transformed(trans),
            "2": db.Box(20, length + 130, width - 20, length + 430).transformed(trans)}


def footprint(model, size):
    """Extent of a router device and its pads around its origin: left, bottom, right, top."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(size["ng"])
        active = fingers * (um(size["l"] * 1e6) + 380) + 300
        finger = um(size["w"] * 1e6) // fingers
        return -1300, -680, active + 2400, finger + 780
    if model == "npn13G2":
        return -3350, -3330, 3600, 3780
    if model == "rppd":
        width, length = um(size["w"] * 1e6), um(size["l"] * 1e6)
        return -(length + 130 + PAD), -200, 130 + PAD, max(width + 200, 620)
    if model == "cap_cmim":
        return -MIM_SPACE, -MIM_SPACE, um(size["w"] * 1e6) + MIM_SPACE, um(size["l"] * 1e6) + 3500
    raise ValueError(f"no router drawing for {model}")


def router_device(canvas, name, device, x, y, tap_top):
    """Draws one router device at origin (x, y). Returns its pads as (node index, metal, rect)."""
    nodes, model, size = device
    pads = []

    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
        fingers = int(size["ng"])
        active = fingers * (um(size["l"] * 1e6) + 380) + 300
        terminals = mos(canvas, kind, size, x, y)
        gate, source, drain = terminals["g"], terminals["s"], terminals["d"]
        tied = nodes[2] == ("vss" if kind == "nmos" else "vdd")
        if tied:
            canvas.box("Metal1", source.left, tap_top - 100, source.right, source.bottom)
        else:
            canvas.box("Metal1", x - 1300, source.bottom, source.left + 100, source.top)
            pads.append((2, "Metal1", box(x - 1300, y - 680, x - 700, y - 80)))
        canvas.box("Metal1", gate.right - 100, gate.bottom, x + active + 1200, gate.top)
        pads.append((1, "Metal1", box(x + active + 600, gate.bottom, x + active + 1200, gate.bottom + PAD)))
        middle = (drain.bottom + drain.top) // 2
        canvas.box("Metal2", drain.right - 100, drain.bottom, x + active + 2400, drain.top)
        pads.append((0, "Metal2", box(x + active + 1800, middle - 300, x + active + 2400, middle + 300)))

    elif model == "npn13G2":
        bars = hbt(canvas, size, x, y)
        collector, base, emitter = bars["C"], bars["B"], bars["E"]
        canvas.box("Metal2", emitter.right - 100, y - PAD // 2, x + 1600 + PAD, y + PAD // 2)
        pads.append((2, "Metal2", box(x + 1600, y - PAD // 2, x + 1600 + PAD, y + PAD // 2)))
        canvas.box("Metal1", x - 1900, collector.bottom, collector.left + 100, collector.top)
        if nodes[0] == nodes[1]:
            canvas.box("Metal1", x - 1900, base.bottom, base.left + 100, base.top)
            canvas.box("Metal1", x - 1900, base.bottom, x - 1300, collector.top)
            pads.append((0, "Metal1", box(x - 1900, y - 300, x - 1300, y + 300)))
        else:
            pads.append((0, "Metal1", box(x - 1900, collector.bottom, x - 1300, collector.bottom + PAD)))
            canvas.box("Metal1", base.right - 100, base.bottom, x + 3400, base.top)
            pads.append((1, "Metal1", box(x + 2800, base.top - PAD, x + 3400, base.top)))

    elif model == "rppd":
        width, length = um(size["w"] * 1e6), um(size["l"] * 1e6)
        resistor(canvas, size, db.Trans(db.Trans.R90, db.Vector(x, y)))
        top = y + max(width - 20, 620)
        pads.append((0, "Metal1", box(x + 130, y + 20, x + 130 + PAD, top)))
        pads.append((1, "Metal1", box(x - length - 130 - PAD, y + 20, x - length - 130, top)))

    elif model == "cap_cmim":
        width, length = um(size["w"] * 1e6), um(size["l"] * 1e6)
        capacitor = mim(canvas, size, db.Trans(db.Vector(x, y)))
        plate = capacitor["plus"]
        canvas.box("TopMetal1", plate.left, plate.top - PLATE_OVERLAP, plate.right, y + length + 3500)
        plus_stack = box(x, y + length + 1600, x + 3000, y + length + 3500)
        canvas.via("Metal3", "TopMetal1", plus_stack)
        minus_stack = box(x + width - 2400, y + length + 1600, x + width + 600, y + length + 3500)
        canvas.box("Metal5", minus_stack.left, capacitor["minus"].top - 100, minus_stack.right, minus_stack.top)
        canvas.via("Metal3", "Metal5", minus_stack)
        pads.append((0, "Metal3", box(x + 1200, y + length + 2250, x + 1800, y + length + 2850)))
        pads.append((1, "Metal3", box(x + width - 1200, y + length + 2250, x + width - 600, y + length + 2850)))

    else:
        raise ValueError(f"{name}: no router drawing for {model}")
    return [(nodes[index], metal, rect) for index, metal, rect in pads]


# ----------------------------------------------------------------------------
#  Channel router
# ----------------------------------------------------------------------------
# Every pad rises on a Metal3 stub to its net's Metal2 track in the channel
# above its row. A net that has tracks in more than one channel, or a pin,
# also gets a Metal4 trunk at the right, which its tracks reach.

class Router:
    def __init__(self, canvas, devices):
        self.canvas = canvas
        self.devices = devices
        self.channels = []
        self.wires = []
        self.right = 0

    def add_row(self, tap, names, x, y_floor, extra_nets=(), tracks=0):
        """Places a row with its lowest shape at y_floor. Returns the top of its channel."""
        extents = [footprint(self.devices[name][1], self.devices[name][2]) for name in names]
        lowest = min(extent[1] for extent in extents)
        y = y_floor + TAP_HEIGHT + TAP_GAP - lowest
        tap_rect = box(x, y_floor, 0, y_floor + TAP_HEIGHT)

        # devices left to right
        pads = []
        cursor = x + PAD + 2 * PAD_SPACE
        for name, extent in zip(names, extents):
            origin = cursor - extent[0]
            pads += router_device(self.canvas, name, self.devices[name], origin, y, tap_rect.top - 80)
            cursor = origin + extent[2] + PAD_SPACE
        right = cursor
        top = y + max(extent[3] for extent in extents)

        # tap along the row
        tap_rect = box(x, y_floor, right, y_floor + TAP_HEIGHT)
        net = "vss" if tap == "ptap" else "vdd"
        if tap == "ptap":
            substrate_tap(self.canvas, tap_rect)
        else:
            self.canvas.place("ntap1", {"w": f"{tap_rect.width() / 1000:.3f}u", "l": f"{TAP_HEIGHT / 1000:.3f}u"},
                              db.Trans(db.Vector(tap_rect.left, tap_rect.bottom)))
            self.canvas.box("Metal1", tap_rect.left + 80, tap_rect.bottom + 80, tap_rect.right - 80, tap_rect.top - 80)
            self.canvas.box("NWell", x - NWELL_MARGIN, tap_rect.bottom - NWELL_MARGIN, right + NWELL_MARGIN,
                            top + NWELL_MARGIN)
        pads.append((net, "Metal1", box(x + PAD_SPACE, y_floor + 200, x + PAD_SPACE + PAD, y_floor + TAP_HEIGHT - 200)))

        # tracks of the channel above
        nets = []
        for net, _, _ in pads:
            if net not in nets:
                nets.append(net)
        nets += [net for net in extra_nets if net not in nets]
        bottom = top + CHANNEL_GAP
        height = max(len(nets), tracks) * TRACK_PITCH
        tracks = {net: box(0, bottom + index * TRACK_PITCH, 0, bottom + index * TRACK_PITCH + TRACK_WIDTH)
                  for index, net in enumerate(nets)}
        self.channels.append({"pads": pads, "tracks": tracks})
        self.right = max(self.right, right)
        return bottom + height + CHANNEL_GAP

    def external(self, channel, net, metal, rect):
        """A pad outside the rows that joins a track of the given channel."""
        if net not in self.channels[channel]["tracks"]:
            raise ValueError(f"channel {channel} has no track for {net}")
        self.channels[channel]["pads"].append((net, metal, rect))

    def route(self):
        counts = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                counts[net] = counts.get(net, 0) + 1
        trunk_nets = [net for net in sorted(counts) if counts[net] > 1 or net in PIN_NETS]
        trunks = {}
        for index, net in enumerate(trunk_nets):
            left = self.right + TRUNK_GAP + index * TRUNK_PITCH
            trunks[net] = [left, None, None]

        pins = {}
        for channel in self.channels:
            for net, track in channel["tracks"].items():
                stubs = [rect for pad_net, _, rect in channel["pads"] if pad_net == net]
                if not stubs and net not in trunks:
                    raise ValueError(f"track {net} joins nothing")
                left = min([rect.left for rect in stubs] + ([trunks[net][0]] if net in trunks else []))
                right = max([rect.right for rect in stubs] + ([trunks[net][0] + TRUNK_WIDTH] if net in trunks else []))
                track = box(left, track.bottom, right, track.top)
                channel["tracks"][net] = track
                self.canvas.box("Metal2", track.left, track.bottom, track.right, track.top)
                self.wires.append((net, "Metal2", track))
                if net in trunks:
                    crossing = box(trunks[net][0], track.bottom, trunks[net][0] + TRUNK_WIDTH, track.top)
                    self.canvas.via("Metal2", "Metal4", crossing)
                    self.wires.append((net, "Metal3", crossing))
                    low, high = trunks[net][1], trunks[net][2]
                    trunks[net][1] = track.bottom if low is None else min(low, track.bottom)
                    trunks[net][2] = track.top if high is None else max(high, track.top)
                pins.setdefault(net, ("Metal2", track))

            # stubs from every pad to its track
            for net, metal, rect in channel["pads"]:
                track = channel["tracks"][net]
                if metal != "Metal3":
                    self.canvas.via(metal, "Metal3", rect)
                if metal == "Metal2":
                    self.wires.append((net, "Metal2", rect))
                stub = box(rect.left, min(rect.bottom, track.bottom), rect.right, max(rect.top, track.top))
                self.canvas.box("Metal3", stub.left, stub.bottom, stub.right, stub.top)
                self.canvas.via("Metal2", "Metal3", box(rect.left, track.bottom, rect.right, track.top))
                self.wires.append((net, "Metal3", stub))

        for net, (left, low, high) in trunks.items():
            trunk = box(left, low, left + TRUNK_WIDTH, high)
            self.canvas.box("Metal4", trunk.left, trunk.bottom, trunk.right, trunk.top)
            self.wires.append((net, "Metal4", trunk))
            pins[net] = ("Metal4", trunk)
        self.check()
        return pins

    def check(self):
        """Raises when routed metal of two nets comes closer than CHECK_SPACE."""
        for index, (net, metal, rect) in enumerate(self.wires):
            grown = rect.enlarged(CHECK_SPACE, CHECK_SPACE)
            for other_net, other_metal, other in self.wires[index + 1:]:
                if other_metal == metal and other_net != net and grown.overlaps(other):
                    raise ValueError(f"{metal} of {net} at {rect} meets {other_net} at {other}")


# ----------------------------------------------------------------------------
#  RF devices
# ----------------------------------------------------------------------------

def join(canvas, rect, metals):
    """A stacked strap that abuts another at its right end.

    Its via arrays stop short of that end, because arrays drawn for two
    abutting straps would meet closer than the cut space.
    """
    for metal in metals:
        canvas.box(metal, rect.left, rect.bottom, rect.right, rect.top)
    canvas.via(metals[0], metals[-1], box(rect.left, rect.bottom, rect.right - JOIN_CLEAR, rect.top))
    return rect


def draw_rf(canvas, devices, x, y):
    """Draws the RF devices with xq1 at (x, y).

    Returns the pin boxes, the xrb pad for iref and the free corner right
    of the emitter pin and under the collector strap.
    """
    size = {name: devices[name][2] for name in RF_PLACES}
    expected = {
        "xq1": ["collector", "base_device", "emitter_device", "vss"], "xrstop": ["base", "base_device", "vss"],
        "xre": ["emitter_device", "emitter", "vss"], "xcin": ["input", "base"], "xrf": ["base", "feedback", "vss"],
        "xrb": ["iref", "base", "vss"], "xcf": ["feedback", "collector"], "xcout": ["collector", "rfout"],
    }
    for name, nodes in expected.items():
        if devices[name][0] != nodes:
            raise ValueError(f"{CELL}: {name} is not {nodes} as drawn")

    def width(name):
        return um(size[name]["w"] * 1e6)

    def length(name):
        return um(size[name]["l"] * 1e6)

    # xq1
    q1 = hbt(canvas, size["xq1"], x, y)
    collector_bar, base_bar, emitter_bar, extent = q1["C"], q1["B"], q1["E"], q1["extent"]

    # base stopper under xq1, and the base strap under it
    stop_x = snap(base_bar.center().x - width("xrstop") / 2)
    stop_y = snap(extent.bottom - HBT_CLEAR - length("xrstop") - 610)
    stop = resistor(canvas, size["xrstop"], db.Trans(db.Vector(stop_x, stop_y)))
    canvas.box("Metal1", max(base_bar.left, stop["2"].left), stop["2"].bottom,
               min(base_bar.right, stop["2"].right), base_bar.top)
    base = strap(canvas, box(stop["1"].left, stop["1"].top - STRAP, stop["1"].right, stop["1"].top),
                 ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])

    # collector riser and strap above xq1
    collector_y = extent.top + RF_GAP
    riser = box(collector_bar.left, collector_bar.bottom, collector_bar.right, collector_y)
    for metal in ("Metal1", "Metal2"):
        canvas.box(metal, riser.left, riser.bottom, riser.right, riser.top)
    canvas.via("Metal1", "Metal2", riser)

    # xre beside xq1, emitter column on its left
    column_left = collector_bar.right + EMITTER_CLEAR
    resistor_x = column_left + STRAP - 130 + 430
    emitter_top = collector_y - RF_GAP
    emitter_resistor = resistor(canvas, size["xre"], db.Trans(db.Trans.R270, db.Vector(resistor_x, emitter_top)))
    column = strap(canvas, box(column_left, emitter_top - width("xre"), emitter_resistor["1"].right, emitter_top),
                   ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
    emitter_pin = strap(canvas, box(emitter_resistor["2"].left, column.bottom, emitter_resistor["2"].left + STRAP,
                                    column.top), ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
    emitter_strap = box(emitter_bar.left - RF_GAP, base.top + RF_GAP, column.left, emitter_top)
    join(canvas, emitter_strap, ["Metal3", "Metal4", "Metal5"])
    canvas.via("Metal2", "Metal3", emitter_bar)

    # xcin left of xq1, bottom plate on the base strap
    input_right = base.left - SIDE_WIDTH * 3 - MIM_CLEAR
    input_x = snap(input_right - 600 - width("xcin"))
    input_y = snap(base.top - 600 - length("xcin"))
    input_cap = mim(canvas, size["xcin"], db.Trans(db.Vector(input_x, input_y)))
    link = box(input_cap["minus"].right + 500, base.bottom, base.left, base.top)
    join(canvas, link, ["Metal3", "Metal4", "Metal5"])
    canvas.box("Metal5", input_cap["minus"].right - 500, base.bottom, link.left + 100, base.top)

    # xrf above the link and xrb under it, base ends on one landing
    feedback_left = snap(input_cap["minus"].right + MIM_CLEAR + 1500)
    feedback_resistor = resistor(canvas, size["xrf"], db.Trans(db.Vector(feedback_left, base.top + 1500 + 430)))
    feed_x = snap(feedback_left + 500)
    feed_y = snap(base.bottom - 1500 - 430 - length("xrb"))
    feed = resistor(canvas, size["xrb"], db.Trans(db.Vector(feed_x, feed_y)))
    upper, lower = feedback_resistor["1"], feed["2"]
    landing = box(min(upper.left, lower.left) - 300, base.bottom + 500, max(upper.right, lower.right) + 300,
                  base.top - 500)
    canvas.box("Metal1", upper.left, landing.bottom, upper.right, upper.top)
    canvas.box("Metal1", lower.left, lower.bottom, lower.right, landing.top)
    canvas.via("Metal1", "Metal3", landing)
    end = feed["1"]
    iref = box(end.left - 70, end.top - PAD, end.left - 70 + PAD, end.top)
    canvas.box("Metal1", iref.left, iref.bottom, iref.right, end.top)

    # feedback pad up to TopMetal1, under the left edge of xcf
    end = feedback_resistor["2"]
    pad = box(end.left - 1500, end.bottom, end.right + 1500, end.top + 3500)
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    canvas.via("Metal1", "TopMetal1", pad)

    # xcf on the collector strap, xcout beyond it
    feedback_x = snap(pad.left + 20)
    feedback_y = snap(collector_y + STRAP + 500)
    feedback_cap = mim(canvas, size["xcf"], db.Trans(db.Vector(feedback_x, feedback_y)))
    canvas.box("TopMetal1", pad.left, pad.bottom, pad.right, feedback_cap["plus"].bottom + PLATE_OVERLAP)
    via_left = feedback_cap["minus"].right + MIM_CLEAR
    output_x = snap(via_left + MIM_CLEAR)
    output_y = snap(collector_y + STRAP + 2500)
    output_cap = mim(canvas, size["xcout"], db.Trans(db.Vector(output_x, output_y)))
    collector = strap(canvas, box(collector_bar.left, collector_y, via_left + TOP_VIA_LENGTH, collector_y + STRAP),
                      ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
    strap(canvas, box(via_left, collector.bottom, via_left + TOP_VIA_LENGTH, collector.top), ["Metal5", "TopMetal1"])
    plate = output_cap["plus"]
    canvas.box("TopMetal1", via_left, collector.bottom, plate.right, collector.top)
    canvas.box("TopMetal1", plate.left, collector.bottom, plate.right, plate.bottom + PLATE_OVERLAP)
    output = output_cap["minus"]
    rfout = box(output.right - 500, output.center().y - STRAP // 2, output.right + PIN_LENGTH,
                output.center().y + STRAP // 2)
    canvas.box("Metal5", rfout.left, rfout.bottom, rfout.right, rfout.top)

    input_plate = input_cap["plus"]
    pins = {
        "input": ("TopMetal1", box(input_plate.left, input_plate.top - STRAP, input_plate.left + PIN_LENGTH,
                                   input_plate.top)),
        "collector": ("TopMetal1", box(output_cap["plus"].right - PIN_LENGTH, collector.bottom,
                                       output_cap["plus"].right, collector.top)),
        "emitter": ("Metal5", emitter_pin),
        "rfout": ("Metal5", box(output.right, rfout.bottom, rfout.right, rfout.top)),
    }
    corner = box(emitter_pin.right + ROUTER_GAP, emitter_pin.bottom, output.right, collector.bottom - RF_GAP)
    return pins, iref, corner


# ----------------------------------------------------------------------------
#  Core
# ----------------------------------------------------------------------------

def draw_amp(layout, path=None):
    ports, devices = read_devices(CELL, path)
    placed = set(RF_PLACES) | {name for _, names in ROWS + [MIRROR_ROW] for name in names}
    if sorted(placed) != sorted(devices):
        missing, extra = sorted(set(devices) - placed), sorted(placed - set(devices))
        raise ValueError(f"{CELL}: not placed {missing}, placed but not in the schematic {extra}")
    cell = layout.create_cell(CELL)
    canvas = Canvas(layout, cell)

    # rows from the bottom up
    router = Router(canvas, devices)
    array_tracks = max(len({node for name in ROWS[row][1] for node in devices[name][0]}) for row in ARRAY_ROWS)
    floor = 0
    for index, (tap, names) in enumerate(ROWS):
        extra = ("iref",) if index == len(ROWS) - 1 else ()
        floor = router.add_row(tap, names, 0, floor, extra, array_tracks if index in ARRAY_ROWS else 0)

    # RF devices above the rows, found by a trial drawing
    trial = db.Layout()
    trial.dbu = layout.dbu
    trial_canvas = Canvas(trial, trial.create_cell("trial"))
    draw_rf(trial_canvas, devices, 0, 0)
    reach = trial_canvas.cell.bbox()
    x, y = snap(-reach.left), snap(floor + ROUTER_GAP - reach.bottom)
    pins, iref, corner = draw_rf(canvas, devices, x, y)
    router.external(len(ROWS) - 1, "iref", "Metal1", iref)

    # mirror row in the corner right of xre, its channel under the collector strap
    trial_router = Router(Canvas(trial, trial.create_cell("rows")), devices)
    height = trial_router.add_row(*MIRROR_ROW, 0, 0)
    router.add_row(*MIRROR_ROW, corner.left, corner.top - height)

    pins.update({net: pin for net, pin in router.route().items() if net in PIN_NETS})
    canvas.pins(CELL, ports, pins)
    return cell
