import os

import pya

OUTPUT = os.environ.get("PUMP_BIAS_GDS", "build/gds/pump_bias.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pump_bias")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(name, y, x0, x1, width):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vline(name, x, y0, y1, width):
    box(name, x - width / 2, y0, x + width / 2, y1)


def pad(name, x, y, width, height=None):
    height = width if height is None else height
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(name, text, x, y, width, height=None):
    pad(name, x, y, width, height)
    top.shapes(layer(name)).insert(pya.DText(text, pya.DTrans(x, y)))


# VIAS AND CONTACTS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def vias(x, y, first, last, size=0.4):
    # Pads of 0.4 um keep a lone Metal2 to Metal4 pad above its minimum area.
    # On a 0.3 um track or column a pad of the line's width leaves no notch.
    for level in range(first, last):
        pad(f"Via{level}", x, y, 0.19)
        pad(METALS[level - 1], x, y, 0.31 if level == 1 else size)
        pad(METALS[level], x, y, size)


def poly_contact(x, y):
    pad("Cont", x, y, 0.16)
    pad("GatPoly", x, y, 0.3)
    pad("Metal1", x, y, 0.31)


# FLOOR PLAN
WIDTH = 125.0
STRAP_VSS = 0.5
STRAP_VDD = WIDTH - 0.5
X_START = 2.0
RAIL = 1.2
TRACK_PITCH = 0.8
COLUMN_PITCH = 0.8


# DEVICES
# A device is placed by the lower left corner of its PCell. Its strips are
# read back from the PCell, and its gate fingers are joined by a poly bar
# above the active area with one contact beyond the last strip.

class Device:
    def __init__(self, kind, width, length, fingers, x, y):
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        if cell is None:
            raise RuntimeError(f"no PCell {kind}")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        metal = []
        shapes = cell.begin_shapes_rec(layer("Metal1"))
        while not shapes.at_end():
            metal.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        poly = cell.dbbox_per_layer(layer("GatPoly"))
        self.strips = sorted({round(x + strip.center().x, 3) for strip in metal})
        self.strip_top = y + max(strip.top for strip in metal)
        self.strip_bottom = y + min(strip.bottom for strip in metal)
        self.gate_x = self.strips[-1] + 0.5
        bar = y + poly.top
        box("GatPoly", x + poly.left, bar, self.gate_x + 0.15, bar + 0.38)
        self.gate_y = bar + 0.23
        poly_contact(self.gate_x, self.gate_y)
        self.top = bar + 0.38
        self.right = self.gate_x + 0.6


class Resistor:
    # rppd turned to lie along x, contacts at both ends
    def __init__(self, length, x, y):
        cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length:g}u", "b": "0"})
        if cell is None:
            raise RuntimeError("no PCell rppd")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x + length + 0.61, y + 0.18)))
        self.strips = [x + 0.33, x + length + 0.89]
        self.strip_top = y + 0.18 + 0.48
        self.top = y + 0.18 + 0.7
        self.right = x + length + 1.22 + 0.6


# ROWS
# Each row has its rail at the bottom (vss under NMOS and resistors, vdd
# under PMOS), the devices above it and a channel of Metal2 tracks above
# them for the nets of the row's strips and gates. A strip or gate on the
# rail's own net drops to the rail on Metal1.

rows = []


