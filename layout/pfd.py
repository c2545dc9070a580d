import os

import pya

OUTPUT = os.environ.get("PFD_GDS", "build/gds/pfd.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pfd")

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


def label(name, text, x, y, width, height=None):
    pad(name, x, y, width, height)
    top.shapes(layer(name)).insert(pya.DText(text, pya.DTrans(x, y)))


# VIAS AND CONTACTS

def via1(x, y, metal1=0.31, metal2=0.31):
    pad("Via1", x, y, 0.19)
    pad("Metal1", x, y, metal1, 0.31)
    pad("Metal2", x, y, metal2, 0.31)


def via2(x, y):
    pad("Via2", x, y, 0.19)
    pad("Metal2", x, y, 0.31)
    pad("Metal3", x, y, 0.31)


def poly_contact(x, y):
    pad("Cont", x, y, 0.16)
    pad("GatPoly", x, y, 0.3)
    pad("Metal1", x, y, 0.31)


# FLOOR PLAN
# From the bottom: the reset delay resistor, the vss rail, the lower channel
# (NMOS drains), the NMOS row, the middle channel (gates), the PMOS row, the
# upper channel (PMOS drains) and the vdd rail. Every channel runs its nets on
# Metal2 tracks, and Metal3 joins the tracks of one net across the rows.
TRACK = 0.56
LOWER_TRACKS, MIDDLE_TRACKS, UPPER_TRACKS = 5, 5, 2
ROW_HEIGHT = 2.0
RES_Y = 0.6
VSS_RAIL = (1.7, 2.9)
LOWER = VSS_RAIL[1] + 0.45
N_ROW = LOWER + (LOWER_TRACKS - 1) * TRACK + 0.5
MIDDLE = N_ROW + ROW_HEIGHT + 0.5
P_ROW = MIDDLE + (MIDDLE_TRACKS - 1) * TRACK + 0.5
UPPER = P_ROW + ROW_HEIGHT + 0.45
VDD_RAIL = (UPPER + (UPPER_TRACKS - 1) * TRACK + 0.45, UPPER + (UPPER_TRACKS - 1) * TRACK + 1.65)

# TRACKS
# Track of each net in the lower, middle and upper channel, counted from the
# bottom, and the x of the Metal3 line that joins them (ref half; the fb half
# is its mirror image).
HALF_TRACKS = {
    "{c}_gate_s": ((0, None, None), None),
    "{c}_gate_b": ((1, 3, 0), 21.13),
    "{c}_gated": ((0, 2, 0), 19.96),
    "arm_{c}": ((1, 3, 1), 17.3),
    "arm_{c}_n": ((0, None, None), None),
    "arm_{c}_p": ((None, None, 0), None),
    "armb_{c}": ((0, 4, 0), 15.9),
    "set_{c}": ((1, 3, 0), 12.94),
    "set_{c}_n": ((0, None, None), None),
    "q_{c}": ((0, 4, 1), 10.3),
    "q_{c}_n": ((1, None, None), None),
    "q_{c}_p": ((None, None, 0), None),
    "qb_{c}": ((0, 3, 0), 8.5),
    "{o}": ((1, None, 0), 7.09),
    "{c}": ((None, 2, None), None),
}
TRACKS = {}
LINES = {}
for s, clock, output in ((-1, "ref", "up"), (1, "fb", "dn")):
    for name, (tracks, u) in HALF_TRACKS.items():
        net = name.format(c=clock, o=output)
        TRACKS[net] = tracks
        if u is not None:
            LINES[net] = s * u
TRACKS.update({
    "both_b": (0, None, 0), "and_s1": (1, None, None), "and_s2": (2, None, None),
    "en_delay1": (3, 2, 1), "en_delay2": (3, 2, 1), "en_delay3": (3, 3, 1),
    "rst": (3, 1, 1), "rst_s": (4, None, None), "en_hold": (3, 2, 1),
    "en": (None, 0, None), "both_d": (None, 2, None),
})
# both_b falls as up and dn rise, so its line stands on the axis, where it
# couples to both alike.
LINES.update({
    "both_b": 0.0, "en_delay1": -3.1, "en_delay2": -1.95, "en_delay3": -1.4,
    "rst": -0.7, "both_d": 0.65, "en": 1.3, "en_hold": 2.6,
})
BASE = {"lower": LOWER, "middle": MIDDLE, "upper": UPPER}
GAP = 0.36
HALF_START = 4.6

pins = {}


def pin(net, channel, x):
    pins.setdefault((net, channel), []).append(x)


def track_y(net, channel):
    return BASE[channel] + TRACKS[net][("lower", "middle", "upper").index(channel)] * TRACK


