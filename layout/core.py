"""WILCA core layout"""

import math
import os
import sys

import klayout.db as db

NETLIST = "circuits/delay_line.sp"
BIAS_NETLIST = "circuits/bias.sp"


def netlist_sizes(path):
    """Return {instance: {parameter: value in um}} of the w, l and ng of every device of a netlist."""
    scale = {"u": 1.0, "n": 1e-3}
    sizes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or not words[0].startswith("X"):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0]] = {key: float(values[key][:-1]) * scale[values[key][-1]] if key in "wl"
                               else float(values[key]) for key in ("w", "l", "ng") if key in values}
    return sizes


# Delay line devices, as the netlist sizes them
SIZES = netlist_sizes(NETLIST)
UNIT_NMOS = (SIZES["XNgate0_0"]["w"], SIZES["XNgate0_0"]["l"])
UNIT_PMOS = (SIZES["XPgate0_0"]["w"], SIZES["XPgate0_0"]["l"])
DUMMY_NMOS = (SIZES["XNdummy0_0"]["w"], SIZES["XNdummy0_0"]["l"])
DUMMY_PMOS = (SIZES["XPdummy0_0"]["w"], SIZES["XPdummy0_0"]["l"])
DRIVER_NMOS = (SIZES["XNinvert0"]["w"], SIZES["XNinvert0"]["l"])
DRIVER_PMOS = (SIZES["XPinvert0"]["w"], SIZES["XPinvert0"]["l"])
SWITCH_NMOS = (SIZES["XNswitch"]["w"], SIZES["XNswitch"]["l"], int(SIZES["XNswitch"]["ng"]))

# Unit cap, lengthened to the kit's smallest MIM area of 1.30 um2 (MIM.f), which LVS takes within 1 percent
UNIT_CAP = (SIZES["XCunit0_0"]["w"],
            max(SIZES["XCunit0_0"]["l"], round(math.ceil(1.30 / SIZES["XCunit0_0"]["w"] / 0.005) * 0.005, 3)))

# Starving mirror order, left to right: A is line 0, B is line 1, d the bias diode, m its copy
# Each letter is a pair of fingers, so each half of the row holds half of each line's fingers.
MIRROR_PAIRS = int(SIZES["XNstarve"]["ng"]) // 4
MIRROR_ORDER = "AB" * MIRROR_PAIRS + "dm" + "BA" * MIRROR_PAIRS
MIRROR_FINGER = round(SIZES["XNstarve"]["w"] / SIZES["XNstarve"]["ng"], 3)
DIODE = netlist_sizes(BIAS_NETLIST)["XNdiode"]
DIODE_FINGER = DIODE["w"]

# Row shape of each kind of device as (fingers, finger width, length), p being a line's power-down pull-down
ROW_SHAPES = {
    "A": (2, MIRROR_FINGER, SIZES["XNstarve"]["l"]),
    "B": (2, MIRROR_FINGER, SIZES["XNstarve"]["l"]),
    "d": (1, DIODE_FINGER, DIODE["l"]),
    "m": (1, DIODE_FINGER, DIODE["l"]),
    "p": (int(SIZES["XNpowerdown"]["ng"]), round(SIZES["XNpowerdown"]["w"] / SIZES["XNpowerdown"]["ng"], 3),
          SIZES["XNpowerdown"]["l"]),
}

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OUTPUT = "build/layout/core.gds"
PICTURE = "doc/core_layout.png"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA = (125, 0)

# Rows of transistors
VSS_RAIL = (0.0, 0.5)
NMOS_TOP = 3.0
PMOS_BOTTOM = 4.6
NMOS_BAR = NMOS_TOP - 0.15
PMOS_BAR = PMOS_BOTTOM + 0.15
GATE_Y = 3.8
NMOS_GATE_Y = 3.33
PMOS_GATE_Y = 4.27
PIN_Y = -6.0
PLATE_Y = 7.95
GRID = 0.005

# Core channel below the lines
TRACKS = {"TRK": -6.6, "VSS": -8.1, "VDD": -8.6, "PD": -9.1}
LABEL_Y = -10.5

# Mirror row under the channel, its tail tracks just above it
# Each tail track runs only across the row, and its drops are short, since each edge begins by charging the tail.
MIRROR_TOP = -12.0
TAIL_TRACKS = {"near": -10.2, "far": -11.0}
MIRROR_Y = MIRROR_TOP - 1.0 - MIRROR_FINGER
BIAS_TRACKS = {net: MIRROR_Y - 0.8 - 0.5 * index for index, net in enumerate(("PD", "power_up", "IBIAS", "VBN", "VBP"))}
BIAS_Y = MIRROR_Y - 14.0


def snap(value):
    """Round a cut's centre to 10 nm, so that the edges of the cut and of its pads fall on the 5 nm grid."""
    return round(value / 0.01) * 0.01


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, level, points, width=0.2):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, level, x, y, pad=0.29):
        x, y = snap(x), snap(y)
        self.box(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y, 0.42 if low < level or high > level + 1 else 0.29)

    def contact(self, x, y):
        x, y = snap(x), snap(y)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(METAL[1], x - 0.18, y - 0.145, x + 0.18, y + 0.145)

    def label(self, level, text, x, y):
        x, y = snap(x), snap(y)
        self.box((METAL[level][0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layout.layer(METAL[level][0], 25)).insert(db.DText(text, x, y))

    def place(self, child, x, y, mirror=False):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))


