import os

import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("clk_last")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
}
PINS = {"m1": (8, 2, 25), "m3": (30, 2, 25)}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(ly.layer(*LAYERS[layer])).insert(box)


def place(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def cuts(layer, x1, y1, x2, y2, pitch_x=0.41, pitch_y=0.41, size=0.19):
    # cuts of the given size, centred in the box, at the given pitch
    columns = max(1, int((x2 - x1 - size) / pitch_x + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch_y + 1e-6) + 1)
    left = (x1 + x2 - size - (columns - 1) * pitch_x) / 2
    bottom = (y1 + y2 - size - (rows - 1) * pitch_y) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch_x
            y = bottom + row * pitch_y
            rect(layer, x, y, x + size, y + size)


def gate_contact(center, y, length):
    # poly head with one contact, widened to 0.30 for minimum-length gates
    half = max(length, 0.30) / 2
    rect("poly", center - half, y - 0.15, center + half, y + 0.15)
    rect("cont", center - 0.08, y - 0.08, center + 0.08, y + 0.08)


def label(layer, name, x1, y1, x2, y2):
    number, pin, text = PINS[layer]
    top.shapes(ly.layer(number, pin)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(ly.layer(number, text)).insert(pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# tail array: three rows of 20 units of 4u/0.5u with a shorted dummy at each end
TAIL_X = -9.83
TAIL_PITCH = 0.88
TAIL_ROWS = [(0.58, True), (6.72, False), (11.52, True)]
VBN_STRAPS = [(0.0, 0.36), (10.94, 11.30)]
VSS_RAILS = [(4.80, 6.50), (15.74, 17.09)]

for row_y, gates_down in TAIL_ROWS:
    place("nmos", TAIL_X, row_y, model="sg13_lv_nmos", w="88u", l="0.5u", ng=22)

    for finger in range(22):
        left = TAIL_X + 0.34 + finger * TAIL_PITCH
        center = left + 0.25
        dummy = finger in (0, 21)
        down = gates_down != dummy
        reach = 0.35 if dummy else 0.40
        if down:
            rect("poly", left, row_y - reach - 0.15, left + 0.5, row_y)
            gate_contact(center, row_y - reach, 0.5)
        else:
            rect("poly", left, row_y + 4.0, left + 0.5, row_y + 4.0 + reach + 0.15)
            gate_contact(center, row_y + 4.0 + reach, 0.5)

    for stripe in range(23):
        x = TAIL_X + 0.15 + stripe * TAIL_PITCH
        if stripe % 2 == 0 and stripe not in (0, 22):
            rect("m1", x - 0.105, row_y, x + 0.105, row_y + 4.0)
            cuts("via1", x - 0.095, row_y + 0.05, x + 0.095, row_y + 3.95)
        elif gates_down:
            rect("m1", x - 0.08, row_y + 4.0, x + 0.08, row_y + 4.27)
        else:
            rect("m1", x - 0.08, row_y - 0.27, x + 0.08, row_y)

    rect("m2", -8.10, row_y + 0.045, 8.10, row_y + 3.955)
    cuts("via2", -0.95, row_y + 0.10, 0.95, row_y + 3.90, 0.48, 0.48)

# vbn straps, joined on Metal3 at the left
for bottom, top_y in VBN_STRAPS:
    rect("m1", -9.60, bottom, 8.75, top_y)
    rect("via1", -9.395, bottom + 0.085, -9.205, bottom + 0.275)
    rect("m2", -9.60, bottom + 0.03, -9.00, bottom + 0.33)
    rect("via2", -9.395, bottom + 0.085, -9.205, bottom + 0.275)
rect("m3", -9.45, 0.08, -9.15, 11.22)

# substrate rails between the rows, joined at both sides
for bottom, top_y in VSS_RAILS:
    rect("m1", -10.60, bottom, 10.60, top_y)
    place("ptap1", TAIL_X, bottom + 0.35, w="19.66u", l="1u")
rect("m1", -10.60, 4.80, -10.00, 17.09)
rect("m1", 10.00, 4.80, 10.60, 17.09)

# input pair: two rows of 26 fingers, ABBA in the lower row and BAAB in the upper one
PAIR_X = -6.78
PAIR_PITCH = 0.51
PAIR_ROWS = [17.89, 21.27]

for row, row_y in enumerate(PAIR_ROWS):
    place("nmos", PAIR_X, row_y, model="sg13_lv_nmos", w="52u", l="0.13u", ng=26)
    swap = row == 1

    # inp gates to the strap above, inn gates to the strap below
    up_centers, down_centers = [], []
    for finger in range(26):
        left = PAIR_X + 0.34 + finger * PAIR_PITCH
        center = left + 0.065
        on_inp = (finger % 4 in (0, 3)) != swap
        if on_inp:
            rect("poly", left, row_y + 2.0, left + 0.13, row_y + 2.25)
            gate_contact(center, row_y + 2.40, 0.13)
            up_centers.append(center)
        else:
            rect("poly", left, row_y - 0.25, left + 0.13, row_y)
            gate_contact(center, row_y - 0.40, 0.13)
            down_centers.append(center)
    rect("m1", -7.75, row_y + 2.22, up_centers[-1] + 0.15, row_y + 2.58)
    rect("m1", down_centers[0] - 0.15, row_y - 0.58, 7.75, row_y - 0.22)

    # drains: outp on the lower strap, outn on the upper one, sources in between
    for stripe in range(27):
        x = PAIR_X + 0.15 + stripe * PAIR_PITCH
        if stripe % 2:
            low, high = 0.905, 1.095
        elif (stripe % 4 == 2) != swap:
            low, high = 0.05, 0.65
        else:
            low, high = 1.35, 1.95
        rect("m1", x - 0.105, row_y + low - 0.05, x + 0.105, row_y + high + 0.05)
        cuts("via1", x - 0.095, row_y + low, x + 0.095, row_y + high)
    rect("m2", -6.78, row_y - 0.155, 6.78, row_y + 0.655)
    rect("m2", -6.78, row_y + 0.895, 6.78, row_y + 1.105)
    rect("m2", -6.78, row_y + 1.345, 6.78, row_y + 2.155)
    cuts("via2", 1.55, row_y + 0.05, 6.45, row_y + 0.65)
    cuts("via2", -0.95, row_y + 0.905, 0.95, row_y + 1.095)
    cuts("via2", -6.45, row_y + 1.35, -1.55, row_y + 1.95)

    # shorted dummies, gate and both sides on vss
    # left dummies tie down and right ones up, away from the gate strap that passes over them
    for x0, edge, step, tie in ((-7.80, row_y, -1, -8.50), (6.99, row_y + 2.0, 1, 8.50)):
        place("nmos", x0, row_y, model="sg13_lv_nmos", w="2u", l="0.13u", ng=1)
        gate = x0 + 0.34
        rect("poly", gate, edge, gate + 0.13, edge + step * 0.25)
        gate_contact(gate + 0.065, edge + step * 0.40, 0.13)
        for stripe in (x0 + 0.07, x0 + 0.58):
            rect("m1", stripe, edge, stripe + 0.16, edge + step * 0.25)
        rect("m1", tie, edge + step * 0.22, x0 + 0.74 if step < 0 else x0 + 0.07, edge + step * 0.58)

# gate straps of the two rows joined on Metal2 at the sides
for x, low, high in ((-7.50, 20.29, 23.67), (7.50, 17.49, 20.87)):
    for y in (low, high):
        rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.20, low - 0.10, x + 0.20, high + 0.10)

# substrate ties beside the pair
for x in (-9.10, 8.10):
    place("ptap1", x, 17.30, w="1u", l="6.55u")
    rect("psd", x - 0.03, 17.0, x + 1.03, 17.40)
    rect("m1", x + 0.08, 17.0, x + 0.92, 23.82)

# tail spine from the pair down through the tail rows
rect("m3", -1.0, 0.58, 1.0, 22.40)

# loads: triode pmos in one nwell around the ntap, rppd outside
LOAD_Y = 24.65
for x0 in (-3.64, 1.30):
    place("pmos", x0, LOAD_Y, model="sg13_lv_pmos", w="9.6u", l="0.13u", ng=4)
    for finger in range(4):
        left = x0 + 0.34 + finger * PAIR_PITCH
        rect("poly", left, LOAD_Y - 0.25, left + 0.13, LOAD_Y)
        gate_contact(left + 0.065, LOAD_Y - 0.40, 0.13)
    for stripe in (0, 2, 4):
        x = x0 + 0.07 + stripe * PAIR_PITCH
        rect("m1", x, LOAD_Y + 2.4, x + 0.16, 27.40)
    drains = [x0 + 0.15 + stripe * PAIR_PITCH for stripe in (1, 3)]
    for x in drains:
        rect("m1", x - 0.105, LOAD_Y, x + 0.105, LOAD_Y + 2.4)
        cuts("via1", x - 0.095, LOAD_Y + 0.05, x + 0.095, LOAD_Y + 2.35)
    rect("m2", drains[0] - 0.20, LOAD_Y + 0.045, drains[1] + 0.20, LOAD_Y + 2.355)
    cuts("via2", drains[0] - 0.15, LOAD_Y + 0.05, drains[1] + 0.15, LOAD_Y + 2.35)
rect("m1", -3.40, LOAD_Y - 0.58, 3.40, LOAD_Y - 0.22)
rect("nwell", -3.95, LOAD_Y - 0.31, 3.95, LOAD_Y + 2.71)
place("ntap1", -0.5, LOAD_Y, w="1u", l="2.4u")
rect("m1", -0.42, LOAD_Y + 2.3, 0.42, 27.40)

for x0, left, right in ((-7.15, -6.45, -4.82), (4.75, 4.82, 6.45)):
    place("rppd", x0, LOAD_Y, w="2.4u", l="1.865u")
    rect("m1", x0 + 0.02, LOAD_Y + 2.295, x0 + 2.38, 27.40)
    cuts("via1", left, LOAD_Y - 0.38, right, LOAD_Y - 0.18)
    rect("m2", left - 0.05, LOAD_Y - 0.385, right + 0.05, LOAD_Y - 0.175)
    cuts("via2", left, LOAD_Y - 0.38, right, LOAD_Y - 0.18)

rect("m1", -7.40, 27.27, 7.40, 27.87)

# output spines on Metal3
for x1, x2 in ((-6.50, -1.50), (1.50, 6.50)):
    rect("m3", x1, 17.70, x2, LOAD_Y + 2.40)

# ports
label("m1", "inp", -7.75, 23.49, -6.60, 23.85)
label("m1", "inn", 6.60, 17.31, 7.75, 17.67)
label("m3", "outp", 1.50, 26.00, 6.50, 27.05)
label("m3", "outn", -6.50, 26.00, -1.50, 27.05)
label("m1", "vbp", -0.60, LOAD_Y - 0.58, 0.60, LOAD_Y - 0.22)
label("m1", "vbn", -2.0, 0.0, 2.0, 0.36)
label("m1", "vdd", -7.40, 27.27, 7.40, 27.87)
label("m1", "vss", -10.60, 15.74, 10.60, 17.09)

# origin at the lower left corner
top.transform(pya.Trans(-top.bbox().left, -top.bbox().bottom))

gds = globals().get("gds", "build/layout/clk_last.gds")
ly.write(gds)

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(gds)
    tech = os.environ.get("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout"))
    view.load_layer_props(os.path.join(tech.split(":")[0], "tech", "sg13g2.lyp"))
    view.max_hier()

    # outlines of the drawing layers only, so that the image stays small
    drawn = {number for number, _ in LAYERS.values()} | {1}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source_datatype == 0 and node.source_layer in drawn
        node.dither_pattern = 1
        layer.next()

    box = top.dbbox()
    view.save_image_with_options(png, 800, round(800 * box.height() / box.width()), 0, 0, 0, box, False)
