#!/usr/bin/env python3
"""Layout of cal_array: two sides of 31 cap_cmim units in a common-centroid 8 x 8 grid."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cal_array.gds"

# Unit of each place, row 7 at the top. pK and nK belong to bottom-plate group K of each side
# (bp_pK, bp_nK), d is a spare place drawn as a dummy. The p side sits on the places where
# row + column is even. Every group but the single units is symmetric about the centre, and
# the n side is the p side mirrored left to right.
PLACEMENT = """
n3 p4 n4 p5 n5 p4 n4 p3
p5 n5 p3 n3 p3 n3 p5 n5
n5 p3 n2 p1 n1 p2 n3 p5
p4 n4 p2 d  d  n2 p4 n4
n4 p4 n2 p0 n0 p2 n4 p4
p5 n3 p2 n1 p1 n2 p3 n5
n5 p5 n3 p3 n3 p3 n5 p5
p3 n4 p4 n5 p5 n4 p4 n3
"""

# layers from the kit's layer map (number, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)

# geometry in nm
PITCH_X = 6200
PITCH_Y = 8800
SIZE = 8
MIM_HALF = 1195          # 2.39 um unit, 9.3 fF with its 0.35 fF of top-plate fringe
PLATE_HALF = MIM_HALF + 600   # MIM.c, 0.6 um of Metal5 around the MIM
VMIM_SIZE = 420
VMIM_CENTRE = 630
VIA_SIZE = 190
TOPVIA1_SIZE = 420
CONT_SIZE = 160

# An idle group's bottom plate sits on its summing node while a selected one moves with the mass,
# so any capacitance between two bottom-plate nets, or from one to the other side's sense net,
# would change the steps. Every bottom-plate net is therefore wrapped in vss from the plate down.
# The top plate covers the whole Metal5 plate, so that no edge of a sense bus or of a unit of the
# other side sees a bottom plate. This adds about 0.35 fF to every unit, the same for each.
TOP_HALF = 1870
PLATE_GAP = 1000         # Metal5 plate to the vss sheet
BUS_WIDTH = 1700
STUB_WIDTH = 1640
TOPMETAL1_GAP = 1700     # TM1.b is 1.64 um

# Bottom-plate tracks run on Metal3 between vss planes on Metal2 and Metal4, each in a lane of
# its own with a vss wall on either side. Four lanes share the pitch of a column.
LANE_PITCH = 1550
LINK_LANES = 6
LINK_PITCH = 1550
TRACK_WIDTH = 260
WALL_WIDTH = 200
WALL_CLEAR = 600         # wall end to a jog
ISLAND_X = 300
ISLAND_Y = 500           # M4.d and M2.d: at least 0.144 um2
ISLAND_MARGIN = 225      # Metal4 plane to an island
JOINT_MARGIN = 250       # Metal2 plane to an island
LINE_WIDTH = 300
LINE_PITCH = 1500
HALO = 9000              # Magic's sidehalo is 8 um
BLOCK_MARGIN = 600

# Island and lane of a unit, by its distance in rows from its edge of the array, for the left
# half (mirrored on the right). The two rows nearest the edge drop straight into the inner
# lanes; the two inner rows jog out to the outer lanes, past which the others do not run.
ROUTES = {0: (775, 775), 1: (-775, -775), 2: (775, 2325), 3: (-775, -2325)}

# Collecting lines on Metal1 under the lower half, in steps of LINE_PITCH above the centre of
# row 0; the upper half is the same turned about the centre of the array. Each group's line
# sits among its own units, which keeps the tracks short.
LINES = {"n4": 0, "p4": 1, "p5": 2, "n5": 3, "p3": 4, "n3": 5, "p1": 8, "n1": 9, "p2": 10, "n2": 11,
         "p0": 16, "n0": 17}

# substrate tap ring
RING_WIDTH = 400
PSD_MARGIN = 100
CONT_PITCH = 500
VIA1_PITCH = 2000


def placement(text=PLACEMENT):
    """Unit name of every place, keyed by (row, column), row 0 at the bottom."""
    rows = [line.split() for line in text.strip().splitlines()]
    return {(SIZE - 1 - top, column): name for top, row in enumerate(rows) for column, name in enumerate(row)}


def centre(row, column):
    """Centre of a place of the grid; rows and columns -1 and 8 are the dummy ring."""
    return (column - 3.5) * PITCH_X, (row - 3.5) * PITCH_Y


def net_of(name):
    return "vss" if name == "d" else "bp_" + name


def channel_y(index):
    """TopMetal1 bus channel between rows index - 1 and index."""
    return (index - 4) * PITCH_Y


def route(row, column):
    """Island and lane x of a unit's bottom plate, its half and its depth in rows from that edge."""
    x, _ = centre(row, column)
    depth = row if row < SIZE // 2 else SIZE - 1 - row
    island, lane = ROUTES[depth]
    sign = 1 if column < SIZE // 2 else -1
    return x + sign * island, x + sign * lane, "bottom" if row < SIZE // 2 else "top", depth


