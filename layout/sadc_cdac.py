#!/usr/bin/env python3
# ==== sadc_cdac.py ================================================================================
# drawn common-centroid MIM array of both DAC halves
# ==================================================================================================
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ---- layers and shapes ---------------------------------------------------------------------------
from sky130_shapes import box, square, label
from sky130_shapes import (TAP, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4,
                           VIA4, MET5, CAPM)

# ---- centroid map --------------------------------------------------------------------------------
# One character a unit, top row first: a digit is a unit of that bit, d the dummy LSB unit, both in
# the half that HALVES names above their column; p and n are Ccal units of half P and N; # is a ring
# dummy with both plates on SHIELD. Each bit sits at mirror places about the centre of the array.
HALVES = "--PPPPNNNNNNNNPPPPPPPPNNNNNNNNPPPP--"
MAP = """
####################################
#n78788787878778787878878787877878p#
#n66666666666666666666666666666666p#
#n78788787878778787878878787877878p#
#n88388838883888388388838883888388p#
#n78788787878778787878878787877878p#
#n55555555555555555555555555555555p#
#n78788787878778787878878787877878p#
#n88888888288828888882888288888888p#
#n78788787878778787878878787877878p#
#n66666666666666666666666666666666p#
#n78788787878778787878878787877878p#
#n48488484848448484848848484844848p#
#n78788787878778787878878787877878p#
#n88888888888188881888888888888888p#
#n78788787878778787878878787877878p#
#n888888888888888d8888d88888888888p#
#p88888888888088880888888888888888n#
#p87877878787887878787787878788787n#
#p88888888888888818888188888888888n#
#p87877878787887878787787878788787n#
#p84844848484884848484484848488484n#
#p87877878787887878787787878788787n#
#p66666666666666666666666666666666n#
#p87877878787887878787787878788787n#
#p88888888288828888882888288888888n#
#p87877878787887878787787878788787n#
#p55555555555555555555555555555555n#
#p87877878787887878787787878788787n#
#p88388838883888388388838883888388n#
#p87877878787887878787787878788787n#
#p66666666666666666666666666666666n#
#p87877878787887878787787878788787n#
####################################
"""

# ---- unit and pitch (nm, about the unit's centre) ------------------------------------------------
# Columns alternate in mirror image, so that the straps of a column pair run side by side under one
# opening of the shield; the point mirror of the map pairs each unit with one of the other image.
PITCH_X = 3750  # plate tab 1405 + 1340 to the next capm (Magic capm.11) + 1000
PITCH_Y = 3480  # 2 x 1140 plate + 1200 between bottom plates (capm.2b)
CAP     = 1000  # capm 2 x 2 um: the schematic's w = l = 2
PLATE   = 1140  # met3 around capm by 0.14 (capm.3)
TAB     = 1405  # via2 0.14 off capm (Magic's via2 tile is the cut grown by 0.04)
VIA2_X  = 1240
TRACKS  = (-950, -570, -190, 190, 570, 950)  # met2 under the plates, never under a strap
STRAP   = 330   # met4 at minimum width around a via3 (0.2 + 2 x 0.065)
STRAP_X = 740   # top via toward the pair's partner, 0.16 inside capm

# ---- routing outside the array (nm) --------------------------------------------------------------
BUS_GAP       = 2200   # array edge to the first bottom-plate bus
BUS_PITCH     = 480
LEFT_BUSES    = ["CALP_BOT", "CALN_BOT", "DUMP"] + [f"BP{k}" for k in range(9)]
RIGHT_BUSES   = ["CALP_BOT", "CALN_BOT", "DUMN"] + [f"BN{k}" for k in range(9)]
Y_TOPN        = -2540  # met3, 1.35 um below the ring's capm
Y_TOPP        = -4600  # met4, 1.5 um clear of the TOPN bus
Y_CAL         = -2540  # Ccal top plates turn outward here
TOP_GAP       = 2600   # top ring row to the Ccal runs across the top (met3 1.34 um off capm)
SHIELD_BORDER = 3000   # past the outermost top-plate wire: a frame of 2 um of met5
OPENING       = 1000   # met5 kept off every top-plate wire; a 4.6 um opening holds no met5 wire

ROOT = Path(__file__).parent.parent


