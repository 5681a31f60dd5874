import os
import pya

# um; a row spans y 0 to HEIGHT, odd rows mirrored, so rows share the vss rail at every even boundary
WIDTH = 5.35
HEIGHT = 3.165
ROWS = 16
LANE_A, LANE_P, LANE_B = 0.8, 2.3, 3.8
WELL = (1.84, 2.76)
TRACK = {"wwlb": 0.33, "wbl": 1.18, "vdd": 2.3, "rbl": 3.8, "vss": 4.75, "vg": 5.2}
ROW_LINE = {"rwl": 0.65, "wwl": 1.25, "vdd": 1.97}
TIE = 3.0
BOTTOM = -9.45

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LAYER = {name: layout.layer(number, purpose) for name, number, purpose in [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0), ("psd", 14, 0), ("nwell", 31, 0),
    ("m1", 8, 0), ("via1", 19, 0), ("m2", 10, 0), ("via2", 29, 0), ("m3", 30, 0),
    ("m1.label", 8, 25), ("m2.label", 10, 25), ("m3.label", 30, 25)]}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, layer, name, x, y):
    cell.shapes(LAYER[layer + ".label"]).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, child, trans):
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def device(kind, **values):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in values.items()})


def mos(kind, w, l):
    return device(kind, w=w, l=l, ng=1)


def activ(part):
    return part.dbbox_per_layer(LAYER["activ"])


def poly_contact(cell, x, y, pad=True):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if pad:
        box(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.16)


def via1(cell, x, y, wide_x=True):
    dx, dy = (0.145, 0.105) if wide_x else (0.105, 0.22)
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "m1", x - dx, y - dy, x + dx, y + dy)


def via2(cell, x, y):
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, parts):
    # channels along y, each device sharing its upper contact with the next
    for part in parts:
        place(cell, part, pya.DTrans(pya.DTrans.R90, x + 0.15, y))
        y += activ(part).width() - 0.3


def single(cell, part, x, y, gate_y, mirror=False):
    # one periphery device with its gate along y, contacted at gate_y
    length = activ(part).width()
    place(cell, part, pya.DTrans(pya.DTrans.M90, x + length, y) if mirror else pya.DTrans(x, y))
    gate = x + length / 2
    box(cell, "poly", gate - 0.065, y + activ(part).height() / 2, gate + 0.065, gate_y)
    poly_contact(cell, gate, gate_y)