def draw_row(y, kind, items, lanes):
    rail_net = "vdd" if kind == "pmos" else "vss"
    rail_top = y + RAIL
    base = y + RAIL + 0.8
    x = X_START
    pins = []
    device_top = base
    for item in items:
        if item[0] == "gap":
            x += item[1]
            continue
        if item[0] == "at":
            if x > item[1]:
                raise RuntimeError(f"row reaches {x:.2f} um, past {item[1]} um")
            x = item[1]
            continue
        if item[0] == "res":
            _, length, nets = item
            device = Resistor(length, x, base)
            gate = None
        else:
            _, width, length, fingers, gate, nets = item
            device = Device(kind, width, length, fingers, x, base)
        if len(nets) != len(device.strips):
            raise RuntimeError(f"{item}: {len(device.strips)} strips")
        for net, strip in zip(nets, device.strips):
            if net == rail_net:
                vline("Metal1", strip, rail_top - 0.1, device.strip_bottom + 0.1, 0.16)
            else:
                pins.append((net, strip, device.strip_top - 0.1))
        if gate == rail_net:
            vline("Metal1", device.gate_x, rail_top - 0.1, device.gate_y, 0.16)
        elif gate is not None:
            pins.append((gate, device.gate_x, device.gate_y))
        device_top = max(device_top, device.top)
        x = device.right

    # Rail with its taps
    box("Metal1", 0.1, y, WIDTH - 0.1, rail_top)
    box("Activ", 0.4, y + 0.2, WIDTH - 0.4, y + 1.0)
    for index in range(int((WIDTH - 1.0) / 0.5)):
        pad("Cont", 0.58 + index * 0.5, y + 0.6, 0.16)
    if kind == "pmos":
        box("pSD", X_START - 0.4, base - 0.4, x, device_top + 0.1)
    else:
        box("pSD", 0.2, y + 0.1, WIDTH - 0.2, y + 1.1)
    strap = STRAP_VDD if kind == "pmos" else STRAP_VSS
    for offset in (-0.3, 0.3):
        vias(strap, y + 0.6 + offset, 1, 2, size=0.31)

    # Tracks, one lane a net, or shared by nets in separate parts of the row
    pin_nets = {net for net, _, _ in pins}
    lane_nets = {net for lane in lanes for net in lane}
    if pin_nets != lane_nets:
        raise RuntimeError(f"row at {y:.2f} um: lanes differ from pins in {sorted(pin_nets ^ lane_nets)}")
    channel = device_top + 0.6
    tracks = {net: channel + index * TRACK_PITCH for index, lane in enumerate(lanes) for net in lane}
    for net, px, py in pins:
        vline("Metal1", px, py, tracks[net], 0.16)
        vias(px, tracks[net], 1, 2, size=0.3)
    row = {"kind": kind, "y": y, "well_top": device_top + 0.3, "tracks": tracks, "pins": pins}
    rows.append(row)
    return channel + len(lanes) * TRACK_PITCH + 0.5


def mos(width, length, gate, *nets, fingers=1):
    return ("mos", width, length, fingers, gate, list(nets))


def dummy(width, length, rail):
    return ("mos", width, length, 1, rail, [rail, rail])


def ota(prefix, inp, inn, out, ntail, ptail, vcn):
    # Input pairs interdigitated between dummies, as halves that LVS merges
    # back into the schematic's sizes. Each mirror keeps its one finger, so
    # the diode of two currents sits between its two copies. Mirrors split
    # into unit fingers moved the ota offset by 5.6 mV at ss_cold, because
    # the narrow-width effect of the single fingers is part of its balance.
    na, nb, pc, pd = (f"{prefix}_{name}" for name in ("na", "nb", "pc", "pd"))
    sink, pc_low, pd_low, da_low = (f"{prefix}_{name}" for name in ("sink", "pc_low", "pd_low", "da_low"))
    nmos_row = [
        dummy(1.5, 2, "vss"),
        mos(1.5, 2, inp, na, ntail), mos(1.5, 2, inn, nb, ntail),
        mos(1.5, 2, inn, ntail, nb), mos(1.5, 2, inp, ntail, na),
        dummy(1.5, 2, "vss"),
        mos(1, 0.5, vcn, na, da_low), mos(2, 0.5, vcn, pc, pc_low),
        mos(1, 0.5, vcn, pd, pd_low), mos(4, 0.5, vcn, out, sink),
        dummy(0.5, 1, "vss"),
        mos(0.5, 1, pd, da_low, "vss"), mos(1, 1, pc, "vss", pc_low), mos(0.5, 1, pd, pd_low, "vss"),
        dummy(0.5, 1, "vss"),
        mos(2, 1, pc, "vss", sink, "vss", fingers=2),
    ]
    pmos_row = [
        dummy(8, 2, "vdd"),
        mos(8, 2, inp, pc, ptail), mos(8, 2, inn, pd, ptail),
        mos(8, 2, inn, ptail, pd), mos(8, 2, inp, ptail, pc),
        dummy(8, 2, "vdd"),
        ("gap", 3.0),
        dummy(1, 1, "vdd"),
        mos(2, 1, na, na, "vdd"), mos(1, 1, nb, "vdd", nb), mos(1, 1, nb, pc, "vdd"),
        dummy(1, 1, "vdd"),
        mos(4, 1, na, "vdd", out, "vdd", fingers=2),
    ]
    return nmos_row, pmos_row