def walls(top):
    """vss walls on Metal3 between the lanes of the columns, as (x, y0, y1), up to +/- top."""
    found = []
    for column in range(SIZE):
        x, _ = centre(0, column)
        sign = 1 if column < SIZE // 2 else -1
        found.append((x, -top, top))
        for depth in (2, 3):
            island, lane = ROUTES[depth]
            wall = x + sign * (island + lane) / 2
            low, high = centre(depth, 0)[1], centre(SIZE - 1 - depth, 0)[1]
            found.append((wall, -top, low - WALL_CLEAR))
            found.append((wall, high + WALL_CLEAR, top))
    for column in range(-1, SIZE):
        found.append((centre(0, column)[0] + PITCH_X / 2, -top, top))
    return found


class Drawing:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("cal_array")

    def rectangle(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1])

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(self.rectangle(layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def plane(self, layer, outline, holes):
        """A sheet of vss metal with an opening around every island of another net."""
        cut = [self.rectangle(layer, *hole) for hole in holes]
        self.cell.add(*gdstk.boolean(self.rectangle(layer, *outline), cut, "not", layer=layer[0], datatype=layer[1]))

    def label(self, pin, text, net, x, y, half_x, half_y):
        self.box(pin, x - half_x, y - half_y, x + half_x, y + half_y)
        self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text[0], texttype=text[1]))

    def unit(self, x, y):
        self.box(MIM, x - MIM_HALF, y - MIM_HALF, x + MIM_HALF, y + MIM_HALF)
        self.box(TOPMETAL1, x - TOP_HALF, y - TOP_HALF, x + TOP_HALF, y + TOP_HALF)
        for dx in (-VMIM_CENTRE, VMIM_CENTRE):
            for dy in (-VMIM_CENTRE, VMIM_CENTRE):
                self.square(VMIM, x + dx, y + dy, VMIM_SIZE)