def draw_bitcell(cell):
    # lane a: m6, m2, m9 from the vss rail up; lane p: m4, m5, m3; lane b: m7, m8 and then m1
    stack(cell, LANE_A, -0.15, [mos("nmos", "0.3u", "0.13u"), mos("nmos", "0.3u", "0.13u"), mos("nmos", "0.15u", "1u")])
    stack(cell, LANE_P, 0.31, [mos("pmos", "0.15u", "0.5u"), mos("pmos", "0.15u", "0.13u"), mos("pmos", "0.15u", "0.5u")])
    stack(cell, LANE_B, 0.33, [mos("nmos", "0.2u", "0.13u"), mos("nmos", "0.2u", "0.13u")])
    stack(cell, LANE_B, 2.01, [mos("nmos", "0.3u", "0.18u")])
    box(cell, "nwell", WELL[0], 0, WELL[1], HEIGHT)
    box(cell, "psd", LANE_P - 0.375, -0.15, LANE_P + 0.375, 0.15)

    # vss rail and substrate tie, both shared with the mirrored row below
    box(cell, "m1", 0, -0.11, 0.62, 0.11)
    box(cell, "m1", 0.62, -0.15, WIDTH, 0.15)
    place(cell, device("ptap1", w="0.8u", l="0.3u"), pya.DTrans(4.3, -0.15))

    # gate lines: qb through all three lanes, q from m3 to m1, wwl from m9 to m5
    box(cell, "poly", LANE_A, 0.70, LANE_B, 0.83)
    box(cell, "poly", 1.45, 2.29, LANE_P, 2.59)
    box(cell, "poly", LANE_P, 2.35, LANE_B, 2.53)
    box(cell, "poly", LANE_A, 1.62, 2.80, 1.75)

    # q
    box(cell, "m1", LANE_A, 0.94, 1.68, 1.10)
    box(cell, "m1", 1.52, 0.38, LANE_P, 0.54)
    box(cell, "m1", 1.52, 0.38, 1.68, 2.59)
    poly_contact(cell, 1.6, 2.44, pad=False)

    # qb
    box(cell, "m1", LANE_P, 2.83, 3.29, 2.99)
    box(cell, "m1", 3.13, 2.08, LANE_B, 2.24)
    box(cell, "m1", 3.13, 0.615, 3.29, 2.99)
    poly_contact(cell, 3.21, 0.765)

    # wwlb: the rail is narrowed here so that m6's gate contact fits below m2's gate
    box(cell, "poly", 0.18, 0.19, LANE_A, 0.32)
    box(cell, "poly", 0.18, 0.22, 0.48, 0.52)
    box(cell, "cont", 0.25, 0.29, 0.41, 0.45)
    box(cell, "m1", 0.20, 0.29, 0.46, 0.45)
    box(cell, "m1", 0.225, 0.29, 0.435, 0.745)
    box(cell, "via1", 0.235, 0.505, 0.425, 0.695)

    # inner contacts grown to the minimum metal1 area
    box(cell, "m1", 0.67, 0.33, 0.93, 0.69)
    box(cell, "m1", 3.70, 0.79, 3.90, 1.28)
    box(cell, "m1", 2.22, 1.0, 2.38, 1.57)

    # wwl
    poly_contact(cell, 2.80, 1.685)
    box(cell, "via1", 2.705, 1.59, 2.895, 1.78)
    box(cell, "m2", 2.68, 1.10, 2.92, 1.835)
    via2(cell, 2.80, ROW_LINE["wwl"])

    # rwl
    box(cell, "poly", LANE_B, 1.27, 4.43, 1.40)
    box(cell, "poly", 4.13, 1.03, 4.43, 1.43)
    box(cell, "cont", 4.20, 1.10, 4.36, 1.26)
    box(cell, "m1", 4.13, 1.02, 4.43, 1.33)
    box(cell, "via1", 4.185, 1.085, 4.375, 1.275)
    box(cell, "m2", 4.18, 0.50, 4.38, 1.33)
    via2(cell, 4.28, ROW_LINE["rwl"])

    # wbl and rbl contacts; vg falls before rwl rises while rbl floats, so the vss strap runs between them
    box(cell, "m1", LANE_A - 0.105, 2.33, TRACK["wbl"] + 0.145, 2.59)
    box(cell, "via1", TRACK["wbl"] - 0.095, 2.365, TRACK["wbl"] + 0.095, 2.555)
    box(cell, "m1", 3.635, 1.475, 3.965, 1.765)
    box(cell, "via1", LANE_B - 0.095, 1.525, LANE_B + 0.095, 1.715)
    box(cell, "m1", LANE_B, 0.40, 5.30, 0.56)
    via1(cell, TRACK["vg"], 0.48)

    # supplies
    via1(cell, LANE_P, ROW_LINE["vdd"], wide_x=False)
    via2(cell, LANE_P, ROW_LINE["vdd"])
    box(cell, "m1", 3.695, 2.50, 3.905, 2.94)
    box(cell, "m1", LANE_B, 2.64, 4.9, 2.80)
    via1(cell, TRACK["vss"], 2.72)
    box(cell, "via1", TRACK["vss"] - 0.095, -0.095, TRACK["vss"] + 0.095, 0.095)

    for name, x in TRACK.items():
        half = 0.145 if name == "vdd" else 0.1
        box(cell, "m2", x - half, -0.15, x + half, HEIGHT)
    for y in ROW_LINE.values():
        box(cell, "m3", 0, y - 0.105, WIDTH, y + 0.105)


def draw_tie(cell):
    # ntap1 draws nBuLay, which must keep 1 um from every n+ area of another net
    place(cell, device("ntap1", w="1u", l="0.52u"), pya.DTrans(LANE_P - 0.5, 0.24))
    box(cell, "nwell", WELL[0], 0, WELL[1], 1.0)
    box(cell, "via1", LANE_P - 0.095, 0.405, LANE_P + 0.095, 0.595)
    box(cell, "m2", LANE_P - 0.145, 0, LANE_P + 0.145, 1.0)