# The dump half of the cell is on the left and the replica half on the
# right, under XCbp and XCfollow. Each ota sits under its own bias lines.
REP_X = 63.0
dump_n, dump_p = ota("dump_ota", "dump_sense", "vctrl", "dump_out", "dump_ntail", "dump_ptail", "dump_vcn")
rep_n, rep_p = ota("rep_ota", "r", "c1", "rep_out", "rep_ntail", "rep_ptail", "rep_vcn")
ROW_OTA_N = dump_n + [("at", REP_X)] + rep_n
ROW_OTA_P = dump_p + [("at", REP_X)] + rep_p

# PMOS: bias lines, dump source and copy, clamp, start-up, power-down.
# XPstart is drawn as two halves of 5 um, so that it does not set the
# height of the row and lengthen every strip in it.
source_strips = ["vdd", "dump"] * 4 + ["vdd"]
ROW_BIAS_P = [
    mos(4, 2, "dump_vbp", "dump_ptail", "vdd"),
    mos(1, 2, "dump_vbp", "dump_vbp", "vdd"),
    mos(1, 2, "dump_vbp", "dump_vbn", "vdd"),
    mos(1, 2, "dump_vbp", "dump_vcn", "vdd"),
    mos(0.5, 0.13, "en", "dump_vbp", "vdd"),
    ("gap", 1.0),
    mos(1, 0.5, "dump_copy", "dump_copy", "vdd"),
    mos(1, 0.5, "dump_copy", "dump_src", "vdd"),
    mos(0.15, 0.25, "dump_src", "dump_src", "vdd"),
    mos(16, 0.25, "dump_src", *source_strips, fingers=8),
    mos(0.5, 0.13, "en", "dump_src", "vdd"),
    mos(1, 0.25, "clamp_a", "clamp_a", "vdd"),
    mos(0.5, 0.25, "clamp_g", "clamp_g", "clamp_a"),
    mos(2, 0.25, "clamp_g", "dump_src", "vss"),
    mos(0.5, 0.13, "en", "clamp_g", "vdd"),
    ("gap", 1.0),
    mos(0.6, 0.13, "en", "sleep", "vdd"),
    ("at", REP_X),
    mos(2, 2, "rep_vbp", "rep_ptail", "vdd"),
    mos(4, 2, "rep_vbp", "rep_vbp", "vdd"),
    mos(0.5, 0.13, "en", "rep_vbp", "vdd"),
    mos(4, 2, "rep_vbp", "rep_vbn", "vdd"),
    mos(4, 2, "rep_vbp", "rep_vcn", "vdd"),
    ("gap", 1.0),
    mos(4, 2, "vbp", "start", "vdd"),
    mos(5, 0.5, "start", "vbp", "vss"),
    mos(5, 0.5, "start", "vss", "vbp"),
    mos(0.5, 0.13, "en", "start", "vdd"),
    mos(1, 0.13, "en", "vbp", "vdd"),
]