class Device:
    """A kit PCell placed with its top (NMOS) or bottom (PMOS) edge on the row line."""

    cache = {}

    @staticmethod
    def pcell(layout, kind, w, l, ng=1):
        """The kit's PCell variant and its Activ box, made once for each size."""
        key = (kind, round(w, 4), round(l, 4), ng)
        if key not in Device.cache:
            cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng})
            Device.cache[key] = cell, db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
        return Device.cache[key]

    def __init__(self, sheet, kind, x, w, l, ng=1, edge=None):
        layout = sheet.layout
        pcell, activ = Device.pcell(layout, kind, w, l, ng)
        edge = (NMOS_TOP if kind == "nmos" else PMOS_BOTTOM) if edge is None else edge
        self.dx = x - activ.left
        self.dy = edge - (activ.top if kind == "nmos" else activ.bottom)
        sheet.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(self.dx, self.dy))))
        self.sheet, self.kind, self.ng = sheet, kind, ng
        self.activ = activ.moved(db.DVector(self.dx, self.dy))
        self.strips = self.boxes(pcell, METAL[1])
        self.polys = self.boxes(pcell, POLY)
        self.inner = self.activ.top if kind == "nmos" else self.activ.bottom
        self.sign = 1 if kind == "nmos" else -1

    def boxes(self, pcell, layer):
        """The PCell's shapes on one layer, merged, as boxes in place from left to right."""
        region = db.Region(pcell.begin_shapes_rec(self.sheet.layout.layer(*layer))).merged()
        moved = (polygon.bbox().to_dtype(self.sheet.layout.dbu).moved(db.DVector(self.dx, self.dy)) for polygon in region.each())
        return sorted(moved, key=lambda box: box.left)

    def x(self, index):
        return self.strips[index].center().x

    def to_rail(self, indices, rail_y):
        for index in indices:
            strip = self.strips[index]
            self.sheet.box(METAL[1], strip.left, strip.bottom, strip.right, rail_y) if self.kind == "pmos" else \
                self.sheet.box(METAL[1], strip.left, rail_y, strip.right, strip.top)

    def bar(self, indices, y, reach=()):
        xs = [self.x(index) for index in indices]
        for index, x in zip(indices, xs):
            self.sheet.via(1, x, y)
            strip = self.strips[index]
            if strip.height() < 0.45:
                reach_y = strip.bottom - 0.3 if self.kind == "nmos" else strip.top + 0.3
                self.sheet.box(METAL[1], strip.left, reach_y, strip.right, y)
        ends = (min(xs + list(reach)), max(xs + list(reach)))
        if ends[1] - ends[0] < 0.6 and not reach:
            ends = (ends[0] - 0.3, ends[1] + 0.3) if self.kind == "nmos" else (ends[0], ends[1] + 0.6)
        self.sheet.wire(2, [(ends[0], y), (ends[1], y)])

    def gate(self, contact_x, contact_y):
        """Join every finger in a poly bar on the row's inner side and contact it at (contact_x, contact_y)."""
        near = self.polys[0].top if self.kind == "nmos" else self.polys[0].bottom
        far = self.inner + self.sign * 0.48
        left = min(self.polys[0].left, contact_x - 0.15)
        right = max(self.polys[-1].right, contact_x + 0.15)
        self.sheet.box(POLY, left, near, right, far)
        self.sheet.box(POLY, contact_x - 0.15, near, contact_x + 0.15, contact_y)
        self.sheet.contact(contact_x, contact_y)


