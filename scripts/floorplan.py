#!/usr/bin/env python3
"""Write the macro's floorplan estimate of wire: cells/wires.spice, doc/floorplan_wires.rst and,
with --plot, doc/floorplan.png."""
import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16
WORDS = 4

# column geometry, as scripts/draw_column.py draws it (um)
PITCH = 5.35
ROW_HEIGHT = 3.165
ROW_GAP = 3.0
END_BAND = 9.45
COLUMN_HEIGHT = 65.09
TRACK_LENGTH = 63.24

# per-um capacitance from the column's extraction (signoff run of signoff/column.toml, CI run of
# commit 836aea3): rbl, a metal2 track, 12.73 fF over its 63.24 um, and rwl, a metal3 row line,
# 1.487 fF a 5.35 um column on average over the 16 rows
METAL2 = 12.73 / TRACK_LENGTH
METAL3 = 1.487 / PITCH

# lines inside the drawn column, for the block benches and the dummy lines that copy them (fF)
EXTRACTED = {"rbl": 12.73, "wbl": 12.10, "wwlb_column": 12.31, "rwl_column": 1.487, "wwl_column": 1.949,
             "pre_column": 0.188, "wpu_column": 0.170, "vgn_column": 0.193, "vgp_column": 0.187}

ARRAY_WIDTH = COLUMNS * PITCH

# blocks (x1, y1, x2, y2), the array's lower left corner at the origin
BLOCKS = {
    "array": (0, 0, ARRAY_WIDTH, COLUMN_HEIGHT),
    "word-line drivers": (-14, END_BAND, 0, COLUMN_HEIGHT),
    "decoder": (-36, 0, -14, COLUMN_HEIGHT),
    "timer": (-58, 0, -36, 22),
    "power gate": (-58, 22, -36, COLUMN_HEIGHT),
    "word-position drivers": (-36, -10, 0, 0),
    "sequencer": (-58, -46, 0, -10),
}
for bit in range(4):
    BLOCKS[f"bit slice {bit}"] = (bit * 4 * PITCH, -24, (bit + 1) * 4 * PITCH, 0)


