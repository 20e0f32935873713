import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("sel_mcml")

POLY = ly.layer(5, 0)
METAL1 = ly.layer(8, 0)
METAL2 = ly.layer(10, 0)
METAL3 = ly.layer(30, 0)
NWELL = ly.layer(31, 0)
PIN = {METAL1: (8, 2, 25), METAL2: (10, 2, 25), METAL3: (30, 2, 25)}

# floorplan, mirrored about CENTER
CENTER = 12.15
WIDTH = 2 * CENTER
TAIL_Y = 1.8
CLOCK_Y = 7.6
DATA_Y = 13.4
LOAD_Y = 19.2
HEIGHT = LOAD_Y + 6.2
FINGER = 4.0

UNIT_PITCH = 1.02
UNIT_WIDTH = 1.32
DUMMY_WIDTH = 0.81
TAIL_WIDTH = 17.9
TAIL_PITCH = 0.88
ROW_GAP = 0.3
HALF_TRACK = 0.5

# common centroid, and its mirror image swaps the two devices
PATTERN = "ABBABAAB"
PAIR_WIDTH = (len(PATTERN) - 1) * UNIT_PITCH + UNIT_WIDTH

# gate contacts sit below the active for device A and above it for device B
GATE_BELOW = -0.46
GATE_ABOVE = FINGER + 0.46
HALF_STRAP = 0.24

TAIL_OFFSET = 3.6
SOURCE_OFFSET = 2.0
OUTPUT_OFFSET = 3.3
CLOCK_OFFSET = 0.9

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = ly.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(min(left, right), min(bottom, top_edge),
                                      max(left, right), max(bottom, top_edge)))


def mirror(x, width=0.0):
    return 2 * CENTER - x - width


def via(bottom_layer, top_layer, x, y, columns=1, rows=2):
    cell = ly.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom_layer, "t_layer": top_layer,
        "vn_columns": columns, "vn_rows": rows})
    place(cell, x, y)

    # the metal2 landing of a metal1 to metal3 stack is under the minimum area
    if bottom_layer == "Metal1" and top_layer == "Metal3":
        landing = cell.bbox_per_layer(METAL2).to_dtype(ly.dbu).enlarged(0.02, 0.02)
        top.shapes(METAL2).insert(landing.moved(x, y))


def poly_contact(x, y):
    place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)


def pin(layer, name, left, bottom, right, top_edge):
    number, pin_type, text_type = PIN[layer]
    box(layer, left, bottom, right, top_edge)
    box(ly.layer(number, pin_type), left, bottom, right, top_edge)
    text = pya.DText(name, pya.DTrans((left + right) / 2, (bottom + top_edge) / 2))
    top.shapes(ly.layer(number, text_type)).insert(text)


def track(left, right, y_center):
    box(METAL2, left, y_center - HALF_TRACK, right, y_center + HALF_TRACK)


def side_pin(name, x_via, y, outward):
    # gate straps leave the cell on metal2 to clear the vss columns
    via("Metal1", "Metal2", x_via, y, columns=2, rows=1)
    edge = 0.0 if outward < 0 else WIDTH
    box(METAL2, x_via - 0.35 * outward, y - HALF_STRAP, edge, y + HALF_STRAP)
    pin(METAL2, name, edge, y - HALF_STRAP, edge - 0.5 * outward, y + HALF_STRAP)


unit = pcell("nmos", model="sg13_lv_nmos", w="8u", l="0.13u", ng="2")
single = pcell("nmos", model="sg13_lv_nmos", w="4u", l="0.13u", ng="1")
tail = pcell("nmos", model="sg13_lv_nmos", w="80u", l="0.5u", ng="20")
load = pcell("pmos", model="sg13_lv_pmos", w="4u", l="0.13u", ng="1")
resistor = pcell("rppd", w="1u", l="1.885u")
ptap = pcell("ptap1", w="1u", l="0.78u")
ntap = pcell("ntap1", w="1u", l="1u")


def pair(left, y, gates, drains, source, tracks, flip=False):
    contacts = {gates[0]: [], gates[1]: []}
    sources = set()

    for index, device in enumerate(PATTERN):
        x = left + index * UNIT_PITCH
        if flip:
            x = mirror(x, UNIT_WIDTH)
        place(unit, x, y)
        which = 0 if device == "A" else 1

        if which == 0:
            box(POLY, x + 0.34, y - 0.62, x + 0.98, y - 0.18)
            poly_contact(x + 0.66, y + GATE_BELOW)
        else:
            box(POLY, x + 0.34, y + FINGER + 0.18, x + 0.98, y + FINGER + 0.62)
            poly_contact(x + 0.66, y + GATE_ABOVE)
        contacts[gates[which]].append(x + 0.66)

        via("Metal1", "Metal2", x + 0.66, tracks[drains[which]])
        sources.update((round(x + 0.15, 3), round(x + 1.17, 3)))

    for x in sources:
        via("Metal1", "Metal2", x, tracks[source])

    low = left if not flip else mirror(left, PAIR_WIDTH)
    for net in (source,) + tuple(drains):
        track(low, low + PAIR_WIDTH, tracks[net])

    # gate straps
    outward = 1 if flip else -1
    straps = {}
    for which, level in ((0, GATE_BELOW), (1, GATE_ABOVE)):
        positions = contacts[gates[which]]
        inner = max(positions) if not flip else min(positions)
        outer = min(positions) if not flip else max(positions)
        box(METAL1, outer + 0.9 * outward, y + level - HALF_STRAP, inner - 0.25 * outward, y + level + HALF_STRAP)
        straps[gates[which]] = (outer + 0.55 * outward, y + level)
    return straps