def rails(sheet, x1, x2, vdd_rail):
    """Draw both rails with their substrate and well ties, and the well and implant of the PMOS row."""
    sheet.box(METAL[1], x1, VSS_RAIL[0], x2, VSS_RAIL[1])
    sheet.box(METAL[1], x1, vdd_rail[0], x2, vdd_rail[1])
    for rail, implant in ((VSS_RAIL, True), (vdd_rail, False)):
        middle = (rail[0] + rail[1]) / 2
        sheet.box(ACTIV, x1 + 0.4, middle - 0.15, x2 - 0.4, middle + 0.15)
        if implant:
            sheet.box(PSD, x1, middle - 0.25, x2, middle + 0.25)
        x = x1 + 0.6
        while x < x2 - 0.6:
            sheet.box(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
            x += 0.5
    sheet.box(NWELL, x1, PMOS_BOTTOM - 0.31, x2, vdd_rail[1] + 0.3)
    sheet.box(PSD, x1, PMOS_BOTTOM - 0.3, x2, vdd_rail[0] - 0.3)


def inverter(sheet, x, nmos, pmos, vdd_rail):
    """A column of one NMOS under one PMOS with a common gate contacted on its left. Returns (devices, gate x, output x)."""
    gate_x = x
    n = Device(sheet, "nmos", x + 0.5, *nmos)
    p = Device(sheet, "pmos", x + 0.5, *pmos)
    out_x = max(n.activ.right, p.activ.right) + 0.4
    for device, rail_y, bar_y in ((n, VSS_RAIL[1], NMOS_BAR), (p, vdd_rail[0], PMOS_BAR)):
        device.to_rail(range(0, device.ng + 1, 2), rail_y)
        device.bar(range(1, device.ng + 1, 2), bar_y, [out_x])
    sheet.wire(2, [(out_x, NMOS_BAR), (out_x, PMOS_BAR)])
    n.gate(gate_x, GATE_Y)
    p.gate(gate_x, GATE_Y)
    sheet.via(1, gate_x, GATE_Y)
    return (n, p), gate_x, out_x


# Delay line

def trim_order():
    """Bank of each unit position: bank 4 at odd places, 3 at twice odd, and so on, so that every bank is centred."""
    order = []
    for place in range(1, 32):
        zeros = (place & -place).bit_length() - 1
        order.append(4 - zeros)
    return order


def delay_line(layout):
    sheet = Sheet(layout, "delay_line")
    vdd_rail = (6.7, 7.2)

    # Input buffer
    _, trk_x, drive_x = inverter(sheet, 0.5, (1.5, 0.13, 2), (3.0, 0.13, 2), vdd_rail)
    sheet.wire(2, [(trk_x, GATE_Y), (trk_x, PIN_Y)])
    pins = {"TRK": trk_x}

    # Starved stage
    gate_x = drive_x + 0.7
    nswitch = Device(sheet, "nmos", gate_x + 0.5, SWITCH_NMOS[0], SWITCH_NMOS[1], SWITCH_NMOS[2])
    pcharge = Device(sheet, "pmos", gate_x + 0.5, 1.0, 0.13, 1)
    nswitch.gate(gate_x, GATE_Y)
    pcharge.gate(gate_x, GATE_Y)
    sheet.via(1, gate_x, GATE_Y)
    sheet.wire(2, [(drive_x, GATE_Y), (gate_x, GATE_Y)])
    tail_y = nswitch.activ.bottom + 0.4
    nswitch.bar(list(range(0, SWITCH_NMOS[2] + 1, 2)), tail_y)
    sheet.wire(2, [(nswitch.x(0), tail_y), (nswitch.x(0), PIN_Y)])
    pins["tail"] = nswitch.x(0)
    nswitch.bar(list(range(1, SWITCH_NMOS[2] + 1, 2)), NMOS_BAR)
    pcharge.to_rail([0], vdd_rail[0])
    pcharge.bar([1], PMOS_BAR)
    sheet.via(2, nswitch.x(1), NMOS_BAR)
    sheet.via(2, pcharge.x(1), PMOS_BAR)
    ramp_start = nswitch.x(1)
    join_x = nswitch.activ.right + 0.5
    sheet.wire(3, [(join_x, NMOS_BAR), (join_x, PMOS_BAR)])

    # Trim units
    order = trim_order()
    first = nswitch.activ.right + 1.5
    tracks = {}
    for bank in range(5):
        tracks[f"select{bank}"] = -0.8 - 0.5 * (2 * bank)
        tracks[f"deselect{bank}"] = -0.8 - 0.5 * (2 * bank + 1)
    # Widen the unit pitch past the caps' 3.3 um only where the unit gates need it
    probe = Sheet(layout, "unit_probe")
    pitch = max(3.3, trim_unit(probe, 0.0, 0, tracks, vdd_rail)[1] + 0.4)
    layout.delete_cell(probe.cell.cell_index())
    places = [None] + order + [None]
    for index, bank in enumerate(places):
        plate_offset, _ = trim_unit(sheet, first + index * pitch, bank, tracks, vdd_rail)
    last = first + len(places) * pitch
    cap_sheet(sheet, first, len(places), pitch, plate_offset, last + 0.1)

    # Bank drivers
    x = last + 0.8
    for bank in range(5):
        copies = 2 ** bank
        nmos = (DRIVER_NMOS[0] * copies, DRIVER_NMOS[1], copies)
        pmos = (DRIVER_PMOS[0] * copies, DRIVER_PMOS[1], copies)
        _, trim_x, deselect_x = inverter(sheet, x, nmos, pmos, vdd_rail)
        sheet.wire(2, [(trim_x, GATE_Y), (trim_x, PIN_Y)])
        pins[f"TRIM{bank}"] = trim_x
        sheet.wire(2, [(deselect_x, PMOS_BAR), (deselect_x, tracks[f"deselect{bank}"])])
        sheet.via(2, deselect_x, tracks[f"deselect{bank}"])
        _, buffer_x, select_x = inverter(sheet, deselect_x + 0.7, nmos, pmos, vdd_rail)
        sheet.wire(2, [(deselect_x, GATE_Y), (buffer_x, GATE_Y)])
        sheet.wire(2, [(select_x, PMOS_BAR), (select_x, tracks[f"select{bank}"])])
        sheet.via(2, select_x, tracks[f"select{bank}"])
        x = select_x + 0.7
    for y in tracks.values():
        sheet.wire(3, [(first, y), (x - 0.6, y)])

    # Shield the select tracks on a Metal3 track at VSS, tied to the rail at both ends
    # Without it the ramp coupled 1.5 fF to the track nearest the rail, which was select0.
    shield_y = -0.3
    sheet.wire(3, [(first - 0.5, shield_y), (x - 0.6, shield_y)])
    for tie_x in (first - 0.5, last + 0.1):
        sheet.via(1, tie_x, sum(VSS_RAIL) / 2)
        sheet.wire(2, [(tie_x, sum(VSS_RAIL) / 2), (tie_x, shield_y)])
        sheet.via(2, tie_x, shield_y)

    # Output buffer
    _, ramp_x, sharp_x = inverter(sheet, x + 0.3, (0.8, 0.13, 1), (2.4, 0.13, 2), vdd_rail)
    sheet.wire(2, [(ramp_x, GATE_Y), (ramp_x, PMOS_BAR)])
    sheet.via(2, ramp_x, PMOS_BAR)

    # Ramp over the units on both bars, and over the bank drivers along the VDD rail
    # The drivers' select and deselect outputs lie on Metal2 under both bars, where the ramp would kick them.
    jog_x = last + 0.45
    for y in (NMOS_BAR, PMOS_BAR):
        sheet.wire(3, [(ramp_start, y), (jog_x, y)])
    ramp_y = sum(vdd_rail) / 2
    sheet.wire(3, [(jog_x, NMOS_BAR), (jog_x, ramp_y), (ramp_x, ramp_y), (ramp_x, PMOS_BAR)])
    _, sharp_gate_x, trkd_x = inverter(sheet, sharp_x + 0.7, (3.0, 0.13, 2), (6.0, 0.13, 4), vdd_rail)
    sheet.wire(2, [(sharp_x, GATE_Y), (sharp_gate_x, GATE_Y)])
    sheet.wire(2, [(trkd_x, NMOS_BAR), (trkd_x, PIN_Y)])
    pins["TRKD"] = trkd_x
    end = trkd_x + 0.6

    # Rails and supply pins
    rails(sheet, -1.6, end, vdd_rail)
    sheet.via(1, -0.5, 0.25)
    sheet.wire(2, [(-0.5, 0.25), (-0.5, PIN_Y)])
    sheet.via(1, -1.1, sum(vdd_rail) / 2)
    sheet.wire(2, [(-1.1, sum(vdd_rail) / 2), (-1.1, PIN_Y)])
    pins["VSS"], pins["VDD"] = -0.5, -1.1
    return sheet.cell, pins, end, vdd_rail


def trim_unit(sheet, x, bank, tracks, vdd_rail):
    """One trim unit, a transmission gate to its cap beside a dummy gate, or a dummy unit tied off when bank is None.
    Returns the offset of the plate column from x and the unit's width."""
    ngate = Device(sheet, "nmos", x + 0.3, *UNIT_NMOS)
    pgate = Device(sheet, "pmos", x + 0.3, *UNIT_PMOS)
    plate_x = ngate.x(0)
    select_x = plate_x + 0.55
    ramp_x = max(select_x + 0.5, ngate.x(1), pgate.x(1))
    deselect_x = ramp_x + 0.55

    # Place the dummy gates so that their far strips line up with the spare column
    reach = [device.x(1) - device.activ.left for device in (ngate, pgate)]
    spare_x = max(deselect_x + 0.51, ngate.activ.right + 0.35 + reach[0], pgate.activ.right + 0.35 + reach[1])
    ndummy = Device(sheet, "nmos", spare_x - reach[0], *DUMMY_NMOS)
    pdummy = Device(sheet, "pmos", spare_x - reach[1], *DUMMY_PMOS)

    # Gate contacts
    for device, gate_y in ((ngate, NMOS_GATE_Y), (pgate, PMOS_GATE_Y), (ndummy, NMOS_GATE_Y), (pdummy, PMOS_GATE_Y)):
        device.gate(device.polys[0].center().x, gate_y)
    a_gate, b_gate = ngate.polys[0].center().x, ndummy.polys[0].center().x
    for gate_y in (NMOS_GATE_Y, PMOS_GATE_Y):
        sheet.box(METAL[1], a_gate - 0.13, gate_y - 0.145, select_x + 0.145, gate_y + 0.145)
        sheet.box(METAL[1], deselect_x - 0.145, gate_y - 0.145, b_gate + 0.13, gate_y + 0.145)
    for gate_x, gate_y in ((select_x, NMOS_GATE_Y), (select_x, PMOS_GATE_Y), (deselect_x, NMOS_GATE_Y)):
        sheet.via(1, gate_x, gate_y)

    # Ramp links between the two devices of each row
    for left, right, y in ((ngate, ndummy, NMOS_BAR), (pgate, pdummy, PMOS_BAR)):
        sheet.box(METAL[1], left.strips[1].left, y - 0.13, right.strips[0].right, y + 0.13)
    for column in (plate_x, spare_x):
        sheet.via(1, column, NMOS_BAR)
        sheet.via(1, column, PMOS_BAR)
        sheet.box(METAL[1], column - 0.08, NMOS_BAR - 0.4, column + 0.08, NMOS_BAR)
        sheet.box(METAL[1], column - 0.08, PMOS_BAR, column + 0.08, PMOS_BAR + 0.4)

    if bank is not None:
        # Cross select on Metal1 and deselect on Metal2
        sheet.wire(1, [(select_x, NMOS_GATE_Y), (ramp_x, NMOS_GATE_Y), (ramp_x, PMOS_GATE_Y), (b_gate, PMOS_GATE_Y)], 0.26)
        sheet.wire(2, [(deselect_x, NMOS_GATE_Y), (deselect_x, 3.85), (select_x, 3.85), (select_x, PMOS_GATE_Y)])
        sheet.box(METAL[2], select_x - 0.145, 3.75, select_x + 0.145, PMOS_GATE_Y)
        for column, net in ((select_x, "select"), (deselect_x, "deselect")):
            track = tracks[f"{net}{bank}"]
            sheet.wire(2, [(column, NMOS_GATE_Y), (column, track)])
            sheet.via(2, column, track)
        for y in (NMOS_BAR, PMOS_BAR):
            sheet.via(1, ramp_x, y)
            sheet.via(2, ramp_x, y)
            sheet.box(METAL[2], ramp_x - 0.145, y - 0.26, ramp_x + 0.145, y + 0.26)
        sheet.wire(2, [(plate_x, NMOS_BAR), (plate_x, PLATE_Y)])
        sheet.stack(2, 5, plate_x, PLATE_Y)
        sheet.wire(2, [(spare_x, NMOS_BAR), (spare_x, PMOS_BAR)])
    else:
        # Tie the NMOS side to VSS and the PMOS side to VDD
        vss_y, vdd_y = sum(VSS_RAIL) / 2, sum(vdd_rail) / 2
        sheet.via(1, deselect_x, PMOS_GATE_Y)
        for column in (plate_x, select_x, deselect_x, spare_x):
            gate = column in (select_x, deselect_x)
            sheet.wire(2, [(column, NMOS_GATE_Y if gate else NMOS_BAR), (column, vss_y)])
            sheet.via(1, column, vss_y)
            sheet.wire(2, [(column, PMOS_GATE_Y if gate else PMOS_BAR), (column, vdd_y)])
            sheet.via(1, column, vdd_y)
        sheet.box(METAL[1], ramp_x - 0.13, VSS_RAIL[1], ramp_x + 0.13, NMOS_BAR)
        sheet.box(METAL[1], ramp_x - 0.13, PMOS_BAR, ramp_x + 0.13, vdd_rail[0])
    return plate_x - x, max(ndummy.activ.right, pdummy.activ.right) - x



def cap_sheet(sheet, first, count, pitch, plate_offset, vss_x):
    """Unit caps on one Metal5 sheet at VSS, each top plate lifted from its unit's plate column."""
    layout = sheet.layout
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT_CAP[0]:.4g}u", "l": f"{UNIT_CAP[1]:.4g}u"})
    mim = db.Region(cap.begin_shapes_rec(layout.layer(36, 0))).bbox().to_dtype(layout.dbu)
    island = (PLATE_Y - 0.31, PLATE_Y + 0.31)
    sheet_bottom = island[1] + 0.3
    mim_bottom = sheet_bottom + 0.6
    for index in range(count):
        plate_x = first + index * pitch + plate_offset
        sheet.place(cap, plate_x - mim.center().x, mim_bottom - mim.bottom)
        sheet.box(METAL[5], plate_x - 0.31, island[0], plate_x + 0.31, island[1])
        sheet.box(TOPVIA, plate_x - 0.21, PLATE_Y - 0.21, plate_x + 0.21, PLATE_Y + 0.21)
        sheet.box(METAL[6], plate_x - 0.82, PLATE_Y - 0.63, plate_x + 0.82, mim_bottom + mim.height() + 0.06)
        if index in (0, count - 1):
            sheet.box(METAL[5], plate_x - 0.31, island[1], plate_x + 0.31, sheet_bottom)
    left = first + plate_offset - mim.width() / 2 - 0.6
    right = max(first + (count - 1) * pitch + plate_offset + mim.width() / 2 + 0.6, vss_x + 0.3)
    sheet.box(METAL[5], left, sheet_bottom, right, mim_bottom + mim.height() + 0.6)
    sheet.stack(2, 5, vss_x, sheet_bottom + 0.4)
    sheet.wire(2, [(vss_x, sheet_bottom + 0.4), (vss_x, sum(VSS_RAIL) / 2)])
    sheet.via(1, vss_x, sum(VSS_RAIL) / 2)