def draw_periphery(cell):
    # wbl pull-up and rbl precharge
    single(cell, mos("pmos", "0.6u", "0.13u"), 1.03, -5.16, -4.22)
    single(cell, mos("pmos", "1u", "0.13u"), 3.65, -5.56, -4.22, mirror=True)

    # vg pull-up and pull-down
    single(cell, mos("pmos", "0.5u", "0.13u"), 4.54, -7.0, -7.34, mirror=True)
    single(cell, mos("nmos", "1u", "0.13u"), 4.54, -8.85, -9.19, mirror=True)

    # vddp well, rail and tie; the well keeps 2.2 um from the cells' tie for NBL.d
    box(cell, "nwell", 0, -7.31, WIDTH, -4.25)
    box(cell, "m1", 0, -5.95, WIDTH, -5.75)
    box(cell, "m1", 1.61, -5.95, 1.77, -4.56)
    box(cell, "m1", 4.23, -5.95, 4.39, -4.56)
    box(cell, "m1", 4.61, -6.5, 4.77, -5.75)
    place(cell, device("ntap1", w="1u", l="0.52u"), pya.DTrans(1.0, -6.67))
    box(cell, "m1", 1.3, -6.4, 1.7, -5.8)

    # drains to their tracks
    via1(cell, TRACK["wbl"], -4.86, wide_x=False)
    via1(cell, TRACK["rbl"], -5.06, wide_x=False)
    via1(cell, TRACK["vg"], -6.75, wide_x=False)
    via1(cell, TRACK["vg"], -8.35, wide_x=False)
    via1(cell, TRACK["vss"], -8.35)

    for name, x, y in [("wpu", 1.435, -4.22), ("pre", 4.055, -4.22), ("vgp", 4.945, -7.34), ("vgn", 4.945, -9.19)]:
        label(cell, "m1", name, x, y)
    label(cell, "m1", "vddp", 3.0, -5.85)


def row_base(row):
    return row * HEIGHT + (TIE if row >= ROWS // 2 else 0)


core = layout.create_cell("bitcell_core")
draw_bitcell(core)
tie = layout.create_cell("welltie")
draw_tie(tie)

# the bit cell alone carries the well tie that the column has at its ends
bitcell = layout.create_cell("bitcell")
place(bitcell, core, pya.DTrans())
place(bitcell, tie, pya.DTrans(0, HEIGHT + 0.495))
box(bitcell, "nwell", WELL[0], HEIGHT, WELL[1], HEIGHT + 0.495)
box(bitcell, "m2", LANE_P - 0.145, HEIGHT, LANE_P + 0.145, HEIGHT + 0.495)
for name in ("wwlb", "wbl", "rbl", "vg"):
    label(bitcell, "m2", name, TRACK[name], 1.5)
for name, y in ROW_LINE.items():
    label(bitcell, "m3", name, 0.3, y)
label(bitcell, "m1", "vss", 2.3, 0)
label(bitcell, "m1", "q", 1.6, 1.5)
label(bitcell, "m1", "qb", 3.21, 1.5)

column = layout.create_cell("column")
for row in range(ROWS):
    base = row_base(row)
    place(column, core, pya.DTrans(pya.DTrans.M0, 0, base + HEIGHT) if row % 2 else pya.DTrans(0, base))
    for name in ("wwl", "rwl"):
        y = HEIGHT - ROW_LINE[name] if row % 2 else ROW_LINE[name]
        label(column, "m3", f"{name}{row}", 0.3, base + y)

# well ties below row 0, between rows 7 and 8 for LU.a, and above row 15
middle = row_base(ROWS // 2 - 1) + HEIGHT
top = row_base(ROWS - 1) + HEIGHT
for trans in [pya.DTrans(pya.DTrans.M0, 0, -1.0), pya.DTrans(0, middle + 1.0), pya.DTrans(0, top + 1.0)]:
    place(column, tie, trans)
for y1, y2 in [(-1.0, 0), (middle, middle + TIE), (top, top + 1.0)]:
    box(column, "nwell", WELL[0], y1, WELL[1], y2)

draw_periphery(column)
for name in ("wwlb", "wbl", "rbl", "vg"):
    box(column, "m2", TRACK[name] - 0.1, BOTTOM, TRACK[name] + 0.1, top + 0.15)
    label(column, "m2", name, TRACK[name], BOTTOM + 0.3)
box(column, "m2", TRACK["vdd"] - 0.145, -2.0, TRACK["vdd"] + 0.145, top + 2.0)
box(column, "m2", TRACK["vss"] - 0.1, -8.5, TRACK["vss"] + 0.1, top + 0.15)
label(column, "m2", "vdd", TRACK["vdd"], -1.0)
label(column, "m1", "vss", 2.3, 0)

folder = os.path.join("build", "gds")
os.makedirs(folder, exist_ok=True)
bitcell.write(os.path.join(folder, "bitcell.gds"))
column.write(os.path.join(folder, "column.gds"))
print(f"column {WIDTH:.2f} x {column.dbbox().height():.2f} um, bit cell {WIDTH:.2f} x {HEIGHT:.3f} um")