# ---- map reading ---------------------------------------------------------------------------------
def read_map(text, halves):
    lines = text.strip().splitlines()
    if any(len(line) != len(halves) for line in lines):
        sys.exit("sadc_cdac.py: every map row must be as wide as HALVES")
    grid = {}
    for r, line in enumerate(reversed(lines)):
        for c, char in enumerate(line):
            if char not in "#0123456789dpn":
                sys.exit(f"sadc_cdac.py: unknown map character {char!r} at row {r}, column {c}")
            grid[r, c] = char
    return grid, len(lines), len(halves)


def nets_of(char, half):
    """(top plate, bottom plate) of one unit."""
    if char in "pn":
        return f"CAL{char.upper()}_TOP", f"CAL{char.upper()}_BOT"
    if half not in "PN":
        sys.exit("sadc_cdac.py: a bit unit stands in a column with no half")
    return f"TOP{half}", (f"DUM{half}" if char == "d" else f"B{half}{char}")


def tab_side(c):
    """+1 where the via2 tab points right, -1 where the column is drawn in mirror image."""
    return 1 if c % 2 else -1


# ---- the unit and its vias -----------------------------------------------------------------------
def draw_unit(cell, x, y, side):
    box(cell, CAPM, x - CAP, y - CAP, x + CAP, y + CAP)
    box(cell, MET3, x - side * PLATE, y - PLATE, x + side * TAB, y + PLATE)


def bottom_via(cell, x, y_track, side):
    # met2 runs 0.085 past the cut along the track and 0.04 across it (via2.5, Magic's via2.4a)
    x_via = x + side * VIA2_X
    square(cell, VIA2, x_via, y_track, 100)
    box(cell, MET2, x_via - 185, y_track - 140, x_via + 185, y_track + 140)


def via1_stack(cell, x, y):
    square(cell, VIA1, x, y, 75)
    square(cell, MET1, x, y, 160)
    square(cell, MET2, x, y, 160)


