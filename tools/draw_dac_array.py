#!/usr/bin/env python3
"""Draw build/gds/dac_array.gds, the two interleaved DAC sides with a dummy ring."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from write_dac_array import LENGTH, UNITS, WIDTH  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "dac_array.gds"

# sky130 layers (layer, datatype)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)

# core of 7 columns by 8 rows, one dummy unit all round
COLUMNS = 7
ROWS = 8

PLATE_ENCLOSURE = 0.2
ROW_GAP = 1.0
TRACKS_A_SIDE = ROWS // 2

# Every unit's top runs down a met4 track of the same length, from the port row to above
# the last row, with a VSS shield on each side. Each unit reaches its track over a met5 stub
# of the same length that crosses all four tracks of its half channel. Tracks that ended at
# their own unit gave 6 to 30 fF of wire, so the units spread by 5%.
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
SHIELD_WIDTH = 0.34
TRACK_PITCH = TRACK_WIDTH + SHIELD_WIDTH + 2 * TRACK_SPACE

# The first shield sits over the edge of the bottom plate's met3, clear of the unit pads.
CHANNEL_MARGIN = PLATE_ENCLOSURE
FIRST_TRACK = CHANNEL_MARGIN + SHIELD_WIDTH + TRACK_SPACE
HALF_CHANNEL = CHANNEL_MARGIN + TRACKS_A_SIDE * TRACK_PITCH
INNER_CHANNEL = 2 * HALF_CHANNEL + SHIELD_WIDTH
EDGE_CHANNEL = HALF_CHANNEL + SHIELD_WIDTH + CHANNEL_MARGIN

VIA_SIZE = 0.2
VIA_PITCH = 0.4
VIA_INSET = 0.3
VIA_COVER = 0.1

# The stubs cross on met5 because met3 must keep 1.2 um from the bottom plates. A via4
# landing is wider than the track pitch, so the shields beside it are cut there.
STUB_WIDTH = 1.6
VIA4_SIZE = 0.8
VIA4_COVER = 0.19
LANDING = VIA4_SIZE + 2 * VIA4_COVER
STUB_ENCLOSURE = 0.31
VIA4_GAP = 0.2
LANDING_CLEARANCE = 0.3

# P and N stubs of one row meet in the middle of an inner channel, so P stubs run above the
# unit's middle and N stubs below it.
STUB_OFFSET = 2.0

TIE_DEPTH = 0.9
PORT_DROP = 1.5
PORT_LENGTH = 1.0
TRACK_OVERRUN = 0.2
TRUNK_WIDTH = 0.3
TRUNK_GAP = 1.0
TRUNK_SEPARATION = 6.0


def grid(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))


def via_array(cell, x0, y0, columns, rows):
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * VIA_PITCH
            y = y0 + j * VIA_PITCH
            rect(cell, VIA3, x, y, x + VIA_SIZE, y + VIA_SIZE)


def side_of(column, row):
    """P or N for a core position; the upper half mirrors the lower, so both centroids are central."""
    mirrored = row if row < ROWS // 2 else ROWS - 1 - row
    return "p" if (column + mirrored) % 2 == 0 else "n"


def layout():
    # column and row origins, dummies included
    gaps = [EDGE_CHANNEL] + [INNER_CHANNEL] * (COLUMNS - 1) + [EDGE_CHANNEL]
    column_x = [0.0]
    for gap in gaps:
        column_x.append(column_x[-1] + WIDTH + gap)
    row_y = [(LENGTH + ROW_GAP) * j for j in range(ROWS + 2)]
    return column_x, row_y


def main():
    library = gdstk.Library("dac_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac_array")
    column_x, row_y = layout()
    left = column_x[0]
    right = column_x[-1] + WIDTH
    bottom = row_y[0]
    top = row_y[-1] + LENGTH

    # bottom plates, one met3 stripe a column
    for i, x in enumerate(column_x):
        west = TIE_DEPTH if i == 0 else PLATE_ENCLOSURE
        east = TIE_DEPTH if i == COLUMNS + 1 else PLATE_ENCLOSURE
        rect(cell, MET3, x - west, bottom - TIE_DEPTH, x + WIDTH + east, top + TIE_DEPTH)

    # VSS strap across the top dummy row, clear of every track
    rect(cell, MET3, left - TIE_DEPTH, row_y[-1] - PLATE_ENCLOSURE, right + TIE_DEPTH, top + TIE_DEPTH)
    rect(cell, MET3_PIN, left, top + 0.1, left + 2.0, top + TIE_DEPTH - 0.1)
    cell.add(gdstk.Label("vss", (grid(left + 1.0), grid(top + 0.5)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # dummy ring, top plates tied to VSS on the outer side
    for i, x in enumerate(column_x):
        for j, y in enumerate(row_y):
            outer = i in (0, COLUMNS + 1) or j in (0, ROWS + 1)
            if not outer:
                continue
            rect(cell, CAPM, x, y, x + WIDTH, y + LENGTH)
            tie_dummy(cell, x, y, i, j)

    # units, tracks and ports
    port_y = bottom - TIE_DEPTH - PORT_DROP
    track_top = row_y[ROWS] + LENGTH / 2 + STUB_OFFSET + LANDING / 2 + TRACK_OVERRUN
    counts = {"p": 0, "n": 0}
    ports = []
    landings = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            side = side_of(column, row)
            index = counts[side]
            counts[side] += 1
            x = column_x[column + 1]
            y = row_y[row + 1]
            rect(cell, CAPM, x, y, x + WIDTH, y + LENGTH)
            track_x = track_of(column_x, column, row, side)
            via_x, via_y = contact_of(x, y, side)
            via_array(cell, via_x, via_y, 2, 2)
            landings.append(draw_top(cell, column_x, column, via_x, via_y, side, track_x, port_y, track_top))
            ports.append((f"t{side}{index}", track_x))
    assert counts == {"p": UNITS, "n": UNITS}

    # VSS bridges across the channels in every row gap, joined to the bottom plates
    for x, next_x in zip(column_x, column_x[1:]):
        for y in row_y[1:]:
            rect(cell, MET3, x + WIDTH, y - ROW_GAP, next_x, y)

    # shields, cut around the landings and tied down to every bridge
    shield_top = row_y[-1] - ROW_GAP / 2 + LANDING_CLEARANCE
    shields = [gdstk.rectangle((grid(x), grid(port_y)), (grid(x + SHIELD_WIDTH), grid(shield_top)))
               for x in shields_of(column_x)]
    clear = LANDING / 2 + LANDING_CLEARANCE
    keepouts = [gdstk.rectangle((grid(cx - clear), grid(cy - clear)), (grid(cx + clear), grid(cy + clear)))
                for cx, cy in landings]
    ties = [(x + SHIELD_WIDTH / 2, y - ROW_GAP / 2) for x in shields_of(column_x) for y in row_y[1:]]
    for x, y in ties:
        square(cell, VIA3, x, y, VIA_SIZE)

    # The short piece left between a P and an N landing in one row reaches no bridge, so it
    # is dropped rather than left floating between the two tops.
    for piece in gdstk.boolean(shields, keepouts, "not", layer=MET4[0], datatype=MET4[1]):
        if piece.contain_any(*ties):
            cell.add(piece)

    for name, x in ports:
        rect(cell, MET4_PIN, x, port_y, x + TRACK_WIDTH, port_y + PORT_LENGTH)
        cell.add(gdstk.Label(name, (grid(x + TRACK_WIDTH / 2), grid(port_y + PORT_LENGTH / 2)),
                             layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))

    # Vx trunks below the port ends, where the switch row ties on from below; each spans
    # only its own side's ports, because its capacitance counts in Cp
    for k, side in enumerate(("p", "n")):
        name = "vx" + side
        first = min(x for port, x in ports if port[1] == side)
        last = max(x for port, x in ports if port[1] == side) + TRACK_WIDTH
        y1 = port_y - TRUNK_GAP - k * (TRUNK_WIDTH + TRUNK_SEPARATION)
        y0 = y1 - TRUNK_WIDTH
        rect(cell, MET4, first, y0, last, y1)
        rect(cell, MET4_PIN, first, y0, first + 2.0, y1)
        cell.add(gdstk.Label(name, (grid(first + 1.0), grid((y0 + y1) / 2)), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width = right - left + 2 * TIE_DEPTH
    height = top + TIE_DEPTH - (port_y - TRUNK_GAP - 2 * TRUNK_WIDTH - TRUNK_SEPARATION)
    print(f"dac_array {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def track_of(column_x, column, row, side):
    """x of a unit's track: P units leave to the channel on their right, N units to the left."""
    rank = sum(1 for r in range(row) if side_of(column, r) == side)
    if side == "p":
        wall = column_x[column + 1] + WIDTH
        return wall + FIRST_TRACK + rank * TRACK_PITCH
    wall = column_x[column + 1]
    return wall - FIRST_TRACK - TRACK_WIDTH - rank * TRACK_PITCH