class Device:
    def __init__(self, kind, width, fingers, u, y, s, nets):
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)})
        if cell is None:
            raise RuntimeError(f"no PCell {kind}")
        if s > 0:
            trans = pya.DTrans(u, y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, -u, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.kind = kind
        self.s = s
        self.u = u
        self.fingers = fingers
        self.bottom = y
        self.top = y + width / fingers
        self.nets = nets
        if len(nets) != fingers + 1:
            raise ValueError(f"{kind} {nets}: one net a strip")

    def strip(self, index):
        return self.s * (self.u + 0.15 + index * 0.51)

    def finger(self, index):
        return self.s * (self.u + 0.405 + index * 0.51)

    def connect(self):
        # Strips run to the rail or to their net's track in the channel
        for index, net in enumerate(self.nets):
            x = self.strip(index)
            if self.kind == "nmos":
                if net == "vss":
                    vline("Metal1", x, VSS_RAIL[1] - 0.05, self.bottom + 0.1, 0.16)
                else:
                    pin(net, "lower", x)
                    vline("Metal1", x, track_y(net, "lower"), self.bottom + 0.1, 0.16)
            else:
                if net == "vdd":
                    vline("Metal1", x, self.top - 0.1, VDD_RAIL[0] + 0.05, 0.16)
                else:
                    pin(net, "upper", x)
                    vline("Metal1", x, self.top - 0.1, track_y(net, "upper"), 0.16)


def span(fingers):
    return fingers * 0.51 + 0.30


def column(u, s, gate, nmos=None, pmos=None):
    # One gate net: an NMOS below, a PMOS above, their fingers on one poly line
    # each and the contact in the middle channel. A device is (width, fingers,
    # nets of its strips from the axis out).
    devices = []
    if nmos:
        width, fingers, nets = nmos
        devices.append(Device("nmos", width, fingers, u, N_ROW, s, nets))
    if pmos:
        width, fingers, nets = pmos
        devices.append(Device("pmos", width, fingers, u, P_ROW, s, nets))
    for device in devices:
        device.connect()
    y = track_y(gate, "middle")
    fingers = max(device.fingers for device in devices)
    reference = devices[0]
    for index in range(fingers):
        x = reference.finger(index)
        low = devices[0].top if nmos and index < devices[0].fingers else y
        high = P_ROW if pmos and index < devices[-1].fingers else y
        vline("GatPoly", x, min(low, y - 0.15), max(high, y + 0.15), 0.13)
    if fingers > 1:
        hline("GatPoly", y, reference.finger(0), reference.finger(fingers - 1), 0.3)
    x = reference.finger(0)
    poly_contact(x, y)
    via1(x, y)
    pin(gate, "middle", x)
    return u + max(span(device.fingers) for device in devices) + GAP


# HALF OF THE DETECTOR
# The ref half lies left of the axis and the fb half is its mirror image. The
# reset AND is split so that each half holds the three devices its own flop
# drives: the PMOS and the top NMOS of one stack, the bottom NMOS of the other.

def half(s, clock, output, stack_top, stack_bottom):
    def net(name):
        return name.format(c=clock)

    def n(width, *nets):
        return (width, 1, [net(x) for x in nets])

    u = HALF_START
    u = column(u, s, net("q_{c}"), n(1.5, "both_b", stack_top), n(0.8, "both_b", "vdd"))
    u = column(u, s, net("q_{c}"), n(1.5, stack_bottom, "vss"))
    u = column(u, s, net("qb_{c}"), n(1.0, output, "vss"), n(2.0, output, "vdd"))
    u = column(u, s, net("q_{c}"), n(0.6, "vss", "qb_{c}"), n(1.2, "vdd", "qb_{c}"))
    u = column(u, s, net("qb_{c}"), n(0.4, "vss", "q_{c}_n"), n(0.6, "q_{c}_p", "q_{c}"))
    u = column(u, s, net("set_{c}"), n(0.4, "q_{c}_n", "q_{c}"), n(1.6, "q_{c}", "q_{c}_p"))
    u = column(u, s, "rst", n(2.0, "q_{c}", "vss"), n(1.6, "q_{c}_p", "vdd"))
    u = column(u, s, net("{c}_gated"), n(1.0, "set_{c}", "set_{c}_n"), n(0.6, "set_{c}", "vdd"))
    u = column(u, s, net("arm_{c}"), n(1.0, "set_{c}_n", "vss"), n(0.6, "vdd", "set_{c}"))
    u = column(u, s, net("arm_{c}"), n(0.3, "armb_{c}", "vss"), n(0.5, "armb_{c}", "vdd"))
    u = column(u, s, net("armb_{c}"), n(0.3, "vss", "arm_{c}_n"), n(0.6, "arm_{c}", "arm_{c}_p"))
    u = column(u, s, net("{c}_gated"), n(0.3, "arm_{c}_n", "arm_{c}"), n(0.6, "arm_{c}_p", "arm_{c}"))
    u = column(u, s, "rst", n(0.3, "arm_{c}", "vss"), n(0.6, "arm_{c}_p", "vdd"))
    u = column(u, s, net("{c}_gate_b"), n(0.6, "{c}_gated", "vss"), n(1.2, "{c}_gated", "vdd"))
    u = column(u, s, "en", n(1.0, "{c}_gate_b", "{c}_gate_s"), n(0.6, "{c}_gate_b", "vdd"))
    u = column(u, s, clock, n(1.0, "{c}_gate_s", "vss"), n(0.6, "{c}_gate_b", "vdd"))
    return u - GAP


# CENTRE
# Reset driver on the axis, the en delay chain beside it
def inverter(x, source, drain):
    return column(x, 1, source, (0.3, 1, ["vss", drain]), (0.6, 1, ["vdd", drain]))


x = -HALF_START + GAP
x = inverter(x, "en", "en_delay1")
x = inverter(x, "en_delay1", "en_delay2")
x = inverter(x, "en_delay2", "en_delay3")
x = column(-span(2) / 2, 1, "both_d", (2.0, 2, ["rst_s", "rst", "rst_s"]), (4.0, 2, ["vdd", "rst", "vdd"]))
x = column(x, 1, "en_hold", (6.0, 3, ["vss", "rst_s", "vss", "rst_s"]), (0.5, 1, ["rst", "vdd"]))
x = inverter(x, "en_delay3", "en_hold")

outer = half(-1, "ref", "up", "and_s1", "and_s2")
half(1, "fb", "dn", "and_s2", "and_s1")
edge = outer + 0.4

# RESET DELAY
# The resistor lies across the axis under the vss rail, both_b at its left end.
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "18u", "b": "0"})
top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DTrans.R90, 9.0, RES_Y)))
for x, net in ((-9.28, "both_b"), (9.28, "both_d")):
    via1(x, RES_Y + 0.25, metal1=0.46)
    pin(net, "resistor", x)

