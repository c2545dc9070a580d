import os

import pya

OUTPUT = os.environ.get("LOOP_FILTER_GDS", "build/gds/loop_filter.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("loop_filter")

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal3.pin": (30, 2),
}


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(name, x, y, width, height=None):
    height = width if height is None else height
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(name, text, x, y, width, height=None):
    pad(name, x, y, width, height)
    top.shapes(layer(name)).insert(pya.DText(text, pya.DTrans(x, y)))


def place(kind, params, x, y):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {kind}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# VIA STACKS

def vias(name, x, y, size, pitch):
    for dx in (-pitch / 2, pitch / 2):
        for dy in (-pitch / 2, pitch / 2):
            pad(name, x + dx, y + dy, size)


def stack(x, y, upper="TopMetal1"):
    # Metal1 up to upper, on 1.6 um pads with 2 x 2 vias
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    for index, metal in enumerate(metals[:metals.index(upper) + 1]):
        pad(metal, x, y, 2.6 if metal == "TopMetal1" else 1.6)
        if index:
            cut = cuts[index - 1]
            if cut == "TopVia1":
                vias(cut, x, y, 0.42, 0.84)
            else:
                vias(cut, x, y, 0.19, 0.6)


# SIZES
C1_SIDE = 57.68        # four 5 pF plates
C2_SIDE = 34.85        # 1.82 pF
R_WIDTH = 1.0          # the wiring at its ends is drawn for this width
R_LENGTH = 38.65       # 10 kOhm

# FLOOR PLAN
# C2 and the resistor fill the west column, which faces the pump. C1 is a
# 2 x 2 array east of it. Every Metal5 bottom plate is vss and the plates
# abut, so the MIM layers stand 1.2 um apart.
GAP = 1.2
RAIL = (0.0, 1.2)
MIM_BOTTOM = 3.0
C2_X = 1.4
C1_X = C2_X + C2_SIDE + GAP
C1_PITCH = C1_SIDE + GAP
EDGE = C1_X + 2 * C1_PITCH - GAP + 1.4
TOP = MIM_BOTTOM + 2 * C1_PITCH - GAP + 0.6
R_X = 12.0             # left edge of the resistor body
VCTRL_STACK = (R_X + 0.5, MIM_BOTTOM + C2_SIDE + 3.55)
R_Y = VCTRL_STACK[1] + 4.6
C1_STACK = (R_X + 0.5, R_Y + R_LENGTH + 4.6)

# CAPACITORS
c1_plates = [(C1_X + column * C1_PITCH, MIM_BOTTOM + row * C1_PITCH) for row in (0, 1) for column in (0, 1)]
for x, y in c1_plates:
    place("cmim", {"w": f"{C1_SIDE:g}u", "l": f"{C1_SIDE:g}u"}, x, y)
place("cmim", {"w": f"{C2_SIDE:g}u", "l": f"{C2_SIDE:g}u"}, C2_X, MIM_BOTTOM)

# Top plates of C1 joined across each gap
BRIDGE = 12.0
middle = C1_SIDE / 2
for x, y in c1_plates[:2]:
    box("TopMetal1", x + middle - BRIDGE / 2, y + C1_SIDE - 1.0, x + middle + BRIDGE / 2, y + C1_PITCH + 1.0)
for x, y in c1_plates[0::2]:
    box("TopMetal1", x + C1_SIDE - 1.0, y + middle - BRIDGE / 2, x + C1_PITCH + 1.0, y + middle + BRIDGE / 2)

# RESISTOR
place("rppd", {"w": f"{R_WIDTH:g}u", "l": f"{R_LENGTH:g}u", "b": "0"}, R_X, R_Y)
box("Metal1", R_X + 0.02, VCTRL_STACK[1], R_X + 0.98, R_Y - 0.13)
box("Metal1", R_X + 0.02, R_Y + R_LENGTH + 0.13, R_X + 0.98, C1_STACK[1])

# vctrl: resistor end to the top plate of C2, and west to the port
stack(*VCTRL_STACK)
box("TopMetal1", VCTRL_STACK[0] - 1.3, MIM_BOTTOM + C2_SIDE - 1.0, VCTRL_STACK[0] + 1.3, VCTRL_STACK[1])
box("Metal3", 0.0, VCTRL_STACK[1] - 0.8, VCTRL_STACK[0], VCTRL_STACK[1] + 0.8)
label("Metal3.pin", "vctrl", 0.4, VCTRL_STACK[1], 0.8, 1.6)

# c1: resistor end east to the top plate of the nearer upper C1 unit, and
# west to the port
stack(*C1_STACK)
box("TopMetal1", C1_STACK[0] - 1.3, C1_STACK[1] - 1.3, c1_plates[2][0] + 2.0, C1_STACK[1] + 1.3)
box("Metal3", 0.0, C1_STACK[1] - 0.8, C1_STACK[0], C1_STACK[1] + 0.8)
label("Metal3.pin", "c1", 0.4, C1_STACK[1], 0.8, 1.6)

# VSS
# Metal5 from the plates down over the rail, tied to it at every 10 um.
box("Metal5", 0.0, RAIL[0], EDGE, MIM_BOTTOM - 0.6)
box("Metal1", 0.0, RAIL[0], EDGE, RAIL[1] + 0.6)
x = 2.0
while x < EDGE - 1.5:
    stack(x, 1.0, "Metal5")
    x += 10.0
label("Metal1.pin", "vss", EDGE / 2, 0.6, 1.0)

# Substrate ties along the rail
box("Activ", 0.3, 0.2, EDGE - 0.3, 1.0)
box("pSD", 0.1, 0.1, EDGE - 0.1, 1.1)
count = int((EDGE - 1.0) / 0.5)
for index in range(count):
    pad("Cont", 0.5 + 0.08 + index * 0.5, 0.6, 0.16)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"loop_filter: {EDGE:.2f} x {TOP:.2f} um, {OUTPUT}")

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
    view.save_image(picture, 800, 640)