def shields_of(column_x):
    """x of every shield: one before, between and after the tracks of each half channel."""
    xs = set()
    for column in range(COLUMNS):
        east = column_x[column + 1] + WIDTH
        west = column_x[column + 1]
        for k in range(TRACKS_A_SIDE + 1):
            xs.add(grid(east + CHANNEL_MARGIN + k * TRACK_PITCH))
            xs.add(grid(west - CHANNEL_MARGIN - SHIELD_WIDTH - k * TRACK_PITCH))
    return sorted(xs)


def contact_of(x, y, side):
    """Corner of the 2 x 2 via3 array on a unit's top plate, on the side of its track."""
    span = VIA_PITCH + VIA_SIZE
    if side == "p":
        return x + WIDTH - VIA_INSET - span, y + LENGTH / 2 + STUB_OFFSET - span / 2
    return x + VIA_INSET, y + LENGTH / 2 - STUB_OFFSET - span / 2


def draw_top(cell, column_x, column, via_x, via_y, side, track_x, port_y, track_top):
    """Pad, met5 stub and track of one unit; returns the centre of the landing on the track."""
    span = VIA_PITCH + VIA_SIZE
    rect(cell, MET4, via_x - VIA_COVER, via_y - VIA_COVER, via_x + span + VIA_COVER, via_y + span + VIA_COVER)

    # Magic loses the plate contact under a stacked via4, so the via4 sits beside the via3 array.
    stub_y = via_y + span / 2
    offset = span / 2 + VIA4_GAP + VIA4_SIZE / 2
    pad_x = via_x + span / 2 - offset if side == "p" else via_x + span / 2 + offset
    square(cell, MET4, pad_x, stub_y, LANDING)
    square(cell, VIA4, pad_x, stub_y, VIA4_SIZE)

    # stub out to the last track of the half channel
    landing_x = track_x + TRACK_WIDTH / 2
    reach = VIA4_SIZE / 2 + STUB_ENCLOSURE
    if side == "p":
        far = column_x[column + 1] + WIDTH + FIRST_TRACK + (TRACKS_A_SIDE - 1) * TRACK_PITCH + TRACK_WIDTH / 2
        rect(cell, MET5, pad_x - reach, stub_y - STUB_WIDTH / 2, far + reach, stub_y + STUB_WIDTH / 2)
    else:
        far = column_x[column + 1] - FIRST_TRACK - (TRACKS_A_SIDE - 1) * TRACK_PITCH - TRACK_WIDTH / 2
        rect(cell, MET5, far - reach, stub_y - STUB_WIDTH / 2, pad_x + reach, stub_y + STUB_WIDTH / 2)
    square(cell, MET4, landing_x, stub_y, LANDING)
    square(cell, VIA4, landing_x, stub_y, VIA4_SIZE)

    rect(cell, MET4, track_x, port_y, track_x + TRACK_WIDTH, track_top)
    return landing_x, stub_y


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tie_dummy(cell, x, y, column, row):
    """Join a dummy's top plate to its own bottom plate through met4 on its outer edge."""
    span = 3 * VIA_PITCH + VIA_SIZE
    outside = 0.4
    if row == 0:
        bar = (x + WIDTH / 2 - span / 2, y - outside - VIA_SIZE, True)
        cap = (x + WIDTH / 2 - span / 2, y + VIA_INSET, True)
    elif row == ROWS + 1:
        bar = (x + WIDTH / 2 - span / 2, y + LENGTH + outside, True)
        cap = (x + WIDTH / 2 - span / 2, y + LENGTH - VIA_INSET - VIA_SIZE, True)
    elif column == 0:
        bar = (x - outside - VIA_SIZE, y + LENGTH / 2 - span / 2, False)
        cap = (x + VIA_INSET, y + LENGTH / 2 - span / 2, False)
    else:
        bar = (x + WIDTH + outside, y + LENGTH / 2 - span / 2, False)
        cap = (x + WIDTH - VIA_INSET - VIA_SIZE, y + LENGTH / 2 - span / 2, False)

    corners = []
    for vx, vy, across in (bar, cap):
        columns, rows = (4, 1) if across else (1, 4)
        via_array(cell, vx, vy, columns, rows)
        corners += [(vx, vy), (vx + (columns - 1) * VIA_PITCH + VIA_SIZE, vy + (rows - 1) * VIA_PITCH + VIA_SIZE)]
    xs = [c[0] for c in corners]
    ys = [c[1] for c in corners]
    rect(cell, MET4, min(xs) - VIA_COVER, min(ys) - VIA_COVER, max(xs) + VIA_COVER, max(ys) + VIA_COVER)


if __name__ == "__main__":
    main()