def draw(places):
    drawing = Drawing()
    low, high = centre(-1, -1), centre(SIZE, SIZE)
    live = {place: net_of(name) for place, name in places.items() if name != "d"}

    # units and dummy ring
    for row in range(-1, SIZE + 1):
        for column in range(-1, SIZE + 1):
            drawing.unit(*centre(row, column))

    # Metal5: a plate for every live unit in a vss sheet that also forms the dummies' plates
    sheet = (low[0] - PLATE_HALF, low[1] - PLATE_HALF, high[0] + PLATE_HALF, high[1] + PLATE_HALF)
    openings = []
    for place in live:
        x, y = centre(*place)
        drawing.box(METAL5, x - PLATE_HALF, y - PLATE_HALF, x + PLATE_HALF, y + PLATE_HALF)
        reach = PLATE_HALF + PLATE_GAP
        openings.append((x - reach, y - reach, x + reach, y + reach))
    drawing.plane(METAL5, sheet, openings)

    # sense buses: p on the even channels from the left spine, n on the odd ones from the right
    spine_p = low[0] - TOP_HALF - TOPMETAL1_GAP - BUS_WIDTH / 2
    spine_n = high[0] + TOP_HALF + TOPMETAL1_GAP + BUS_WIDTH / 2
    first_x, last_x = centre(0, 0)[0], centre(0, SIZE - 1)[0]
    for index in range(SIZE + 1):
        y = channel_y(index)
        if index % 2 == 0:
            drawing.box(TOPMETAL1, spine_p - BUS_WIDTH / 2, y - BUS_WIDTH / 2, last_x + TOP_HALF, y + BUS_WIDTH / 2)
        else:
            drawing.box(TOPMETAL1, first_x - TOP_HALF, y - BUS_WIDTH / 2, spine_n + BUS_WIDTH / 2, y + BUS_WIDTH / 2)
    for spine, first, last in ((spine_p, 0, SIZE), (spine_n, 1, SIZE - 1)):
        drawing.box(TOPMETAL1, spine - BUS_WIDTH / 2, channel_y(first) - BUS_WIDTH / 2,
                    spine + BUS_WIDTH / 2, channel_y(last) + BUS_WIDTH / 2)

    # top plates to the bus of their side, above or below the row
    for (row, column), name in places.items():
        if name == "d":
            continue
        x, y = centre(row, column)
        parity = 0 if name[0] == "p" else 1
        index = row if row % 2 == parity else row + 1
        drawing.box(TOPMETAL1, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, channel_y(index))

    # Dummy top plates to the sheet. The outer rows are joined along the row, the outer columns
    # in pairs across the channels that the other side's buses leave free, and the two spare
    # places across the middle; each joint takes a TopVia1 down to the sheet.
    joints = []
    for row in (-1, SIZE):
        y = centre(row, 0)[1]
        drawing.box(TOPMETAL1, low[0] - TOP_HALF, y - TOP_HALF, high[0] + TOP_HALF, y + TOP_HALF)
        joints += [((column + 0.5 - 3.5) * PITCH_X, y) for column in range(-1, SIZE)]
    for column, parity in ((-1, 1), (SIZE, 0)):
        x = centre(0, column)[0]
        for index in range(parity, SIZE + 1, 2):
            y = channel_y(index)
            drawing.box(TOPMETAL1, x - TOP_HALF, y - PITCH_Y / 2, x + TOP_HALF, y + PITCH_Y / 2)
            joints.append((x, y))
    (x0, y), (x1, y1) = sorted(centre(*place) for place, name in places.items() if name == "d")
    if y1 != y or x1 - x0 != PITCH_X:
        raise ValueError("the two spare places must sit side by side across the middle channel")
    drawing.box(TOPMETAL1, x0, y - TOP_HALF, x1, y + TOP_HALF)
    joints.append(((x0 + x1) / 2, y))
    for x, y in joints:
        drawing.square(TOPVIA1, x, y, TOPVIA1_SIZE)

    # Metal4 plane under the whole block; each unit drops through an island of its own
    tracks = {}
    islands = []
    for (row, column), net in live.items():
        _, y = centre(row, column)
        island, lane, edge, depth = route(row, column)
        drawing.box(METAL4, island - ISLAND_X / 2, y - ISLAND_Y / 2, island + ISLAND_X / 2, y + ISLAND_Y / 2)
        drawing.box(METAL3, island - ISLAND_X / 2, y - ISLAND_Y / 2, island + ISLAND_X / 2, y + ISLAND_Y / 2)
        drawing.square(VIA4, island, y, VIA_SIZE)
        drawing.square(VIA3, island, y, VIA_SIZE)
        islands.append((island - ISLAND_X / 2 - ISLAND_MARGIN, y - ISLAND_Y / 2 - ISLAND_MARGIN,
                        island + ISLAND_X / 2 + ISLAND_MARGIN, y + ISLAND_Y / 2 + ISLAND_MARGIN))
        if lane != island:
            outer = lane + (TRACK_WIDTH / 2 if lane > island else -TRACK_WIDTH / 2)
            drawing.box(METAL3, island, y - TRACK_WIDTH / 2, outer, y + TRACK_WIDTH / 2)
        tracks.setdefault((edge, net), []).append((lane, y, depth))

    # Lines of each half, and the reach of every lane. A track that runs towards the middle must
    # stay a halo short of the next island in its lane, which belongs to another unit.
    line_y = {}
    for (edge, net), ends in tracks.items():
        step = LINES[net[3:]] * LINE_PITCH
        line_y[edge, net] = centre(0, 0)[1] + step if edge == "bottom" else centre(SIZE - 1, 0)[1] - step
        for x, y, depth in ends:
            inward = line_y[edge, net] - y if edge == "bottom" else y - line_y[edge, net]
            if depth < 2 and inward > (2 * PITCH_Y - HALO) or depth >= 2 and inward > 0:
                raise ValueError(f"{net} at y = {y / 1000} um cannot reach its line")

    # links beside the array, p on the left and n on the right
    link_x = {}
    for bit in range(6):
        offset = PITCH_X / 2 + (bit + 0.5) * LINK_PITCH
        link_x[f"bp_p{bit}"] = first_x - offset
        link_x[f"bp_n{bit}"] = last_x + offset

    outer_x = max(spine_n + BUS_WIDTH / 2, max(link_x.values()) + LINK_PITCH / 2 + WALL_WIDTH / 2) + BLOCK_MARGIN
    outer_y = high[1] + TOP_HALF + BLOCK_MARGIN
    block = (-outer_x - RING_WIDTH, -outer_y - RING_WIDTH, outer_x + RING_WIDTH, outer_y + RING_WIDTH)
    drawing.plane(METAL4, block, islands)

    # Metal3 tracks from each unit to its line, and links from line to line past the pin
    joints = []
    for (edge, net), ends in tracks.items():
        y_line = line_y[edge, net]
        for x, y, _ in ends:
            beyond = ISLAND_Y / 2 if y_line > y else -ISLAND_Y / 2
            drawing.box(METAL3, x - TRACK_WIDTH / 2, y - beyond / 2, x + TRACK_WIDTH / 2, y_line + beyond)
            joints.append((net, x, y_line))
        joints.append((net, link_x[net], y_line))
    for net, x in link_x.items():
        ys = [line_y[key] for key in line_y if key[1] == net]
        bottom = min(ys + [-1000]) - ISLAND_Y / 2
        top = max(ys + [1000]) + ISLAND_Y / 2
        drawing.box(METAL3, x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, top)
        drawing.label(METAL3_PIN, METAL3_TEXT, net, x, 0, TRACK_WIDTH / 2, 1000)

    # vss walls, tied to both planes in every inner channel
    found = walls(outer_y)
    for side in (-1, 1):
        for bit in range(1, LINK_LANES + 1):
            x = side * (last_x + PITCH_X / 2 + bit * LINK_PITCH)
            found.append((x, -outer_y, outer_y))
    for x, y0, y1 in found:
        drawing.box(METAL3, x - WALL_WIDTH / 2, y0, x + WALL_WIDTH / 2, y1)
        for index in range(1, SIZE):
            y = channel_y(index)
            if y0 + 500 < y < y1 - 500:
                drawing.square(VIA3, x, y + 300, VIA_SIZE)
                drawing.square(VIA2, x, y - 300, VIA_SIZE)

    # Metal4 plane to the sheet beside each dummy joint of the outer rows
    for row in (-1, SIZE):
        y = centre(row, 0)[1]
        for column in range(-1, SIZE):
            x = (column + 0.5 - 3.5) * PITCH_X
            for dy in (-1000, 1000):
                drawing.square(VIA4, x, y + dy, VIA_SIZE)

    # joints onto the lines through Metal2 islands in a vss plane over the whole block
    openings = []
    by_line = {}
    for net, x, y in joints:
        by_line.setdefault((net, y), []).append(x)
        drawing.box(METAL2, x - ISLAND_X / 2, y - ISLAND_Y / 2, x + ISLAND_X / 2, y + ISLAND_Y / 2)
        drawing.square(VIA2, x, y, VIA_SIZE)
        drawing.square(VIA1, x, y, VIA_SIZE)
        openings.append((x - ISLAND_X / 2 - JOINT_MARGIN, y - ISLAND_Y / 2 - JOINT_MARGIN,
                         x + ISLAND_X / 2 + JOINT_MARGIN, y + ISLAND_Y / 2 + JOINT_MARGIN))
    for (net, y), xs in by_line.items():
        drawing.box(METAL1, min(xs) - ISLAND_X / 2, y - LINE_WIDTH / 2, max(xs) + ISLAND_X / 2, y + LINE_WIDTH / 2)
    drawing.plane(METAL2, block, openings)

    # Metal1 walls between the lines, from one side of the ring to the other
    wall_ys = sorted({y + sign * LINE_PITCH / 2 for y in line_y.values() for sign in (-1, 1)})
    for y in wall_ys:
        drawing.box(METAL1, -outer_x, y - WALL_WIDTH / 2, outer_x, y + WALL_WIDTH / 2)

    # substrate tap ring, Metal1 up to the Metal2 plane
    inner = (-outer_x, -outer_y, outer_x, outer_y)
    sides = [(block[0], block[1], block[2], inner[1]), (block[0], inner[3], block[2], block[3]),
             (block[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], block[2], inner[3])]
    for x0, y0, x1, y1 in sides:
        drawing.box(ACTIV, x0, y0, x1, y1)
        drawing.box(PSD, x0 - PSD_MARGIN, y0 - PSD_MARGIN, x1 + PSD_MARGIN, y1 + PSD_MARGIN)
        drawing.box(METAL1, x0, y0, x1, y1)
        along_x = x1 - x0 > y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        for pitch, layer, size in ((CONT_PITCH, CONT, CONT_SIZE), (VIA1_PITCH, VIA1, VIA_SIZE)):
            count = int((length - 2 * RING_WIDTH) // pitch)
            for index in range(count + 1):
                step = RING_WIDTH + index * pitch + (length - 2 * RING_WIDTH - count * pitch) / 2
                if along_x:
                    drawing.square(layer, x0 + step, (y0 + y1) / 2, size)
                else:
                    drawing.square(layer, (x0 + x1) / 2, y0 + step, size)

    # summing nodes and ground
    drawing.label(TOPMETAL1_PIN, TOPMETAL1_TEXT, "sense_p", spine_p, 0, BUS_WIDTH / 2, 1000)
    drawing.label(TOPMETAL1_PIN, TOPMETAL1_TEXT, "sense_n", spine_n, 0, BUS_WIDTH / 2, 1000)
    drawing.label(TOPMETAL1_PIN, TOPMETAL1_TEXT, "vss", 0, low[1], 2000, 700)
    return drawing


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {METAL1: "#969696", METAL3: "#8c6bb1", METAL5: "#41ab5d", MIM: "#ef6548", TOPMETAL1: "#4292c6"}
    figure, axes = plt.subplots(figsize=(5.2, 6.6), dpi=110)
    for layer, alpha in ((METAL1, 0.5), (METAL3, 0.8), (METAL5, 0.35), (MIM, 0.8), (TOPMETAL1, 0.35)):
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colours[layer], edgecolor="none",
                                   alpha=alpha))
    for (row, column), name in placement().items():
        x, y = centre(row, column)
        axes.text(x / 1000, y / 1000, name, ha="center", va="center", fontsize=5.5, color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("cal_array: Metal1, Metal3, Metal5, MIM, TopMetal1", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=GDS)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()

    drawing = draw(placement())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(args.out)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.png:
        plot(drawing.cell, args.png)


if __name__ == "__main__":
    main()