# Long NMOS: ota tails, bias legs on vbn, the dump sink and its copy, and
# the power-down switches of both bias lines
sink_strips = ["vss", "dump"] * 5 + ["vss"]
ROW_LEGS = [
    mos(2, 5, "dump_vbn", "dump_ntail", "vss"),
    mos(0.5, 5, "dump_vbn", "dump_vbn", "vss"),
    mos(0.25, 4, "dump_vcn", "dump_vcn", "vss"),
    mos(0.5, 5, "vbn", "dump_bp_leg", "vss"),
    mos(3, 5, "vbn", "dump_ref_leg", "vss"),
    mos(0.25, 5, "vbn", "clamp_leg", "vss"),
    mos(0.3, 0.13, "sleep", "dump_vbn", "vss"),
    mos(0.3, 0.13, "sleep", "dump_vcn", "vss"),
    mos(1, 0.13, "en", "dump_vbp", "dump_bp_leg"),
    mos(1, 0.13, "en", "dump_src", "dump_ref_leg"),
    mos(0.5, 0.13, "en", "clamp_g", "clamp_leg"),
    mos(0.3, 0.13, "sleep", "dump_out", "vss"),
    mos(1, 0.5, "dump_out", "dump_copy", "vss"),
    mos(20, 0.5, "dump_out", *sink_strips, fingers=10),
    ("at", REP_X + 4.0),
    mos(2, 0.13, "en", "rep_vbp", "rep_bp_leg"),
    mos(2, 5, "vbn", "rep_bp_leg", "vss"),
    mos(2, 5, "rep_vbn", "rep_vbn", "vss"),
    mos(0.3, 0.13, "sleep", "rep_vbn", "vss"),
    mos(1, 6.5, "rep_vbn", "start", "vss"),
    mos(1, 5, "rep_vbn", "rep_ntail", "vss"),
    mos(1, 4, "rep_vcn", "rep_vcn", "vss"),
    mos(0.3, 0.13, "sleep", "rep_vcn", "vss"),
    mos(0.3, 0.13, "sleep", "c1", "discharge_c1"),
    mos(0.3, 0.13, "sleep", "discharge_c1", "vss"),
]

# Resistors, with the sleep inverter's NMOS and the vctrl discharge
ROW_RESISTORS = [
    ("res", 10, ["ibias", "vbn"]),
    ("res", 4, ["dump", "dump_sense"]),
    ("res", 10, ["dump_comp", "dump_out"]),
    mos(0.3, 0.13, "en", "sleep", "vss"),
    mos(0.3, 0.13, "sleep", "vctrl", "discharge_vctrl"),
    mos(0.3, 0.13, "sleep", "discharge_vctrl", "vss"),
    ("at", REP_X),
    ("res", 50, ["r", "follow"]),
    ("res", 4, ["rep_out", "vbp"]),
]

# LANES
# Channel tracks from the devices up, one list a lane. Nets of the two halves
# share a lane where their tracks stay apart. start and the replica bias
# lines take the lanes nearest their devices, because wiring on them slows
# the wake from power-down (about 3.5 ns per fF on start at tt).
LANES_OTA_N = [
    ["rep_vcn"],
    ["dump_ota_na", "rep_ota_na"],
    ["dump_ntail", "rep_ntail"],
    ["dump_sense", "r"],
    ["dump_ota_nb", "rep_ota_nb"],
    ["vctrl", "c1"],
    ["dump_ota_da_low", "rep_ota_da_low"],
    ["dump_vcn", "rep_ota_pc"],
    ["dump_ota_pc", "rep_ota_pc_low"],
    ["dump_ota_pc_low", "rep_ota_pd"],
    ["dump_ota_pd", "rep_ota_pd_low"],
    ["dump_ota_pd_low", "rep_out"],
    ["dump_out", "rep_ota_sink"],
    ["dump_ota_sink"],
]

LANES_OTA_P = [
    ["dump_ota_pc", "rep_ota_pc"],
    ["dump_ptail", "rep_ptail"],
    ["dump_sense", "r"],
    ["dump_ota_pd", "rep_ota_pd"],
    ["vctrl", "c1"],
    ["dump_ota_na", "rep_ota_na"],
    ["dump_ota_nb", "rep_ota_nb"],
    ["dump_out", "rep_out"],
]

LANES_BIAS_P = [
    ["rep_vbp"],
    ["rep_vbn"],
    ["rep_vcn"],
    ["start"],
    ["en"],
    ["vss"],
    ["dump_ptail", "rep_ptail"],
    ["dump_vbp", "vbp"],
    ["dump_vbn"],
    ["dump_vcn"],
    ["dump_copy"],
    ["dump_src"],
    ["dump"],
    ["clamp_a"],
    ["clamp_g"],
    ["sleep"],
]