# Phase generator

PHASE_CELLS = {
    # name: (kit cell, {pin: net})
    "XCLKSG": ("sg13g2_inv_2", {"Y": "CLKSG", "A": "clks_n"}),
    "XCLKSI": ("sg13g2_inv_1", {"Y": "clks_in", "A": "clks_n"}),
    "XCLKSB": ("sg13g2_nor2_1", {"Y": "clks_n", "A": "CLKS", "B": "PD"}),
    "XSTATE": ("sg13g2_dfrbp_1", {"Q": "state", "Q_N": "state_n", "CLK": "clks_in", "D": "state_n", "RESET_B": "reset_n"}),
    "XDELAY0": ("sg13g2_dlygate4sd1_1", {"X": "state_late", "A": "state"}),
    "XTRK0": ("sg13g2_nor3_2", {"Y": "TRK0", "A": "state_late", "B": "PD", "C": "CLKS"}),
    "XTRK1": ("sg13g2_nor3_2", {"Y": "TRK1", "A": "state_late_n", "B": "PD", "C": "CLKS"}),
    "XDELAY1": ("sg13g2_dlygate4sd1_1", {"X": "state_late_n", "A": "state_n"}),
    "XPHASE": ("sg13g2_dfrbp_1", {"Q_N": "PHASE", "CLK": "clks_n", "D": "state", "RESET_B": "reset_n"}),
    "XRESET": ("sg13g2_nor2b_1", {"Y": "reset_n", "A": "PD", "B_N": "RST_N"}),
    "XPDB": ("sg13g2_inv_1", {"Y": "power_up", "A": "PD"}),
    "XCLKBB": ("sg13g2_nand2_1", {"Y": "clkb_n", "A": "CLKB", "B": "power_up"}),
    "XCLKBG": ("sg13g2_inv_2", {"Y": "CLKBG", "A": "clkb_n"}),
}
LEFT_CELLS = ["XCLKSG", "XCLKSI", "XCLKSB", "XSTATE", "XDELAY0", "XTRK0"]
RIGHT_CELLS = ["XTRK1", "XDELAY1", "XPHASE", "XRESET", "XPDB", "XCLKBB", "XCLKBG"]
DOWN_NETS = {"TRK0", "TRK1", "PD"}
UPPER_TRACK = 4.7
LOWER_TRACK = -1.0