def row_center(row):
    return END_BAND + row * ROW_HEIGHT + (ROW_GAP if row >= ROWS // 2 else 0) + ROW_HEIGHT / 2


def slice_x(bit, offset):
    return bit * 4 * PITCH + offset


def column_x(column, offset):
    return column * PITCH + offset


ROW_Y = [row_center(r) for r in range(ROWS)]
SEQ_EDGE = 0.0
SEQ_TOP = -10.0
SEQ_BOTTOM = -46.0


def nets():
    """Each net with the points that it joins; a route is taken as the half perimeter of their
    box, its width on metal3 and its height on metal2."""
    out = []

    # column-end controls and wwlb, each joining columns m, m+4, m+8, m+12 along the end band
    for name, offset, y in [("pre", 4.06, 5.23), ("wpu", 1.44, 5.23), ("vgp", 4.95, 2.11), ("vgn", 4.95, 0.26),
                            ("wwlb", 0.33, 0.0)]:
        for m in range(WORDS):
            points = [(0, -5)] + [(column_x(c, offset), y) for c in range(m, COLUMNS, WORDS)]
            out.append((f"{name}{m}", "word-position drivers", "four columns", points))

    # selects from the sequencer along the top of the slices, and to the word-position drivers
    for name, y in [("rsel", -3.0), ("wsel", -4.0)]:
        for m in range(WORDS):
            points = [(SEQ_EDGE, -12), (-18, -8)] + [(slice_x(b, 2 + 5 * m), y) for b in range(4)]
            out.append((f"{name}{m}", "sequencer", "four slices, word-position driver", points))
    out.append(("rd", "sequencer", "four senses", [(SEQ_EDGE, -15)] + [(slice_x(b, 3), -11) for b in range(4)]))
    out.append(("wden", "sequencer", "four write drivers", [(SEQ_EDGE, -20)] + [(slice_x(b, 3), -20) for b in range(4)]))
    for bit in range(4):
        out.append((f"dr{bit}", "sequencer", f"write driver {bit}", [(SEQ_EDGE, -22), (slice_x(bit, 8), -23)]))
        out.append((f"dout{bit}", f"sense {bit}", "sequencer", [(slice_x(bit, 18), -14), (SEQ_EDGE, -14)]))
        out.append((f"sin{bit}", f"column mux {bit}", f"sense {bit}", [(slice_x(bit, 10.7), -6), (slice_x(bit, 12), -9)]))
        out.append((f"wdo{bit}", f"write driver {bit}", f"column mux {bit}", [(slice_x(bit, 5), -17), (slice_x(bit, 6), -6)]))

    # sequencer to the row periphery and the timer
    for k in range(4):
        out.append((f"ra{k}", "sequencer", "decoder", [(-30 + 2 * k, SEQ_TOP), (-34 + 4 * k, 2)]))
    out.append(("wr", "sequencer", "decoder", [(-22, SEQ_TOP), (-18, 2)]))
    out.append(("wlreq", "sequencer", "timer", [(-44, SEQ_TOP), (-44, 4)]))
    out.append(("done", "timer", "sequencer", [(-50, 2), (-50, SEQ_TOP)]))
    out.append(("dwl", "timer", "sequencer", [(-48, 2), (-48, SEQ_TOP)]))
    out.append(("wlen", "timer", "decoder", [(-36, 10), (-30, 6)]))
    out.append(("pgood", "power gate", "sequencer", [(-56, 30), (-56, SEQ_TOP)]))

    # pins along the sequencer's lower edge that reach other blocks
    out.append(("sleep", "pin", "sequencer, power gate", [(-52, SEQ_BOTTOM), (-50, -30), (-56, 30)]))
    out.append(("mode", "pin", "timer", [(-40, SEQ_BOTTOM), (-40, 4)]))

    # rows: decoder to the drivers, and the lines that run along all sixteen rows
    for r in range(ROWS):
        out.append((f"x{r}", "decoder", f"word-line driver {r}", [(-15, ROW_Y[r]), (-13, ROW_Y[r])]))
    out.append(("rowrd", "decoder", "16 word-line drivers", [(-16, 8)] + [(-12, y) for y in ROW_Y]))
    out.append(("rowwr", "decoder", "16 word-line drivers", [(-16, 8)] + [(-11, y) for y in ROW_Y]))
    out.append(("clamp", "power gate", "16 word-line drivers", [(-36, 40)] + [(-9, y) for y in ROW_Y]))
    return out


# lines inside the decoder and the timer, each along the sixteen rows
INNER = [("decoder", f"low{k}", [(-28, 6)] + [(-27 + k, y) for y in ROW_Y[k::WORDS]]) for k in range(4)]
INNER += [("decoder", f"high{k}", [(-28, 6)] + [(-23 + k, y) for y in ROW_Y[4 * k:4 * k + 4]]) for k in range(4)]
INNER += [("decoder", "en_b", [(-24, 6)] + [(-18, y) for y in ROW_Y])]

# periphery supplies, taken as metal3 rails as long as the blocks that they run through
RAILS = [
    ("vddp", "slices, decoder, word-line and word-position drivers, timer", 4 * ARRAY_WIDTH + 2 * 56 + 36 + 22),
    ("vwlp", "word-line drivers, one rail a row and the spine", ROWS * 14 + 56),
]


def length(points):
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    return max(xs) - min(xs), max(ys) - min(ys)


def femto(dx, dy):
    return dx * METAL3 + dy * METAL2


def layer(dx, dy):
    if dx and dy:
        return "metal3 and metal2"
    return "metal3" if dx else "metal2"


def table():
    rows = []
    for name, source, target, points in nets():
        dx, dy = length(points)
        rows.append((name, f"{source} to {target}", dx + dy, layer(dx, dy), femto(dx, dy)))
    for block, name, points in INNER:
        dx, dy = length(points)
        rows.append((f"{block}: {name}", "along the rows", dx + dy, layer(dx, dy), femto(dx, dy)))
    for name, where, run in RAILS:
        rows.append((name, where, run, "metal3", run * METAL3))
    return rows


def wire(name):
    """Floorplan capacitance of a net or inner line, fF."""
    for row in table():
        if row[0] == name:
            return row[4]
    raise KeyError(name)


def block_loads():
    """Wire on each line of the block benches: the worst net of its kind, with the extracted part
    of the lines that run through the columns."""
    route = {row[0]: row[4] for row in table()}
    four = {name: max(route[f"{name}{m}"] for m in range(WORDS)) + WORDS * EXTRACTED[f"{name}_column"]
            for name in ("pre", "wpu", "vgn", "vgp")}
    return {
        "rbl": EXTRACTED["rbl"],
        "wbl": EXTRACTED["wbl"],
        "wwlb": max(route[f"wwlb{m}"] for m in range(WORDS)) + WORDS * EXTRACTED["wwlb_column"],
        "rwl": COLUMNS * EXTRACTED["rwl_column"],
        "wwl": COLUMNS * EXTRACTED["wwl_column"],
        "sin": max(route[f"sin{b}"] for b in range(4)),
        "rowrd": route["rowrd"],
        "rowwr": route["rowwr"],
        "clamp": route["clamp"],
        "wlen": route["wlen"],
        "dwl": route["dwl"],
        "done": route["done"],
        "vddp": route["vddp"],
        "vwlp": route["vwlp"],
        **four,
    }


def netlist():
    routed = [(name, femto(*length(points))) for name, _, _, points in nets()]
    routed += [(name, run * METAL3) for name, _, run in RAILS]
    ports = " ".join(name for name, _ in routed)
    lines = ["* generated by scripts/floorplan.py; edit the script, not this file", "",
             f".subckt wires {ports} vss"]
    lines += [f"cwire_{name} {name} vss {value:.2f}f" for name, value in routed]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def document():
    lines = ["Wire of the floorplan",
             "=====================",
             "",
             ".. generated by scripts/floorplan.py; edit the script, not this file",
             "",
             "Each route is taken as the half perimeter of the box around the points that it joins, its width "
             f"on metal3 at {METAL3:.3f} fF/um and its height on metal2 at {METAL2:.3f} fF/um. Both figures "
             "come from the column's extraction: rbl, a metal2 track, has 12.73 fF over 63.24 um, and rwl, "
             "a metal3 row line, 1.487 fF over a 5.35 um column. The rails are taken as metal3 over the blocks "
             "that they run through. Each capacitance is lumped at its net in cells/wires.spice, and the lines "
             "inside the decoder and the timer carry theirs in their own netlists. The floorplan is drawn to "
             "scale below, with the boxes of some routes.",
             "",
             ".. image:: floorplan.png",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Net",
             "     - Route",
             "     - Length (um)",
             "     - Layer",
             "     - Capacitance (fF)"]
    for name, route, run, metal, value in table():
        lines += [f"   * - {name}", f"     - {route}", f"     - {run:.1f}", f"     - {metal}", f"     - {value:.2f}"]
    lines += ["", "Lines inside the drawn column keep their extracted capacitance (fF), which the block benches "
              "and the dummy lines take as well:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Line", "     - Capacitance (fF)"]
    extracted = [("rbl", EXTRACTED["rbl"]), ("wbl", EXTRACTED["wbl"]),
                 ("wwlb, one column", EXTRACTED["wwlb_column"]),
                 ("rwl, sixteen columns", COLUMNS * EXTRACTED["rwl_column"]),
                 ("wwl, sixteen columns", COLUMNS * EXTRACTED["wwl_column"])]
    for name, value in extracted:
        lines += [f"   * - {name}", f"     - {value:.2f}"]
    return "\n".join(lines) + "\n"


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(8, 5))
    for name, (x1, y1, x2, y2) in BLOCKS.items():
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, linewidth=1))
        if not name.startswith("bit slice") or name.endswith("0"):
            label = "bit slice" if name.startswith("bit slice") else name
            rotation = 90 if y2 - y1 > 2.5 * (x2 - x1) else 0
            axes.text((x1 + x2) / 2, (y1 + y2) / 2, label, ha="center", va="center", fontsize=7, rotation=rotation)
    for c in range(1, COLUMNS):
        axes.plot([c * PITCH] * 2, [0, COLUMN_HEIGHT], color="0.8", linewidth=0.5)
    shown = {"pre0": "tab:blue", "rsel0": "tab:orange", "rd": "tab:green", "ra0": "tab:red",
             "clamp": "tab:purple", "dr3": "tab:brown"}
    for name, _, _, points in nets():
        if name not in shown:
            continue
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        axes.add_patch(Rectangle((min(xs), min(ys)), max(xs) - min(xs), max(ys) - min(ys), fill=False,
                                 edgecolor=shown[name], linestyle="--", linewidth=1, label=name))
    axes.set_xlim(-62, ARRAY_WIDTH + 4)
    axes.set_ylim(-50, COLUMN_HEIGHT + 4)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, title="route boxes", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()
    Path(args.cells, "wires.spice").write_text(netlist())
    Path(args.doc, "floorplan_wires.rst").write_text(document())
    if args.plot:
        plot(Path(args.doc, "floorplan.png"))


if __name__ == "__main__":
    main()