LANES_LEGS = [
    ["rep_vbp"],
    ["rep_vbn"],
    ["start"],
    ["rep_vcn"],
    ["vbn"],
    ["sleep"],
    ["en"],
    ["dump_ntail", "rep_bp_leg"],
    ["dump_vbn", "rep_ntail"],
    ["dump_vcn", "c1"],
    ["dump_bp_leg", "discharge_c1"],
    ["dump_ref_leg"],
    ["clamp_leg"],
    ["dump_vbp"],
    ["dump_src"],
    ["clamp_g"],
    ["dump_out"],
    ["dump_copy"],
    ["dump"],
]

LANES_RESISTORS = [
    ["ibias", "r"],
    ["vbn", "follow"],
    ["dump", "rep_out"],
    ["dump_sense", "vbp"],
    ["dump_comp"],
    ["dump_out"],
    ["sleep"],
    ["en"],
    ["vctrl"],
    ["discharge_vctrl"],
]

# Otas at the bottom, then the bias rows, so that the ports at the top
# edge cross no ota.
y = 0.0
for kind, items, lanes in (("nmos", ROW_OTA_N, LANES_OTA_N), ("pmos", ROW_OTA_P, LANES_OTA_P),
                           ("pmos", ROW_BIAS_P, LANES_BIAS_P), ("nmos", ROW_LEGS, LANES_LEGS),
                           ("nmos", ROW_RESISTORS, LANES_RESISTORS)):
    y = draw_row(y, kind, items, lanes)
HEIGHT = max(106.0, y + 0.5)

# Wells over the PMOS rows, joined where two PMOS rows meet
for index, row in enumerate(rows):
    if row["kind"] != "pmos":
        continue
    upper = rows[index + 1] if index + 1 < len(rows) else None
    well_top = upper["y"] + RAIL + 0.3 if upper and upper["kind"] == "pmos" else row["well_top"]
    box("NWell", 0.0, row["y"] - 0.3, WIDTH, well_top)


# CAPACITORS
# MIM between Metal5 (bottom plate, second terminal) and TopMetal1 (top
# plate, first terminal). Each bottom plate sits on the low-impedance net.

def mim(size, x, y):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size:g}u", "l": f"{size:g}u"})
    if cell is None:
        raise RuntimeError("no PCell cmim")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return (x, y, size)


def top_plate(cap, x, y, drop=True):
    # TopMetal1 from the plate to a TopVia1 beside the capacitor
    cx, cy, size = cap
    if y > cy + size:
        box("TopMetal1", x - 1.0, cy + size - 1.0, x + 1.0, y + 1.0)
    else:
        box("TopMetal1", x - 1.0, cy + 1.0, x + 1.0, y - 1.0)
    pad("TopVia1", x, y, 0.42)
    pad("Metal5", x, y, 1.2)
    if drop:
        vias(x, y, 3, 5)


# XCdump and XCfollow along the bottom, the three small ones along the top.
# The top plates land on Metal5 in the gap between the two rows.
C_DUMP = mim(61, 1.5, 1.5)
C_FOLLOW = mim(58, 65.5, 1.5)
C_BN = mim(30, 1.5, HEIGHT - 31.5)
C_DUMP_COMP = mim(26, 34.0, HEIGHT - 27.5)
C_BP = mim(37, 86.5, HEIGHT - 38.5)

# Net ends that fix a column's x: plates and top-plate landings
FIXED = {
    "follow": (75.0, 63.0), "vbn": (16.0, HEIGHT - 37.0), "dump_comp": (50.0, HEIGHT - 33.0),
    "vbp": (105.0, HEIGHT - 42.5), "dump": (45.0, HEIGHT - 14.0), "c1": (120.0, 30.0),
}
top_plate(C_FOLLOW, *FIXED["follow"])
top_plate(C_BN, *FIXED["vbn"])
top_plate(C_DUMP_COMP, *FIXED["dump_comp"])
top_plate(C_BP, *FIXED["vbp"])
vias(*FIXED["dump"], 3, 5)
vias(*FIXED["c1"], 3, 5)

# dump: XCdump's top plate lands on a Metal5 tab of XCdump_comp's bottom plate
top_plate(C_DUMP, 40.0, 66.0, drop=False)
box("Metal5", 39.0, 65.4, 41.0, HEIGHT - 27.5)

