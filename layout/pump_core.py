import os

import pya

OUTPUT = os.environ.get("PUMP_CORE_GDS", "build/gds/pump_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pump_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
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


# VIAS AND CONTACTS

def via1(x, y, metal1=0.31, metal2=0.31):
    pad("Via1", x, y, 0.19)
    pad("Metal1", x, y, metal1, 0.31)
    pad("Metal2", x, y, metal2, 0.31)


def via2(x, y, metal2=0.31, metal3=0.31):
    pad("Via2", x, y, 0.19)
    pad("Metal2", x, y, metal2, 0.31)
    pad("Metal3", x, y, metal3, 0.31)


def stack(x, y):
    # Lone pads on Metal2 and Metal3 need 0.4 um for their minimum area.
    via1(x, y, metal2=0.4)
    pad("Metal2", x, y, 0.4)
    via2(x, y, metal2=0.4, metal3=0.4)
    pad("Metal3", x, y, 0.4)


def poly_contact(x, y):
    pad("Cont", x, y, 0.16)
    pad("GatPoly", x, y, 0.3)
    pad("Metal1", x, y, 0.31)


def strip_via(x, y):
    # The strips are 0.16 um wide, narrower than a via's Metal1 enclosure.
    via1(x, y, metal1=0.25, metal2=0.21)


def label(name, text, x, y, width, height=None):
    pad(name, x, y, width, height)
    top.shapes(layer(name)).insert(pya.DText(text, pya.DTrans(x, y)))


# DEVICES
# u is the distance from the axis on a side, s the side's sign (UP -1, DN +1).
# A device is placed by the lower edge of its active area and by its inner
# edge in u, so strip 0 is the strip nearest the axis on either side.

class Device:
    def __init__(self, kind, width, length, fingers, u, y, s=1):
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        if cell is None:
            raise RuntimeError(f"no PCell {kind}")
        if s > 0:
            trans = pya.DTrans(u, y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, -u, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.s = s
        self.u = u
        self.pitch = length + 0.38
        self.length = length
        self.fingers = fingers
        self.finger_width = width / fingers
        self.bottom = y
        self.top = y + self.finger_width
        self.span = fingers * self.pitch + 0.30

    def x(self, u):
        return self.s * u

    def strip(self, index):
        return self.x(self.u + 0.15 + index * self.pitch)

    def finger(self, index):
        return self.x(self.u + 0.34 + index * self.pitch + self.length / 2)

    def centre(self):
        return self.x(self.u + self.span / 2)

    def bar(self, side, reach_inner=0.0, reach_outer=0.0):
        # Poly bar joining every finger beyond the active area, at the returned y
        u0 = self.u + 0.34 - reach_inner
        u1 = self.u + 0.34 + (self.fingers - 1) * self.pitch + self.length + reach_outer
        # The contact sits 0.41 um out, so its pad clears the strip ends.
        if side == "top":
            y0 = self.top + 0.18
        else:
            y0 = self.bottom - 0.56
        box("GatPoly", self.x(u0), y0, self.x(u1), y0 + 0.38)
        return y0 + 0.23 if side == "top" else y0 + 0.15

    def extend(self, index, y):
        x = self.strip(index)
        if y > self.top:
            vline("Metal1", x, self.top - 0.1, y, 0.16)
        else:
            vline("Metal1", x, y, self.bottom + 0.1, 0.16)


# FLOOR PLAN
VSS_RAIL = (0.0, 1.2)
VDD_RAIL = (31.6, 32.8)
ROW_B = 2.2            # NMOS source row with the input diode
ROW_A = 10.4           # NMOS source row with the replica
ROW_P = 22.5           # PMOS source row
VSS_LOW, DN_BUS, VSS_HIGH = 7.75, 8.8, 9.85
VCTRL, DUMP, DRAIN = 17.0, 18.0, 18.9
REP_N = 18.8
VDD_LOW, UP_BUS, VDD_HIGH = 19.6, 20.5, 21.4
REP_P = 26.5
N_TOP = 16.2           # top of the switch and driver NMOS
P_BOTTOM = 19.7        # bottom of the switch and driver PMOS
TRACKS = (17.05, 17.6, 18.15, 18.7)
TOP_LINES = (22.8, 23.5, 24.2)
BOTTOM_LINES = (14.1, 13.4, 12.7)
GROUP = 31.6           # inner edge of the switch group in u
DRAIN_DROP = 31.0      # u of the drain connection into the group
VBN_JOIN = -30.9
SUPPLY_JOIN = 30.2

# NMOS SOURCE ROWS
# Common centroid in two rows: DN units at the four inner corners, the
# replica and the input diode on the axis, a dummy at each end.
n_pitch = 11.7
row_a = ["dummy", "dn", "replica", "dn", "dummy"]
row_b = ["dummy", "dn", "diode", "dn", "dummy"]


def nmos_unit(centre, y):
    return Device("nmos", 10, 5, 2, centre - 5.53, y)


for index, role in enumerate(row_a):
    centre = (index - 2) * n_pitch
    unit = nmos_unit(centre, ROW_A)
    bar = vbn_top = unit.bar("top")
    for finger in (0, 1):
        poly_contact(unit.finger(finger), bar)
    for strip in (0, 2):
        unit.extend(strip, VSS_HIGH - 0.2)
        strip_via(unit.strip(strip), VSS_HIGH)
    if role == "dummy":
        unit.extend(1, bar + 0.15)
        for strip in (0, 2):
            unit.extend(strip, bar + 0.15)
        box("Metal1", unit.strip(0) - 0.08, bar - 0.15, unit.strip(2) + 0.08, bar + 0.15)
    else:
        for finger in (0, 1):
            via1(unit.finger(finger), bar)
    if role == "dn":
        unit.extend(1, DN_BUS - 0.2)
        strip_via(unit.strip(1), DN_BUS)
    if role == "replica":
        unit.extend(1, REP_N)
        stack(unit.strip(1), REP_N)

for index, role in enumerate(row_b):
    centre = (index - 2) * n_pitch
    unit = nmos_unit(centre, ROW_B)
    bar = vbn_bottom = unit.bar("bottom")
    for finger in (0, 1):
        poly_contact(unit.finger(finger), bar)
    for strip in (0, 2):
        unit.extend(strip, VSS_LOW + 0.2)
        strip_via(unit.strip(strip), VSS_LOW)
        unit.extend(strip, VSS_RAIL[1] - 0.05)
    if role == "dummy":
        unit.extend(1, bar - 0.15)
        box("Metal1", unit.strip(0) - 0.08, bar - 0.15, unit.strip(2) + 0.08, bar + 0.15)
    elif role == "dn":
        for finger in (0, 1):
            via1(unit.finger(finger), bar)
        unit.extend(1, DN_BUS + 0.2)
        strip_via(unit.strip(1), DN_BUS)
    else:
        unit.extend(1, bar - 0.15)
        box("Metal1", unit.finger(0), bar - 0.15, unit.finger(1), bar + 0.15)
        label("Metal1.pin", "ibias", unit.strip(1), bar, 0.3)

# Gate lines of both rows, joined beyond the left dummy
for y in (vbn_top, vbn_bottom):
    hline("Metal2", y, VBN_JOIN - 0.2, n_pitch + 2.69 + 0.3, 0.3)
    via2(VBN_JOIN, y)
vline("Metal3", VBN_JOIN, vbn_bottom, vbn_top, 0.3)
label("Metal2.pin", "vbn", -n_pitch - 2.69, vbn_bottom, 0.3)

# Source lines and the shield under vctrl, tied to the rail at both ends
for y in (VSS_LOW, VSS_HIGH):
    hline("Metal2", y, -SUPPLY_JOIN - 0.2, SUPPLY_JOIN + 0.2, 0.4)
hline("Metal2", VCTRL, -SUPPLY_JOIN - 0.3, SUPPLY_JOIN + 0.3, 0.8)
for x in (-SUPPLY_JOIN, SUPPLY_JOIN):
    vline("Metal1", x, VSS_RAIL[0], VCTRL + 0.2, 0.5)
    for y in (VSS_LOW, VSS_HIGH, VCTRL):
        via1(x, y, metal1=0.5)

# DN drain bus between the rows, carried up beside the DN switch group
hline("Metal2", DN_BUS, -n_pitch - 0.2, DRAIN_DROP + 0.2, 0.4)
vline("Metal2", DRAIN_DROP, DN_BUS, DRAIN + 0.2, 0.4)
via2(DRAIN_DROP, DRAIN, metal2=0.4)

# PMOS SOURCE ROW
# Replica in the middle, two UP units on each side, a dummy at each end.
p_pitch = 5.66
row_p = ["dummy", "up", "up", "replica", "up", "up", "dummy"]
for index, role in enumerate(row_p):
    centre = (index - 3) * p_pitch
    unit = Device("pmos", 16, 2, 2, centre - 2.53, ROW_P)
    bar = vbp = unit.bar("bottom")
    for finger in (0, 1):
        poly_contact(unit.finger(finger), bar)
    for strip in (0, 2):
        unit.extend(strip, VDD_RAIL[0] + 0.05)
    if role == "dummy":
        unit.extend(1, VDD_RAIL[0] + 0.05)
        for strip in (0, 1, 2):
            unit.extend(strip, bar - 0.15)
        box("Metal1", unit.strip(0) - 0.08, bar - 0.15, unit.strip(2) + 0.08, bar + 0.15)
        continue
    for finger in (0, 1):
        via1(unit.finger(finger), bar)
    if role == "up":
        unit.extend(1, UP_BUS - 0.2)
        strip_via(unit.strip(1), UP_BUS)
    else:
        stack(unit.strip(1), REP_P)
# One implant over the row, since the units stand closer than its spacing
box("pSD", -3 * p_pitch - 2.71, ROW_P - 0.3, 3 * p_pitch + 2.71, ROW_P + 8.3)
hline("Metal2", vbp, -2 * p_pitch - 1.5, 2 * p_pitch + 1.5, 0.3)
label("Metal2.pin", "vbp", 0.0, vbp, 0.3)

# UP drain bus under the row, between two vdd shields
hline("Metal2", UP_BUS, -DRAIN_DROP - 0.2, 2 * p_pitch + 0.2, 0.4)
vline("Metal2", -DRAIN_DROP, DRAIN - 0.2, UP_BUS, 0.4)
via2(-DRAIN_DROP, DRAIN, metal2=0.4)
vdd_join = -SUPPLY_JOIN - 0.1
for y in (VDD_LOW, VDD_HIGH):
    hline("Metal2", y, vdd_join - 0.2, 2 * p_pitch + 0.7, 0.4)
    via2(vdd_join, y, metal2=0.4)
vline("Metal3", vdd_join, VDD_LOW, VDD_RAIL[0] + 0.6, 0.3)
stack(vdd_join, VDD_RAIL[0] + 0.6)

# REPLICA SWITCHES
# One switch copy per replica unit on the strips rep_p, r and rep_n: a PMOS
# finger on rep_p and r, an NMOS finger on r and rep_n.
rep_u = 21.2
rep_pmos = Device("pmos", 2, 0.13, 1, rep_u, ROW_P)
rep_nmos = Device("nmos", 1, 0.13, 1, rep_u + 0.51, 19.3)
vline("Metal1", rep_nmos.strip(0), rep_nmos.top - 0.1, rep_pmos.bottom + 0.1, 0.16)
label("Metal1.pin", "r", rep_nmos.strip(0), 21.4, 0.16, 0.3)

gate_n = rep_nmos.bar("top", reach_outer=1.3)
poly_contact(23.2, gate_n)
via1(23.2, gate_n)
vline("Metal2", 23.2, gate_n, VDD_RAIL[0] + 0.6, 0.3)
via1(23.2, VDD_RAIL[0] + 0.6)

gate_p = rep_pmos.bar("top", reach_outer=2.6)
poly_contact(23.9, gate_p)
via1(23.9, gate_p)
vline("Metal2", 23.9, VCTRL, gate_p, 0.3)

hline("Metal3", REP_N, -0.2, rep_nmos.strip(1) + 0.2, 0.3)
stack(rep_nmos.strip(1), REP_N)
rep_nmos.extend(1, REP_N)
hline("Metal3", REP_P, -0.2, rep_pmos.strip(0) + 0.15, 0.3)
vline("Metal3", rep_pmos.strip(0), 23.5, REP_P + 0.15, 0.3)
stack(rep_pmos.strip(0), 23.5)
pad("Metal1", rep_pmos.strip(0), 23.5, 0.25, 0.31)

# CONTROL NODES
# vctrl runs on Metal3 over the vss shield, dump on Metal3 above it.
group_end = GROUP + 3 * 2.34 + 2 * 0.9
hline("Metal3", VCTRL, -group_end, group_end, 0.6)
hline("Metal3", DUMP, -group_end, group_end, 0.4)
label("Metal3.pin", "vctrl", 0.0, VCTRL, 0.6)
label("Metal3.pin", "dump", 0.0, DUMP, 0.4)


# SWITCH GROUP AND DRIVER OF ONE SIDE
# Finger widths (NMOS, PMOS) of the compensation, vctrl switch and dump switch
SWITCH_WIDTHS = {
    "up": [(0, 1.0), (0, 2.0), (0, 2.0)],
    "dn": [(0.5, 0), (1.0, 0), (1.0, 0)],
}


def side(s, name):
    true, bar, split_n, split_p = (f"{name}_true", f"{name}_bar", f"{name}_split_n", f"{name}_split_p")

    # Switch group: compensation, vctrl switch and dump switch from the axis out.
    # UP steers with PMOS alone and DN with NMOS alone, so a width of 0 leaves
    # that device out.
    step = 2.34 + 0.9
    columns = []
    for index, ((nmos_width, pmos_width), roles) in enumerate(zip(SWITCH_WIDTHS[name], ("vvvvv", "vdvdv", "mdmdm"))):
        u = GROUP + index * step
        nmos = Device("nmos", 4 * nmos_width, 0.13, 4, u, N_TOP - nmos_width, s) if nmos_width else None
        pmos = Device("pmos", 4 * pmos_width, 0.13, 4, u, P_BOTTOM, s) if pmos_width else None
        for strip, role in enumerate(roles):
            x = (nmos or pmos).strip(strip)
            if nmos:
                strip_via(x, N_TOP - 0.155)
            if pmos:
                strip_via(x, P_BOTTOM + 0.155)
            y = {"v": VCTRL, "d": DRAIN, "m": DUMP}[role]
            vline("Metal2", x, N_TOP - 0.31 if nmos else y - 0.155, P_BOTTOM + 0.31 if pmos else y + 0.155, 0.21)
            via2(x, y, metal2=0.21)
        columns.append((nmos, pmos))
    hline("Metal3", DRAIN, s * DRAIN_DROP, s * (group_end - 0.3), 0.4)

    # Gate lines above the PMOS and below the NMOS of the group
    gates = [(columns[1][1], 0), (columns[2][1], 1), (columns[0][1], 2)]
    for device, line in gates:
        if device is None:
            continue
        y = device.bar("top")
        x = device.centre()
        poly_contact(x, y)
        vline("Metal1", x, y, TOP_LINES[line] + 0.15, 0.31)
        via1(x, TOP_LINES[line])
    gates = [(columns[1][0], 0), (columns[2][0], 1), (columns[0][0], 2)]
    for device, line in gates:
        if device is None:
            continue
        y = device.bar("bottom")
        x = device.centre()
        poly_contact(x, y)
        vline("Metal1", x, BOTTOM_LINES[line] - 0.15, y, 0.31)
        via1(x, BOTTOM_LINES[line])
    line_start = s * (GROUP + 2.34 / 2 - 0.3)

    # Driver stages from the group out: true and bar inverters side by side,
    # the TG that makes split_p, the split_n inverter, the squaring pair.
    u = group_end + 1.5

    def inverter(u, nmos_width, pmos_width, fingers, input_track, output_track):
        column = u
        nmos = Device("nmos", nmos_width, 0.13, fingers, u + 0.5, N_TOP - nmos_width / fingers, s)
        pmos = Device("pmos", pmos_width, 0.13, fingers, u + 0.5, P_BOTTOM, s)
        y_n = nmos.bar("top", reach_inner=0.84)
        y_p = pmos.bar("bottom", reach_inner=0.84)
        box("GatPoly", s * column, y_n - 0.15, s * (column + 0.3), y_p + 0.15)
        x_in = s * (column + 0.15)
        poly_contact(x_in, TRACKS[input_track])
        via1(x_in, TRACKS[input_track])
        drains = []
        for strip in range(fingers + 1):
            if strip % 2 == 0:
                nmos.extend(strip, VSS_RAIL[1] - 0.05)
                pmos.extend(strip, VDD_RAIL[0] + 0.05)
            else:
                x = nmos.strip(strip)
                vline("Metal1", x, N_TOP - 0.1, P_BOTTOM + 0.1, 0.16)
                strip_via(x, TRACKS[output_track])
                drains.append(x)
        return x_in, drains, u + 0.5 + nmos.span + 1.0

    x_true_in, true_drains, u = inverter(u, 8, 16, 4, 2, 3)
    x_bar_in, bar_drains, u = inverter(u, 8, 16, 4, 0, 3)
    for drains in (true_drains, bar_drains):
        hline("Metal2", TRACKS[3], drains[0] - 0.1 * s, drains[-1] + 0.1 * s, 0.3)
    x_true = (true_drains[0] + true_drains[1]) / 2
    x_bar = (bar_drains[0] + bar_drains[1]) / 2
    for x, top_line, bottom_line in ((x_true, 1, 0), (x_bar, 0, 1)):
        via2(x, TRACKS[3])
        vline("Metal3", x, BOTTOM_LINES[bottom_line] - 0.15, TOP_LINES[top_line] + 0.15, 0.3)
        via2(x, TOP_LINES[top_line])
        via2(x, BOTTOM_LINES[bottom_line])
        hline("Metal2", TOP_LINES[top_line], line_start, x + 0.15 * s, 0.3)
        hline("Metal2", BOTTOM_LINES[bottom_line], line_start, x + 0.15 * s, 0.3)

    # split_p: always-on TG from the buffered input
    x_split_p = s * (u - 0.5)
    tg_n = Device("nmos", 1.4, 0.13, 1, u, N_TOP - 1.4, s)
    tg_p = Device("pmos", 2.8, 0.13, 1, u, P_BOTTOM, s)
    for strip, track in ((0, 1), (1, 0)):
        x = tg_n.strip(strip)
        vline("Metal1", x, N_TOP - 0.1, P_BOTTOM + 0.1, 0.16)
        strip_via(x, TRACKS[track])
    x_tg_buf = tg_n.strip(0)
    hline("Metal2", TRACKS[0], x_bar_in, tg_n.strip(1) + 0.1 * s, 0.3)
    via2(x_split_p, TRACKS[0])
    vline("Metal3", x_split_p, TRACKS[0] - 0.15, TOP_LINES[2] + 0.15, 0.3)
    via2(x_split_p, TOP_LINES[2])
    hline("Metal2", TOP_LINES[2], line_start, x_split_p + 0.15 * s, 0.3)
    y = tg_p.bar("bottom", reach_outer=1.6)
    x = s * (u + 0.81 + 0.45)
    poly_contact(x, y)
    stack(x, y)
    vline("Metal3", x, VSS_RAIL[0] + 0.6, y, 0.3)
    stack(x, VSS_RAIL[0] + 0.6)
    y = tg_n.bar("top", reach_outer=2.2)
    x = s * (u + 0.81 + 1.05)
    poly_contact(x, y)
    stack(x, y)
    vline("Metal3", x, y, VDD_RAIL[0] + 0.6, 0.3)
    stack(x, VDD_RAIL[0] + 0.6)
    u = u + 0.81 + 1.3 + 1.0

    # split_n inverter
    x_split_n = s * (u - 0.5)
    x_sn_in, sn_drains, u = inverter(u, 3.5, 7, 2, 1, 2)
    hline("Metal2", TRACKS[2], x_true_in, sn_drains[-1] + 0.1 * s, 0.3)
    via2(x_split_n, TRACKS[2])
    vline("Metal3", x_split_n, BOTTOM_LINES[2] - 0.15, TRACKS[2] + 0.15, 0.3)
    via2(x_split_n, BOTTOM_LINES[2])
    hline("Metal2", BOTTOM_LINES[2], line_start, x_split_n + 0.15 * s, 0.3)

    # Squaring pair
    x_buf_in, buf_drains, u_next = inverter(u, 6, 12, 4, 0, 1)
    hline("Metal2", TRACKS[1], x_tg_buf, buf_drains[-1] + 0.1 * s, 0.3)
    x_inv_in, inv_drains, u_end = inverter(u_next, 3, 6, 2, 2, 0)
    hline("Metal2", TRACKS[0], x_buf_in, inv_drains[-1] + 0.1 * s, 0.3)
    hline("Metal2", TRACKS[2], x_inv_in, x_inv_in + 1.2 * s, 0.3)
    label("Metal2.pin", name, x_inv_in + 1.0 * s, TRACKS[2], 0.3)
    return u_end


outer = max(side(-1, "up"), side(1, "dn"))

# RAILS, WELL AND TAPS
edge = outer + 0.5
box("Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
box("Metal1", -edge, VDD_RAIL[0], edge, VDD_RAIL[1])
label("Metal1.pin", "vss", 0.0, 0.6, 1.0)
label("Metal1.pin", "vdd", 0.0, 32.2, 1.0)
for y0, y1, well in ((0.2, 1.0, False), (31.8, 32.6, True)):
    box("Activ", -edge + 0.3, y0, edge - 0.3, y1)
    if not well:
        box("pSD", -edge + 0.1, y0 - 0.1, edge - 0.1, y1 + 0.1)
    count = int((2 * edge - 1.0) / 0.5)
    for index in range(count):
        pad("Cont", -edge + 0.5 + 0.08 + index * 0.5, (y0 + y1) / 2, 0.16)
box("NWell", -edge, 21.9, edge, 33.2)
box("NWell", -edge, 19.2, -30.9 - 0.5, 33.2)
box("NWell", 30.9 + 0.5, 19.2, edge, 33.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"pump_core: {2 * edge:.2f} x {VDD_RAIL[1] + 0.4:.2f} um, {OUTPUT}")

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
    view.save_image(picture, 1200, 340)