def via3_landing(cell, x, y):
    square(cell, VIA3, x, y, 100)
    square(cell, MET3, x, y, 190)
    square(cell, MET4, x, y, STRAP // 2)


def substrate_tap(cell, x, y):
    # Stacked from the tap up to the ring's met3: the substrate is SHIELD's, as in the core.
    square(cell, TAP, x, y, 205)
    square(cell, PSDM, x, y, 330)
    square(cell, LICON, x, y, 85)
    square(cell, LI, x, y, 165)
    square(cell, MCON, x, y, 85)
    square(cell, MET1, x, y, 200)
    square(cell, VIA1, x, y, 75)
    square(cell, MET2, x, y, 200)
    square(cell, VIA2, x, y, 100)


# ---- outline of the block ------------------------------------------------------------------------
class Frame:
    """Places of the buses and runs around an array of rows x cols units."""

    def __init__(self, rows, cols):
        self.rows, self.cols = rows, cols
        self.x_last, self.y_last = (cols - 1) * PITCH_X, (rows - 1) * PITCH_Y
        self.left = -(TAB if tab_side(0) < 0 else PLATE)
        self.right = self.x_last + (TAB if tab_side(cols - 1) > 0 else PLATE)
        self.bus_x = {("L", net): self.left - BUS_GAP - k * BUS_PITCH
                      for k, net in enumerate(LEFT_BUSES)}
        self.bus_x |= {("R", net): self.right + BUS_GAP + k * BUS_PITCH
                       for k, net in enumerate(RIGHT_BUSES)}
        self.cal_left = self.bus_x["L", LEFT_BUSES[-1]] - 1100
        self.cal_right = self.bus_x["R", RIGHT_BUSES[-1]] + 1100
        self.y_calp_top = self.y_last + PLATE + TOP_GAP
        self.y_caln_top = self.y_calp_top + 1000
        self.y_joins = {"CALP_BOT": self.y_caln_top + 1000, "CALN_BOT": self.y_caln_top + 1600}

    @staticmethod
    def centre(r, c):
        return c * PITCH_X, r * PITCH_Y


# ---- bottom plates -------------------------------------------------------------------------------
def bus_side(net, c, cols):
    if net.startswith("CAL"):
        return "L" if c < cols / 2 else "R"
    return "L" if net[-2] == "P" or net == "DUMP" else "R"


def route_bottom_plates(cell, units, frame):
    """One met2 track a net in each row, to met1 buses at the sides."""
    reach = defaultdict(list)
    for r in range(frame.rows):
        spans = defaultdict(list)
        for (unit_row, c), (_, bottom) in units.items():
            if unit_row == r:
                spans[bus_side(bottom, c, frame.cols), bottom].append(c)

        # interval of each net: from its bus to its farthest via
        intervals = []
        for (side, net), columns in spans.items():
            xs = [frame.centre(r, c)[0] + tab_side(c) * VIA2_X for c in columns]
            bus = frame.bus_x[side, net]
            span = (bus - 160, max(xs) + 185) if side == "L" else (min(xs) - 185, bus + 160)
            intervals.append((*span, side, net, columns))

        # tracks shared where intervals leave room
        ends = [None] * len(TRACKS)
        for start, end, side, net, columns in sorted(intervals):
            free = [t for t, last in enumerate(ends) if last is None or last + 140 <= start]
            if not free:
                sys.exit(f"sadc_cdac.py: row {r} holds more bottom-plate nets than its tracks")
            ends[free[0]] = end
            y = r * PITCH_Y + TRACKS[free[0]]
            box(cell, MET2, start, y - 70, end, y + 70)
            via1_stack(cell, frame.bus_x[side, net], y)
            reach[side, net].append(y)
            for c in columns:
                bottom_via(cell, frame.centre(r, c)[0], y, tab_side(c))

    # Ccal's bottom plates have a bus on each side, joined across the top.
    for net, y_join in frame.y_joins.items():
        if ("L", net) in reach and ("R", net) in reach:
            x_left, x_right = frame.bus_x["L", net], frame.bus_x["R", net]
            box(cell, MET2, x_left, y_join - 150, x_right, y_join + 150)
            for side in "LR":
                via1_stack(cell, frame.bus_x[side, net], y_join)
                reach[side, net].append(y_join)

    # buses and their labels
    for (side, net), ys in reach.items():
        x = frame.bus_x[side, net]
        box(cell, MET1, x - 70, min(ys) - 160, x + 70, max(ys) + 160)
        if side == "L" or net not in LEFT_BUSES:
            label(cell, MET1, net, x, min(ys))


# ---- top plates ----------------------------------------------------------------------------------
def route_top_plates(cell, units, ring, frame):
    """One met4 strap a net in each column; gives the top-plate wires and the ring units passed."""
    wires = []
    passed = {}
    ends = defaultdict(list)
    half = STRAP // 2

    def wire(layer, x0, y0, x1, y1):
        box(cell, layer, x0, y0, x1, y1)
        wires.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # straps: bits leave at the bottom, each Ccal half at its own edge
    for c in range(frame.cols):
        groups = defaultdict(list)
        for (r, unit_col), (top, _) in units.items():
            if unit_col == c:
                groups[top].append(r)
        x = frame.centre(0, c)[0] - tab_side(c) * STRAP_X
        exits = []
        for top, members in groups.items():
            upward = top.startswith("CAL") and min(members) > (frame.rows - 1) / 2
            exits.append(upward)
            for r in members:
                square(cell, VIA3, x, r * PITCH_Y, 100)
            if upward:
                y0 = min(members) * PITCH_Y - PLATE
                y1 = (frame.y_calp_top if top == "CALP_TOP" else frame.y_caln_top) + half
                crossed = range(min(members), frame.rows)
            else:
                y0 = {"TOPN": Y_TOPN, "TOPP": Y_TOPP}.get(top, Y_CAL) - half
                y1 = max(members) * PITCH_Y + PLATE
                crossed = range(0, max(members))
            passed |= {(r, c): x for r in crossed if (r, c) in ring}
            wire(MET4, x - half, y0, x + half, y1)
            ends[top, upward].append(x)
        if len(exits) != len(set(exits)):
            sys.exit(f"sadc_cdac.py: column {c} would need two straps to one edge")

    # bit buses below the array, TOPN on met3 under the TOPP straps
    if xs := ends["TOPN", False]:
        wire(MET3, min(xs) - 190, Y_TOPN - 190, max(xs) + 190, Y_TOPN + 190)
        for x in xs:
            square(cell, VIA3, x, Y_TOPN, 100)
        label(cell, MET3, "TOPN", (min(xs) + max(xs)) // 2, Y_TOPN)
    if xs := ends["TOPP", False]:
        wire(MET4, min(xs) - half, Y_TOPP - half, max(xs) + half, Y_TOPP + half)
        label(cell, MET4, "TOPP", (min(xs) + max(xs)) // 2, Y_TOPP)

    # Ccal P leaves at the bottom left and the top right, Ccal N at the bottom right and the top
    # left. Each goes round its own side of the array and across the top, where CALP is on met3.
    if (low := ends["CALP_TOP", False]) and (high := ends["CALP_TOP", True]):
        y = frame.y_calp_top
        wire(MET4, frame.cal_left - half, Y_CAL - half, max(low) + half, Y_CAL + half)
        wire(MET4, frame.cal_left - half, Y_CAL - half, frame.cal_left + half, y)
        wire(MET3, frame.cal_left - 190, y - 190, max(high) + 190, y + 190)
        for x in (frame.cal_left, *high):
            via3_landing(cell, x, y)
        label(cell, MET4, "CALP_TOP", frame.cal_left, Y_CAL)
    if (low := ends["CALN_TOP", False]) and (high := ends["CALN_TOP", True]):
        y = frame.y_caln_top
        wire(MET4, min(low) - half, Y_CAL - half, frame.cal_right + half, Y_CAL + half)
        wire(MET4, frame.cal_right - half, Y_CAL - half, frame.cal_right + half, y + half)
        wire(MET4, min(high) - half, y - half, frame.cal_right + half, y + half)
        label(cell, MET4, "CALN_TOP", frame.cal_right, Y_CAL)
    return wires, passed


# ---- ring of dummies -----------------------------------------------------------------------------
def tie_ring(cell, ring, passed, frame):
    """Bottom plates in one met3 frame; each top plate joins it through met4 in a gap beside it."""
    half = STRAP // 2
    for c in (0, frame.cols - 1):
        x, side = frame.centre(0, c)[0], tab_side(c)
        box(cell, MET3, x - side * PLATE, -PLATE, x + side * TAB, frame.y_last + PLATE)
    for y in (0, frame.y_last):
        box(cell, MET3, frame.left, y - PLATE, frame.right, y + PLATE)

    for r, c in sorted(ring):
        x, y = frame.centre(r, c)
        # Where a strap passes over, the top via moves to the other side of the unit.
        x_top = 2 * x - passed[r, c] if (r, c) in passed else x
        square(cell, VIA3, x_top, y, 100)
        if c in (0, frame.cols - 1):
            x_gap, y_gap = x, (y - PITCH_Y // 2 if r > 0 else y + PITCH_Y // 2)
            if r < frame.rows - 1:
                substrate_tap(cell, x - 700, y + PITCH_Y // 2)
        else:
            x_gap, y_gap = x + (PITCH_X // 2 if x_top > x else -PITCH_X // 2), y
        square(cell, VIA3, x_gap, y_gap, 100)
        box(cell, MET4, min(x_top, x_gap) - half, min(y, y_gap) - half,
            max(x_top, x_gap) + half, max(y, y_gap) + half)

        # Magic holds one contact at a place of met4, so via4 sits between the two via3.
        if (r, c) not in passed:
            x_via4, y_via4 = (x + x_gap) // 20 * 10, (y + y_gap) // 20 * 10
            square(cell, VIA4, x_via4, y_via4, 400)
            square(cell, MET4, x_via4, y_via4, 590)


# ---- met5 shield ---------------------------------------------------------------------------------
def draw_shield(cell, wires, frame):
    x0, x1 = frame.cal_left - SHIELD_BORDER, frame.cal_right + SHIELD_BORDER
    y0, y1 = Y_TOPP - SHIELD_BORDER, max(frame.y_joins.values()) + SHIELD_BORDER
    sheet = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
    openings = [gdstk.rectangle(((a - OPENING) / 1000, (b - OPENING) / 1000),
                                ((c + OPENING) / 1000, (d + OPENING) / 1000))
                for a, b, c, d in wires]
    cell.add(*gdstk.boolean(sheet, openings, "not", layer=MET5[0], datatype=MET5[1]))
    label(cell, MET5, "SHIELD", x0 + 1000, y0 + 1000)


# ---- the array -----------------------------------------------------------------------------------
def build(map_text=MAP, halves=HALVES):
    grid, rows, cols = read_map(map_text, halves)
    frame = Frame(rows, cols)
    lib = gdstk.Library("sadc_cdac", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("sadc_cdac")

    ring = {place for place, char in grid.items() if char == "#"}
    units = {}
    for (r, c), char in grid.items():
        draw_unit(cell, *frame.centre(r, c), tab_side(c))
        if char != "#":
            units[r, c] = nets_of(char, halves[c])

    route_bottom_plates(cell, units, frame)
    wires, passed = route_top_plates(cell, units, ring, frame)
    tie_ring(cell, ring, passed, frame)
    draw_shield(cell, wires, frame)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "sadc_cdac.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