# Bottom plates on the supply straps, through Metal5 tabs
for cap, strap, y in ((C_DUMP, STRAP_VSS, 30.0), (C_BN, STRAP_VSS, HEIGHT - 15.0), (C_BP, STRAP_VDD, HEIGHT - 20.0)):
    vias(strap, y, 2, 5)
    cx = cap[0] if strap < WIDTH / 2 else cap[0] + cap[2]
    box("Metal5", strap, y - 0.5, cx, y + 0.5)


# COLUMNS
# A net on more than one channel, on a capacitor or at a port gets one
# Metal3 column, joined to each of its tracks by a Via2. Ports run on to
# the top edge.
PORTS = ["en", "ibias", "vbn", "vbp", "r", "dump", "vctrl", "c1"]

net_rows = {}
for row in rows:
    for net in row["tracks"]:
        net_rows.setdefault(net, []).append(row)

# Metal3 column of each net that is not fixed by a plate
COLUMNS = {
    "ibias": 2.4, "dump_ptail": 9.6, "dump_ntail": 10.4, "dump_vbn": 13.6, "dump_sense": 14.4,
    "dump_vbp": 16.8, "vctrl": 17.6, "dump_ota_nb": 24.8, "dump_ota_na": 25.6, "dump_vcn": 26.4,
    "dump_ota_pd": 27.2, "dump_ota_pc": 28.8, "dump_copy": 28.8, "dump_src": 31.2, "clamp_g": 40,
    "dump_out": 44, "en": 52, "sleep": 62.4, "rep_vbp": 69.6, "rep_ptail": 71.2, "r": 72.8,
    "rep_ntail": 76.8, "rep_vbn": 83.2, "rep_ota_pd": 84.8, "start": 84.8, "rep_ota_na": 86.4,
    "rep_ota_nb": 88, "rep_ota_pc": 90.4, "rep_vcn": 92.8, "rep_out": 103.2,
}
COLUMNS.update({net: place[0] for net, place in FIXED.items()})

column_x = {}
for net, x in COLUMNS.items():
    ys = [row["tracks"][net] for row in net_rows[net]]
    if net in FIXED:
        ys.append(FIXED[net][1])
    if net in PORTS:
        ys.append(HEIGHT)
    y0, y1 = min(ys), max(ys)
    column_x[net] = x
    vline("Metal3", x, y0 - 0.2, y1 if net in PORTS else y1 + 0.2, 0.3)
    for row in net_rows[net]:
        vias(x, row["tracks"][net], 2, 3, size=0.3)
    if net in PORTS:
        label("Metal3.pin", net, x, HEIGHT - 0.3, 0.3, 0.6)

# Tracks, from the column or the supply strap to the farthest pin
for row in rows:
    spans = []
    for net, y in row["tracks"].items():
        xs = [px for name, px, _ in row["pins"] if name == net]
        if net == "vss":
            xs.append(STRAP_VSS)
        elif net == "vdd":
            xs.append(STRAP_VDD)
        elif net in column_x:
            xs.append(column_x[net])
        x0, x1 = min(xs) - 0.155, max(xs) + 0.155
        x1 = max(x1, x0 + 0.5)
        for other, other_y, other_x0, other_x1 in spans:
            if abs(other_y - y) < 0.01 and x0 < other_x1 + 0.3 and other_x0 < x1 + 0.3:
                raise RuntimeError(f"tracks of {net} and {other} meet at y {y:.2f} um")
        spans.append((net, y, x0, x1))
        hline("Metal2", y, x0, x1, 0.3)


# SUPPLY STRAPS
vline("Metal2", STRAP_VSS, 0.0, HEIGHT, 0.8)
vline("Metal2", STRAP_VDD, 0.0, HEIGHT, 0.8)
label("Metal2.pin", "vss", STRAP_VSS, HEIGHT - 0.5, 0.8, 1.0)
label("Metal2.pin", "vdd", STRAP_VDD, HEIGHT - 0.5, 0.8, 1.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"pump_bias: {WIDTH:.2f} x {HEIGHT:.2f} um, rows up to {y:.2f} um, {OUTPUT}")

# PICTURE
picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(OUTPUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(picture, 1000, 860)