def dummy(x, y, fingers=1):
    cell = single if fingers == 1 else unit
    place(cell, x, y)
    width = DUMMY_WIDTH if fingers == 1 else UNIT_WIDTH
    center = x + width / 2
    if fingers == 1:
        box(POLY, center - 0.15, y + FINGER + 0.18, center + 0.15, y + FINGER + 0.62)
    else:
        box(POLY, x + 0.34, y + FINGER + 0.18, x + 0.98, y + FINGER + 0.62)
    poly_contact(center, y + GATE_ABOVE)

    # gate, source and drain all on vss, so LVS drops the dummy
    box(METAL1, x + 0.07, y, x + width - 0.07, y + GATE_ABOVE + HALF_STRAP)


# vss rail and columns
box(METAL1, 0, 0, WIDTH, 1.2)
for index in range(12):
    place(ptap, 0.1 + index * 2.1, 0.21)
for x in (0.0, WIDTH - 1.1):
    box(METAL1, x, 0, x + 1.1, DATA_Y + 2.4)
    for y in (CLOCK_Y + 1.61, DATA_Y + 1.61):
        place(ptap, x + 0.05, y)
pin(METAL1, "vss", 0, 0, 1.0, 1.2)

# tail, 20 fingers with vss at both ends
tail_left = CENTER - TAIL_WIDTH / 2
place(tail, tail_left, TAIL_Y)
box(POLY, tail_left + 0.34, TAIL_Y + FINGER + 0.18, tail_left + TAIL_WIDTH - 0.34, TAIL_Y + FINGER + 0.62)
for finger in range(20):
    poly_contact(tail_left + 0.59 + finger * TAIL_PITCH, TAIL_Y + GATE_ABOVE)
for stripe in range(21):
    x = tail_left + 0.15 + stripe * TAIL_PITCH
    if stripe % 2 == 0:
        box(METAL1, x - 0.08, 1.2, x + 0.08, TAIL_Y)
    else:
        via("Metal1", "Metal2", x, TAIL_Y + 2.0)
track(tail_left, tail_left + TAIL_WIDTH, TAIL_Y + 2.0)
box(METAL1, tail_left - 0.3, TAIL_Y + GATE_ABOVE - HALF_STRAP, tail_left + TAIL_WIDTH - 0.34, TAIL_Y + GATE_ABOVE + HALF_STRAP)
side_pin("vbn", tail_left + 0.05, TAIL_Y + GATE_ABOVE, -1)

# clock pair
clock_tracks = {"na": CLOCK_Y + 0.7, "tail": CLOCK_Y + 2.0, "nb": CLOCK_Y + 3.3}
clock_left = CENTER - PAIR_WIDTH / 2
pair(clock_left, CLOCK_Y, ("ckp", "ckn"), ("na", "nb"), "tail", clock_tracks)
for x in (clock_left - ROW_GAP - DUMMY_WIDTH, mirror(clock_left - ROW_GAP - DUMMY_WIDTH, DUMMY_WIDTH)):
    dummy(x, CLOCK_Y)
box(METAL1, 1.1, CLOCK_Y + 1.6, clock_left - ROW_GAP - 0.07, CLOCK_Y + 2.4)
box(METAL1, WIDTH - 1.1, CLOCK_Y + 1.6, mirror(clock_left - ROW_GAP - 0.07), CLOCK_Y + 2.4)
for x in (clock_left - ROW_GAP - DUMMY_WIDTH - 1.5, mirror(clock_left - ROW_GAP - DUMMY_WIDTH - 1.5, 1.0)):
    place(ptap, x, CLOCK_Y + 1.61)

# tail to clock sources
for x in (CENTER - TAIL_OFFSET, CENTER + TAIL_OFFSET):
    via("Metal2", "Metal3", x, TAIL_Y + 2.0, columns=2, rows=2)
    via("Metal2", "Metal3", x, clock_tracks["tail"], columns=2, rows=2)
    box(METAL3, x - 0.5, TAIL_Y + 1.7, x + 0.5, clock_tracks["tail"] + 0.3)

# clock inputs arrive from below
for name, x, level in (("ckp", CENTER - CLOCK_OFFSET, CLOCK_Y + GATE_BELOW),
                       ("ckn", CENTER + CLOCK_OFFSET, CLOCK_Y + GATE_ABOVE)):
    via("Metal1", "Metal3", x, level, columns=2, rows=1)
    box(METAL3, x - 0.25, 0, x + 0.25, level + 0.1)
    pin(METAL3, name, x - 0.25, 0, x + 0.25, 0.5)