# ROUTING
# Each net's track spans its pins and its Metal3 line
for (net, channel), xs in pins.items():
    if channel == "resistor":
        continue
    y = track_y(net, channel)
    xs = xs + ([LINES[net]] if net in LINES else [])
    # A lone pin gets a track of 0.5 um for the Metal2 minimum area.
    middle = (min(xs) + max(xs)) / 2
    low, high = min(min(xs) - 0.155, middle - 0.25), max(max(xs) + 0.155, middle + 0.25)
    hline("Metal2", y, low, high, 0.31)
    for x in pins[(net, channel)]:
        if channel != "middle":
            via1(x, y, metal1=0.25, metal2=0.21)

height = VDD_RAIL[1]
ports = {"up": height, "dn": height, "en": height}
for net, x in LINES.items():
    ys = [track_y(net, channel) for channel in ("lower", "middle", "upper") if (net, channel) in pins]
    for y in ys:
        via2(x, y)
    if (net, "resistor") in pins:
        ys.append(RES_Y + 0.25)
        via2(x, RES_Y + 0.25)
    if net in ports:
        ys.append(ports[net])
        label("Metal3.pin", net, x, ports[net] - 0.3, 0.3, 0.6)
    vline("Metal3", x, min(ys) - 0.155, max(ys) + 0.155, 0.31)

# Resistor ends run under the vss rail to their lines near the axis
for net in ("both_b", "both_d"):
    x_end = pins[(net, "resistor")][0]
    hline("Metal2", RES_Y + 0.25, min(x_end, LINES[net]) - 0.155, max(x_end, LINES[net]) + 0.155, 0.31)

# Clock inputs on their middle tracks at the cell edge
for net, s in (("ref", -1), ("fb", 1)):
    y = track_y(net, "middle")
    hline("Metal2", y, s * edge, pins[(net, "middle")][0], 0.31)
    label("Metal2.pin", net, s * (edge - 0.3), y, 0.6, 0.3)

# RAILS, WELL AND TAPS
box("Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
box("Metal1", -edge, VDD_RAIL[0], edge, VDD_RAIL[1])
label("Metal1.pin", "vss", 0.0, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, 1.0)
label("Metal1.pin", "vdd", 0.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, 1.0)
for y0, y1, well in ((VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2, False), (VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2, True)):
    box("Activ", -edge + 0.3, y0, edge - 0.3, y1)
    if not well:
        box("pSD", -edge + 0.1, y0 - 0.1, edge - 0.1, y1 + 0.1)
    count = int((2 * edge - 1.0) / 0.5)
    for index in range(count):
        pad("Cont", -edge + 0.5 + 0.08 + index * 0.5, (y0 + y1) / 2, 0.16)
box("NWell", -edge, P_ROW - 0.31, edge, VDD_RAIL[1] + 0.4)
box("pSD", -edge + 0.4, P_ROW - 0.3, edge - 0.4, P_ROW + ROW_HEIGHT + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"pfd: {2 * edge:.2f} x {height:.2f} um, {OUTPUT}")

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
    view.save_image(picture, 1200, 420)