def kit_pins(layout, cell):
    """{pin: Metal1 box in um} of a kit cell, from its pin shapes and their texts."""
    pins = {}
    shapes = db.Region(cell.shapes(layout.layer(8, 2)))
    for text in cell.shapes(layout.layer(8, 25)).each():
        point = text.text.trans.disp
        for polygon in shapes.each():
            if polygon.bbox().contains(db.Point(point.x, point.y)):
                pins[text.text.string] = polygon.bbox().to_dtype(layout.dbu)
    return pins


def phase_gen(core, layout):
    """Place the kit cells in one row centred on x = 0 and route them on Metal2 stubs and Metal3 tracks."""
    stubs, widths = {}, {}
    for side, names in ((-1, LEFT_CELLS[::-1]), (1, RIGHT_CELLS)):
        x = 0.0
        for name in names:
            kit, nets = PHASE_CELLS[name]
            cell = layout.cell(kit)
            width = kit_pins(layout, cell)["VSS"].right
            origin = x if side > 0 else -x
            core.place(cell, origin, 0.0, mirror=side < 0)
            for pin, box in kit_pins(layout, cell).items():
                if pin not in nets:
                    continue
                left, right = (origin + box.left, origin + box.right) if side > 0 else (origin - box.right, origin - box.left)
                if box.height() > box.width():
                    point = ((left + right) / 2, box.top - 0.15 if nets[pin] not in DOWN_NETS else box.bottom + 0.15)
                else:
                    point = ((left + right) / 2, (box.bottom + box.top) / 2)
                stubs.setdefault(nets[pin], []).append((snap(point[0]), snap(point[1])))
            x += width
        widths[side] = x

    # Assign tracks by left edge, reusing a track whose last net ends well before
    upper, lower = [], []
    placed = {}
    for net in sorted(stubs, key=lambda net: min(px for px, _ in stubs[net])):
        xs = [px for px, _ in stubs[net]]
        if net in ("TRK0", "TRK1"):
            continue
        if max(xs) - min(xs) < 0.6:
            xs += [min(xs) - 0.3, max(xs) + 0.3]
        rows = lower if net in DOWN_NETS else upper
        for index, end in enumerate(rows):
            if end < min(xs) - 0.8:
                rows[index] = max(xs)
                break
        else:
            index = len(rows)
            rows.append(max(xs))
        y = LOWER_TRACK - 0.5 * index if net in DOWN_NETS else UPPER_TRACK + 0.5 * index
        placed[net] = (y, min(xs), max(xs))
        for px, py in stubs[net]:
            core.box(CUT[1], px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            core.wire(2, [(px, py), (px, y)])
            core.box(METAL[2], px - 0.1, py - 0.145, px + 0.1, py + 0.145)
            core.via(2, px, y)
        core.wire(3, [(min(xs), y), (max(xs), y)])
    for net in ("TRK0", "TRK1"):
        px, py = stubs[net][0]
        core.box(CUT[1], px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        core.box(METAL[2], px - 0.1, py - 0.145, px + 0.1, py + 0.145)
        core.wire(2, [(px, py), (px, TRACKS["TRK"])])
        core.via(2, px, TRACKS["TRK"])
        placed[net] = (TRACKS["TRK"], px, px)
    return placed, widths


# Starving mirrors

def tail_track(line, x):
    """Track of a line's tail at x: line 0 takes the near track left of the axis and line 1 right of it."""
    return TAIL_TRACKS["near"] if (x < 0) != bool(line) else TAIL_TRACKS["far"]


def mirror_row(core):
    """Both lines' starving mirrors, the bias diode and its copy in one interdigitated row, with each line's
    power-down pull-down in the place of a dummy at its end of the row. Returns the row's half width and the
    distance from the axis of the pull-downs' stubs to the PD track."""
    y0 = MIRROR_Y
    units = "p" + MIRROR_ORDER + "p"
    shapes = [ROW_SHAPES[kind] for kind in units]
    widths = [Device.pcell(core.layout, "nmos", finger * count, length, count)[1].width() for count, finger, length in shapes]
    total = sum(widths) + 0.34 * (len(units) - 1)
    x = -total / 2
    rail = (y0 + VSS_RAIL[0], y0 + VSS_RAIL[1])
    stub_reach = total / 2 + 0.5
    top = MIRROR_TOP
    gate_y = top + 0.33
    line = []
    for kind, (fingers, finger, length) in zip(units, shapes):
        device = Device(core, "nmos", x, finger * fingers, length, fingers, edge=top)
        sources = [0] if fingers == 1 else [0, 2]
        device.to_rail(sources, rail[1])
        contact_x = (device.polys[0].center().x + device.polys[-1].center().x) / 2
        device.gate(contact_x, gate_y)
        drain_x = device.x(1)
        if kind == "p":
            stub_x = math.copysign(stub_reach, contact_x)
            core.box(METAL[1], min(contact_x, stub_x) - 0.145, gate_y - 0.145, max(contact_x, stub_x) + 0.145, gate_y + 0.145)
            core.via(1, stub_x, gate_y)
            core.wire(2, [(stub_x, gate_y), (stub_x, BIAS_TRACKS["PD"])])
            core.via(2, stub_x, BIAS_TRACKS["PD"])
        elif kind == "d":
            core.box(METAL[1], contact_x - 0.145, gate_y - 0.145, drain_x + 0.08, gate_y + 0.145)
            core.box(METAL[1], drain_x - 0.08, top - 0.1, drain_x + 0.08, gate_y)
            diode = device
        else:
            line.append(contact_x)
        drain_y = top - 0.25
        core.via(1, drain_x, drain_y)
        if kind in "ABp":
            track = tail_track(kind == "B", drain_x) if kind != "p" else TAIL_TRACKS["near"]
            core.wire(2, [(drain_x, drain_y), (drain_x, track)])
            core.via(2, drain_x, track)
        elif kind in "dm":
            track = BIAS_TRACKS["IBIAS" if kind == "d" else "VBP"]
            core.wire(2, [(drain_x, drain_y), (drain_x, track)])
            core.via(2, drain_x, track)
        x = device.activ.right + 0.34

    # Gate line on Metal1, bridged over the diode on Metal2
    left = [cx for cx in line if cx < diode.activ.left]
    right = [cx for cx in line if cx > diode.activ.right]
    bridge = (diode.activ.left - 0.6, diode.activ.right + 0.6)
    core.box(METAL[1], min(left) - 0.145, gate_y - 0.145, bridge[0] + 0.145, gate_y + 0.145)
    core.box(METAL[1], bridge[1] - 0.145, gate_y - 0.145, max(right) + 0.145, gate_y + 0.145)
    for bx in bridge:
        core.via(1, bx, gate_y)
    core.wire(2, [(bridge[0], gate_y), (bridge[1], gate_y)])
    core.wire(2, [(bridge[0], gate_y), (bridge[0], BIAS_TRACKS["VBN"])])
    core.via(2, bridge[0], BIAS_TRACKS["VBN"])

    # Rail, substrate ties and its supply stub
    x1, x2 = -total / 2 - 1.0, total / 2 + 1.0
    core.box(METAL[1], x1, rail[0], x2, rail[1])
    middle = (rail[0] + rail[1]) / 2
    core.box(ACTIV, x1 + 0.1, middle - 0.15, x2 - 0.1, middle + 0.15)
    core.box(PSD, x1, middle - 0.25, x2, middle + 0.25)
    cx = x1 + 0.3
    while cx < x2 - 0.3:
        core.box(CONT, cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
        cx += 0.5
    for sx in (x1 + 1.4, x2 - 1.4):
        core.via(1, sx, middle)
        core.wire(2, [(sx, middle), (sx, TRACKS["VSS"])])
        core.via(2, sx, TRACKS["VSS"])
    return x2, stub_reach


# Bias block

def split_column(core, x, nmos, pmos):
    """An NMOS under a PMOS with their own gates: the PMOS gate contact at x, the NMOS one at x + 0.5."""
    n = Device(core, "nmos", x + 1.5, *nmos)
    p = Device(core, "pmos", x + 1.5, *pmos)
    n.gate(x + 0.5, NMOS_GATE_Y)
    p.gate(x, PMOS_GATE_Y)
    core.via(1, x + 0.5, NMOS_GATE_Y)
    core.via(1, x, PMOS_GATE_Y)
    return n, p


def up(core, x, y, net):
    core.wire(2, [(x, y), (x, BIAS_TRACKS[net])])
    core.via(2, x, BIAS_TRACKS[net])


def bias(core, x0):
    """The bias block in one row whose rails sit at BIAS_Y, its nets on Metal3 tracks above it."""
    vdd_rail = (9.1, 9.6)
    sheet = Sheet(core.layout, "bias")

    # Power-down inverter
    _, pd_x, out_x = inverter(sheet, 0.5, (0.15, 0.13, 1), (0.3, 0.13, 1), vdd_rail)
    stubs = [(pd_x, GATE_Y, "PD"), (out_x, PMOS_BAR, "power_up")]

    # Mirror gate switch
    x = out_x + 0.7
    n, p = split_column(sheet, x, (2.0, 0.13, 2), (4.0, 0.13, 2))
    stubs += [(x, PMOS_GATE_Y, "PD"), (x + 0.5, NMOS_GATE_Y, "power_up")]
    vbn_x, ibias_x = x + 1.0, max(n.activ.right, p.activ.right) + 0.5
    n.bar([0, 2], n.activ.bottom + 0.3, [vbn_x])
    p.bar([0, 2], PMOS_BAR, [vbn_x])
    n.bar([1], NMOS_BAR, [ibias_x])
    p.bar([1], p.activ.top - 0.3, [ibias_x])
    sheet.wire(2, [(vbn_x, n.activ.bottom + 0.3), (vbn_x, PMOS_BAR)])
    sheet.wire(2, [(ibias_x, NMOS_BAR), (ibias_x, p.activ.top - 0.3)])
    stubs += [(vbn_x, PMOS_BAR, "VBN"), (ibias_x, p.activ.top - 0.3, "IBIAS")]

    # Clamp and preamplifier release
    x = ibias_x + 0.7
    n, p = split_column(sheet, x, (0.5, 0.13, 1), (0.5, 0.13, 1))
    stubs += [(x, PMOS_GATE_Y, "power_up"), (x + 0.5, NMOS_GATE_Y, "PD")]
    n.to_rail([0], VSS_RAIL[1])
    p.to_rail([0], vdd_rail[0])
    vbp_x = max(n.activ.right, p.activ.right) + 0.5
    vbn2_x = vbp_x + 0.5
    p.bar([1], PMOS_BAR, [vbp_x])
    n.bar([1], NMOS_BAR, [vbn2_x])
    stubs += [(vbp_x, PMOS_BAR, "VBP"), (vbn2_x, NMOS_BAR, "VBN")]

    # Preamplifier bias diode
    gate_x = vbn2_x + 0.6
    diode = Device(sheet, "pmos", gate_x + 0.6, 48.0, 3.0, 12)
    diode.gate(gate_x, PMOS_GATE_Y)
    sheet.via(1, gate_x, PMOS_GATE_Y)
    diode.to_rail(range(0, 13, 2), vdd_rail[0])
    drain_x = diode.activ.right + 0.5
    diode.bar(range(1, 13, 2), PMOS_BAR, [drain_x])
    stubs += [(gate_x, PMOS_GATE_Y, "VBP"), (drain_x, PMOS_BAR, "VBP")]
    end = drain_x + 0.6

    # Diode node cap
    cap = core.layout.create_cell("cmim", "SG13_dev", {"w": "8u", "l": "8u"})
    cap_x = end + 1.0
    sheet.place(cap, cap_x, 1.0)
    sheet.box(METAL[6], cap_x + 2.0, 1.0 + 4.0, cap_x + 6.0, 1.0 + 10.3)
    island_y = 1.0 + 9.6
    sheet.box(METAL[5], cap_x + 3.69, island_y - 0.31, cap_x + 4.31, island_y + 0.31)
    sheet.box(TOPVIA, cap_x + 3.79, island_y - 0.21, cap_x + 4.21, island_y + 0.21)
    sheet.stack(2, 5, cap_x + 4.0, island_y)
    stubs.append((cap_x + 4.0, island_y, "IBIAS"))
    sheet.stack(2, 5, cap_x - 0.3, 1.5)
    sheet.wire(2, [(cap_x - 0.3, 1.5), (cap_x - 0.3, 0.25)])
    sheet.via(1, cap_x - 0.3, 0.25)
    end = cap_x + 8.0 + 1.0

    rails(sheet, 0.0, end, vdd_rail)
    core.place(sheet.cell, x0 - end / 2, BIAS_Y)
    shift = x0 - end / 2
    for sx, sy, net in stubs:
        up(core, sx + shift, sy + BIAS_Y, net)
    for net, y in BIAS_TRACKS.items():
        xs = [sx + shift for sx, _, name in stubs if name == net]
        core.wire(3, [(min(xs + [shift - 2.0]), y), (max(xs + [shift + end + 2.0]), y)])
    return shift, vdd_rail


# Core

def core_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    core = Sheet(layout, "core")

    # Blocks
    line, pins, line_end, line_rail = delay_line(layout)
    placed, widths = phase_gen(core, layout)
    half = max(widths.values())
    offset = half + 4.0
    core.place(line, offset, 0.0)
    core.place(line, -offset, 0.0, mirror=True)
    mirror_half, stub_reach = mirror_row(core)
    bias_x, bias_rail = bias(core, 0.0)
    width = offset + line_end + 1.0

    def pin(channel, name):
        return offset + pins[name] if channel else -offset - pins[name]

    def drop(x, y):
        core.wire(2, [(x, PIN_Y), (x, y)])
        core.via(2, x, y)

    # Lines to the channel
    for channel in (0, 1):
        side = 1 if channel else -1
        trk_x = pin(channel, "TRK")
        drop(trk_x, TRACKS["TRK"])
        core.wire(3, [(placed[f"TRK{channel}"][1], TRACKS["TRK"]), (trk_x, TRACKS["TRK"])])
        drop(pin(channel, "tail"), TAIL_TRACKS["near"])
        drop(pin(channel, "VSS"), TRACKS["VSS"])
        drop(pin(channel, "VDD"), TRACKS["VDD"])
        for bank in range(5):
            trim_x = pin(channel, f"TRIM{bank}")
            if channel:
                core.wire(2, [(trim_x, PIN_Y), (trim_x, LABEL_Y)])
                core.label(2, f"TRIM1_{bank}", trim_x, LABEL_Y)
            else:
                drop(trim_x, TRACKS["VDD" if bank == 4 else "VSS"])
        trkd_x = pin(channel, "TRKD")
        core.wire(2, [(trkd_x, PIN_Y), (trkd_x, LABEL_Y)])
        core.label(2, f"TRKD{channel}", trkd_x, LABEL_Y)
    for net in ("VSS", "VDD"):
        core.wire(3, [(-width, TRACKS[net]), (width, TRACKS[net])])

    # Tail tracks, which change places under the axis so that each line's tail sees the same wiring
    for side in (-1, 1):
        for y in (TAIL_TRACKS["near"], TAIL_TRACKS["far"]):
            reach = max(offset + pins["tail"], mirror_half) if y == TAIL_TRACKS["near"] else mirror_half
            core.wire(3, [(side * reach, y), (side * 0.6, y)])
    core.via(3, -0.6, TAIL_TRACKS["near"])
    core.via(3, 0.6, TAIL_TRACKS["far"])
    core.wire(4, [(-0.6, TAIL_TRACKS["near"]), (0.6, TAIL_TRACKS["near"]), (0.6, TAIL_TRACKS["far"])])
    core.wire(3, [(-0.6, TAIL_TRACKS["far"]), (0.0, TAIL_TRACKS["far"]), (0.0, TAIL_TRACKS["near"]), (0.6, TAIL_TRACKS["near"])])

    # Phase generator rails joined to the lines' rails
    line_vdd = line_rail[0] + 0.25
    for side in (-1, 1):
        core.box(METAL[1], side * (widths[side] - 0.5), -0.22, side * (offset - 1.5), 0.22)
        core.box(METAL[1], side * (widths[side] - 0.5), 3.56, side * (half + 1.3), 4.0)
        core.box(METAL[1], side * (half + 0.7), line_rail[0], side * (offset - 1.5), line_rail[1])
        core.via(1, side * (half + 1.0), 3.78)
        core.via(1, side * (half + 1.0), line_vdd)
        core.wire(2, [(side * (half + 1.0), 3.78), (side * (half + 1.0), line_vdd)])

    # Power-down input down to the bias block, on a track that reaches both pull-downs' stubs at the row's ends
    pd_y = placed["PD"][0]
    core.wire(2, [(0.0, pd_y), (0.0, TRACKS["PD"])])
    core.via(2, 0.0, pd_y)
    core.via(2, 0.0, TRACKS["PD"])
    pd_x = min(-mirror_half, pin(0, "VSS"), pin(0, "VDD")) - 1.0
    core.wire(3, [(0.0, TRACKS["PD"]), (pd_x, TRACKS["PD"])])
    core.via(2, pd_x, TRACKS["PD"])
    core.wire(2, [(pd_x, TRACKS["PD"]), (pd_x, BIAS_TRACKS["PD"])])
    core.via(2, pd_x, BIAS_TRACKS["PD"])
    core.wire(3, [(pd_x, BIAS_TRACKS["PD"]), (max(bias_x, stub_reach), BIAS_TRACKS["PD"])])

    # Bias block supplies, on the drops of line 0's own supplies
    for net, rail in (("VSS", VSS_RAIL), ("VDD", bias_rail)):
        x = pin(0, net)
        middle = BIAS_Y + sum(rail) / 2
        core.box(METAL[1], x - 0.2, BIAS_Y + rail[0], bias_x + 0.1, BIAS_Y + rail[1])
        core.via(1, x, middle)
        core.wire(2, [(x, middle), (x, TRACKS[net])])
        core.via(2, x, TRACKS[net])

    # Port labels
    for net in ("CLKS", "CLKB", "RST_N", "PHASE", "CLKSG", "CLKBG", "PD"):
        y, x1, x2 = placed[net]
        core.label(3, net, (x1 + x2) / 2, y)
    for net in ("IBIAS", "VBP"):
        core.label(3, net, bias_x - 1.0, BIAS_TRACKS[net])
    for net in ("VSS", "VDD"):
        core.label(3, net, -width + 0.5, TRACKS[net])

    # Keep only the core and the cells under it
    for cell in list(layout.top_cells()):
        if cell.name != "core":
            cell.prune_cell()
    return layout, core.cell


def picture(cell, path):
    """Write a small overview of the layout with the kit's layer colours."""
    import klayout.lay as lay
    box = cell.dbbox()
    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = 2000
    view.save_image(path, width, int(width * (box.height() + 4.0) / (box.width() + 4.0)))


def main():
    sys.modules["pya"] = db
    python = os.path.join(PDK, "libs.tech/klayout/python")
    sys.path += [python, os.path.join(python, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

    print("drawing the core")
    layout, cell = core_layout()
    box = cell.dbbox()
    print(f"core is {box.width():.1f} um by {box.height():.1f} um, {box.area():.0f} um2")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")
    if "--picture" in sys.argv:
        picture(cell, PICTURE)
        print(f"wrote {PICTURE}")


if __name__ == "__main__":
    main()