# data pairs, the b pair mirrored onto nb
data_tracks = {"outn": DATA_Y + 0.7, "na": DATA_Y + 2.0, "nb": DATA_Y + 2.0, "outp": DATA_Y + 3.3}
data_left = CENTER - UNIT_WIDTH / 2 - ROW_GAP - PAIR_WIDTH
a_straps = pair(data_left, DATA_Y, ("ap", "an"), ("outn", "outp"), "na", data_tracks)
b_straps = pair(data_left, DATA_Y, ("bp", "bn"), ("outn", "outp"), "nb", data_tracks, flip=True)
for name, (x, y) in a_straps.items():
    side_pin(name, x, y, -1)
for name, (x, y) in b_straps.items():
    side_pin(name, x, y, 1)
for net in ("outn", "outp"):
    track(data_left + PAIR_WIDTH, mirror(data_left + PAIR_WIDTH), data_tracks[net])

# data dummies, the middle one tied to the rail through metal3
outer_dummy = data_left - ROW_GAP - DUMMY_WIDTH
for x in (outer_dummy, mirror(outer_dummy, DUMMY_WIDTH)):
    dummy(x, DATA_Y)
box(METAL1, 1.1, DATA_Y + 1.6, outer_dummy + 0.3, DATA_Y + 2.4)
box(METAL1, WIDTH - 1.1, DATA_Y + 1.6, mirror(outer_dummy + 0.3), DATA_Y + 2.4)
dummy(CENTER - UNIT_WIDTH / 2, DATA_Y, fingers=2)
box(METAL1, CENTER - 0.59, DATA_Y - 0.81, CENTER + 0.59, DATA_Y)
via("Metal1", "Metal3", CENTER, DATA_Y + GATE_BELOW)
via("Metal1", "Metal3", CENTER, 0.6)
box(METAL3, CENTER - 0.25, 0.25, CENTER + 0.25, DATA_Y + GATE_BELOW + 0.35)

# clock drains to the data pair sources
for name, x in (("na", CENTER - SOURCE_OFFSET), ("nb", CENTER + SOURCE_OFFSET)):
    via("Metal2", "Metal3", x, clock_tracks[name], columns=2, rows=2)
    via("Metal2", "Metal3", x, data_tracks[name], columns=2, rows=2)
    box(METAL3, x - 0.5, clock_tracks[name] - 0.3, x + 0.5, data_tracks[name] + 0.3)

# pmos loads, sharing the vdd source
load_left = CENTER - 0.66
place(load, load_left, LOAD_Y)
place(load, load_left + 0.51, LOAD_Y)
box(NWELL, CENTER - 0.97, LOAD_Y - 0.31, CENTER + 0.97, LOAD_Y + 5.84)
box(POLY, CENTER - 0.32, LOAD_Y - 0.62, CENTER + 0.32, LOAD_Y - 0.18)
poly_contact(CENTER, LOAD_Y + GATE_BELOW)
# full width, so that an and bn see the same strap
box(METAL1, 1.5, LOAD_Y + GATE_BELOW - HALF_STRAP, WIDTH - 1.5, LOAD_Y + GATE_BELOW + HALF_STRAP)
side_pin("vbp", 1.85, LOAD_Y + GATE_BELOW, -1)
place(ntap, CENTER - 0.5, LOAD_Y + 4.6)
box(METAL1, CENTER - 0.24, LOAD_Y + FINGER, CENTER + 0.24, LOAD_Y + 4.7)

# vdd rail
box(METAL1, 0, LOAD_Y + 5.0, WIDTH, HEIGHT)
pin(METAL1, "vdd", 0, LOAD_Y + 5.0, 1.0, HEIGHT)

# resistor loads and outputs, mirrored
for name, side in (("outp", -1), ("outn", 1)):
    drain = CENTER + 0.51 * side
    resistor_x = CENTER + 5.0 * side - 0.5
    riser = CENTER + OUTPUT_OFFSET * side
    level = LOAD_Y + 2.0
    place(resistor, resistor_x, level + 0.28)
    box(METAL1, resistor_x + 0.02, level + 2.3, resistor_x + 0.98, LOAD_Y + 5.0)
    via("Metal1", "Metal2", drain, level)
    via("Metal1", "Metal2", resistor_x + 0.5, level, columns=2, rows=1)
    box(METAL2, drain - 0.1 * side, level - HALF_TRACK, resistor_x + 0.5 + 0.35 * side, level + HALF_TRACK)
    via("Metal2", "Metal3", riser, level, columns=2, rows=2)
    via("Metal2", "Metal3", riser, data_tracks[name], columns=2, rows=2)
    box(METAL3, riser - 0.5, data_tracks[name] - 0.3, riser + 0.5, HEIGHT)
    pin(METAL3, name, riser - 0.5, HEIGHT - 0.5, riser + 0.5, HEIGHT)

ly.write(gds)

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()

    # markers and implants only clutter the picture
    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (28, 0),
             (8, 25), (10, 25), (30, 25)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.zoom_fit()
    view.save_image_with_options(png, 800, round(800 * HEIGHT / WIDTH), 0, 0, 0, pya.DBox(), False)
