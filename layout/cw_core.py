#!/usr/bin/env python3
# cw_core layout
import math
import os
import sys

import klayout.db as db

OUTPUT = "build/gds/cw_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Capacitor array: A and B are the fixed units of phase 0 and 1, a and b their range
# units, d a dummy inside the active block. Row 0 is the bottom row.
ARRAY_MAP = [
    "dbaababad",
    "abbbaabab",
    "abbabbaaa",
    "bbbaaabba",
    "aABBbAABb",
    "baaabbaba",
    "baabababb",
    "daababbad",
]
UNIT = 6.7          # capm side, equal to w and l of the schematic's units
PITCH = 7.6         # a 0.9 um lane between units, so that the met5 buses keep 2 um apart
SHEET_MARGIN = 1.4  # met3 bottom plate beyond the outermost capm, past the dummy ties

# The fixed units share one row: phase 0 takes the lane bus below it, phase 1 the one above
FIXED_ROW = 4

# Vertical plan of the transistor block
NMOS_TOP = 5.0
TRACK_BOTTOM = 7.0
TRACK_PITCH = 0.6
TRACK_HEIGHT = 0.32
PMOS_BOTTOM = 12.6
ARRAY_ROW0 = 28.0
RING_X = 41.5
PWELL_RING = (0.0, 6.1)    # bottom edges of the lower and upper sides of each tap ring
NWELL_RING = (11.3, 13.6)

# x runs between tracks that hold still while it falls, and away from vc
TRACKS = ["plate", "vc", "range", "r", "x", "rn", "d"]
DROPS = {}
RISERS = {}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cw_core")
shapes = {name: top.shapes(layout.layer(*spec)) for name, spec in LAYERS.items()}
label_shapes = {name: top.shapes(layout.layer(*spec)) for name, spec in LABELS.items()}


def snap(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(layer, text, x, y):
    label_shapes[layer].insert(db.Text(text, db.Trans(snap(x), snap(y))))


def track_y(name):
    return TRACK_BOTTOM + TRACKS.index(name) * TRACK_PITCH


def track_centre(name):
    return track_y(name) + TRACK_HEIGHT / 2


# Map checks
def check_map():
    rows, cols = len(ARRAY_MAP), len(ARRAY_MAP[0])
    if any(len(row) != cols for row in ARRAY_MAP):
        sys.exit("array map: ragged rows")
    if set("".join(ARRAY_MAP)) - set("ABabd"):
        sys.exit("array map: unknown unit kinds " + "".join(sorted(set("".join(ARRAY_MAP)) - set("ABabd"))))
    cells = {kind: [(r, c) for r in range(rows) for c in range(cols) if ARRAY_MAP[r][c] == kind]
             for kind in "ABabd"}
    counts = {kind: len(cells[kind]) for kind in cells}
    print(f"array map: {rows} x {cols} active units, counts {counts}")
    if counts["A"] != counts["B"] or counts["a"] != counts["b"]:
        sys.exit("array map: phase counts differ")
    centre = ((rows - 1) / 2, (cols - 1) / 2)

    def centroid(kind):
        units = cells[kind]
        return (sum(r for r, _ in units) / len(units) - centre[0],
                sum(c for _, c in units) / len(units) - centre[1])

    failures = []
    for first, second in ("AB", "ab"):
        one, two = centroid(first), centroid(second)
        print(f"centroid {first} ({one[0]:+.3f}, {one[1]:+.3f})  {second} ({two[0]:+.3f}, {two[1]:+.3f}) "
              "pitches from the array centre (row, column)")
        if math.dist(one, two) > 0.1:
            failures.append(f"centroids of {first} and {second} lie {math.dist(one, two):.3f} pitch apart")
    for kind in "ab":
        offset = math.hypot(*centroid(kind))
        if offset > 0.1:
            failures.append(f"centroid of {kind} lies {offset:.3f} pitch from the centre")
    for r, row in enumerate(ARRAY_MAP):
        print(f"row {r}: a {row.count('a')} b {row.count('b')}")
        if abs(row.count("a") - row.count("b")) > 1:
            failures.append(f"row {r} counts differ by more than one")
    for c in range(cols):
        column = "".join(row[c] for row in ARRAY_MAP)
        print(f"column {c}: a {column.count('a')} b {column.count('b')}")
        if abs(column.count("a") - column.count("b")) > 1:
            failures.append(f"column {c} counts differ by more than one")
        if "a" not in column or "b" not in column:
            failures.append(f"column {c} lacks a range unit of one phase")
    for kind in "AB":
        if any(r != FIXED_ROW for r, _ in cells[kind]):
            failures.append(f"fixed units {kind} outside row {FIXED_ROW}")
    if failures:
        sys.exit("array map: " + "; ".join(failures))
    return rows, cols


# Capacitor array
def draw_array(rows, cols):
    grid_rows, grid_cols = rows + 2, cols + 2
    half = UNIT / 2
    lane = PITCH / 2

    def centre(grid_row, grid_col):
        return (grid_col - (grid_cols - 1) / 2) * PITCH, ARRAY_ROW0 + grid_row * PITCH

    def kind(grid_row, grid_col):
        if grid_row in (0, grid_rows - 1) or grid_col in (0, grid_cols - 1):
            return "d"
        return ARRAY_MAP[grid_row - 1][grid_col - 1]

    # Draw the shared bottom plate
    x_left, _ = centre(0, 0)
    x_right, y_top = centre(grid_rows - 1, grid_cols - 1)
    sheet = (x_left - half - SHEET_MARGIN, ARRAY_ROW0 - half - SHEET_MARGIN,
             x_right + half + SHEET_MARGIN, y_top + half + SHEET_MARGIN)
    box("met3", *sheet)

    # Strap the sheet down to the vss rail
    box("met3", -1.0, -0.1, 1.0, sheet[1] + 0.5)
    for y in (0.05, 0.45):
        for x in (-0.6, -0.2, 0.2, 0.6):
            box("via2", x - 0.1, y, x + 0.1, y + 0.2)
    box("met2", -0.8, -0.15, 0.8, 0.75)
    for x in (-0.4, 0.0, 0.4):
        square("via", x, 0.2, 0.15)

    buses = {"a": {}, "b": {}}
    fixed = {"A": [], "B": []}
    for grid_row in range(grid_rows):
        for grid_col in range(grid_cols):
            xc, yc = centre(grid_row, grid_col)
            unit = kind(grid_row, grid_col)
            box("capm", xc - half, yc - half, xc + half, yc + half)

            # Contact the top plate with a small pad, because met4 over the plate adds to the node
            if unit in "ab":
                bus_x = xc - 2.0 if unit == "a" else xc + 2.0
                # Keep the via3s clear of the via4, which Magic does not stack on a MIM contact
                square("met4", bus_x, yc, 2.2)
                for dx in (-0.85, 0.85):
                    for dy in (-0.85, 0.85):
                        square("via3", bus_x + dx, yc + dy, 0.2)
                square("via4", bus_x, yc, 0.8)
                buses[unit].setdefault(bus_x, []).append(yc)
                continue
            square("met4", xc, yc, 1.2)
            for dx in (-0.3, 0.3):
                for dy in (-0.3, 0.3):
                    square("via3", xc + dx, yc + dy, 0.2)
            if unit == "d":
                # Tie the dummy's top plate to the sheet in the lane beside it
                side = -1 if xc < 0 else 1
                box("met4", xc + side * 0.6, yc - 0.15, xc + side * (lane + 0.2), yc + 0.15)
                square("met4", xc + side * lane, yc, 0.4)
                square("via3", xc + side * lane, yc, 0.2)
            else:
                fixed[unit].append((xc, yc))

    # Draw the range buses on met5 and the plate lines on met4
    plate_line = {"a": (ARRAY_ROW0 - 7.6, ARRAY_ROW0 - 6.0), "b": (ARRAY_ROW0 - 10.2, ARRAY_ROW0 - 8.6)}
    for unit, columns in buses.items():
        line_bottom, line_top = plate_line[unit]
        line_centre = (line_bottom + line_top) / 2
        xs = sorted(columns)
        for bus_x, ys in columns.items():
            box("met5", bus_x - 0.8, line_bottom, bus_x + 0.8, max(ys) + 0.71)
            square("via4", bus_x, line_centre, 0.8)
        if unit == "a":
            drop = xs[0] - 1.6
            box("met4", drop - 0.8, line_bottom, xs[-1] + 0.8, line_top)
        else:
            drop = xs[-1] + 1.6
            box("met4", xs[0] - 0.8, line_bottom, drop + 0.8, line_top)
        DROPS[unit] = drop

        # Drop the plate line to its track on met3
        track = track_y("plate")
        square("via3", drop, line_centre, 0.2)
        box("met3", drop - 0.25, track - 0.03, drop + 0.25, line_centre + 0.35)
        box("via2", drop - 0.1, track + 0.06, drop + 0.1, track + 0.26)

    # Draw the fixed units' lane buses and the risers of vc0 and vc1 beyond the sheet
    for unit, units in fixed.items():
        riser = sheet[0] - 1.0 if unit == "A" else sheet[2] + 1.0
        RISERS[unit] = riser
        yc = units[0][1]
        bus_y = yc - lane if unit == "A" else yc + lane
        for xc, _ in units:
            box("met4", xc - 0.15, min(yc, bus_y), xc + 0.15, max(yc, bus_y))
        reach = [xc for xc, _ in units] + [riser]
        box("met4", min(reach) - 0.15, bus_y - 0.15, max(reach) + 0.15, bus_y + 0.15)
        track = track_y("vc")
        box("met4", riser - 0.15, track + 0.45, riser + 0.15, bus_y + 0.15)
        box("met3", riser - 0.25, track - 0.03, riser + 0.25, track + 0.79)
        box("via2", riser - 0.1, track + 0.06, riser + 0.1, track + 0.26)
        square("met4", riser, track + 0.6, 0.4)
        square("via3", riser, track + 0.6, 0.2)
    return sheet


# Transistors
def source_drain_length(length):
    # Stretch the source and drain of a short gate, so that its contact pad clears the met1 stubs beside it
    return max(0.29, math.ceil((0.61 - length / 2) * 100) / 100)


def licon_rows(width):
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = (width - span) / 2
    return [start + k * 0.34 for k in range(count)]


def mos(sign, x, y, width, length, pad_up, stubs):
    """Draw one transistor with its left edge at x in phase 0's half; sign -1 mirrors it into phase 1's.

    stubs maps 's', 'd' and 'g' to the track each met1 stub must reach, 'vss' or 'vdd'
    to tie the terminal by li to the ring, or None.
    """
    sd = source_drain_length(length)
    total = 2 * sd + length

    def rect(layer, x1, y1, x2, y2):
        box(layer, sign * (x + x1), y1, sign * (x + x2), y2)

    rect("diff", 0, y, total, y + width)

    # Draw the gate and its contact pad
    if pad_up:
        pad = (y + width + 0.30, y + width + 0.63)
        rect("poly", sd, y - 0.13, sd + length, pad[1])
    else:
        pad = (y - 0.63, y - 0.30)
        rect("poly", sd, pad[0], sd + length, y + width + 0.13)
    gate_centre = sd + length / 2
    pad_half = max(length, 0.27) / 2
    rect("poly", gate_centre - pad_half, pad[0], gate_centre + pad_half, pad[1])
    contact = (pad[0] + 0.08, pad[0] + 0.25)
    rect("licon", gate_centre - 0.085, contact[0], gate_centre + 0.085, contact[1])
    rect("npc", gate_centre - 0.185, contact[0] - 0.1, gate_centre + 0.185, contact[1] + 0.1)
    rect("li", gate_centre - 0.165, contact[0] - 0.08, gate_centre + 0.165, contact[1] + 0.08)
    rect("mcon", gate_centre - 0.085, contact[0], gate_centre + 0.085, contact[1])
    terminals = {"g": (gate_centre, contact[0] - 0.06, contact[1] + 0.06)}

    # Draw the source and drain contacts
    rows = licon_rows(width)
    for name, column in (("s", 0.065), ("d", total - 0.235)):
        for row in rows:
            rect("licon", column, y + row, column + 0.17, y + row + 0.17)
        strip = (y + min(0.0, rows[0] - 0.08), y + max(width, rows[-1] + 0.25))
        target = stubs.get(name)
        if target == "vss":
            rect("li", column, 0.0, column + 0.17, strip[1])
        elif target == "vdd":
            rect("li", column, strip[0], column + 0.17, NWELL_RING[1] + 0.41)
        else:
            rect("li", column, strip[0], column + 0.17, strip[1])
        if target not in ("vss", "vdd", None):
            row = rows[0]
            while row <= rows[-1] + 1e-9:
                rect("mcon", column, y + row, column + 0.17, y + row + 0.17)
                row += 0.36
            terminals[name] = (column + 0.085, y + rows[0] - 0.06, y + rows[-1] + 0.23)

    # Run each met1 stub to its track and drop a via there
    stub_xs = []
    for name, target in stubs.items():
        if target in ("vss", "vdd", None):
            continue
        centre, low, high = terminals[name]
        track = track_y(target)
        bottom = min(low, track)
        top = max(high, track + TRACK_HEIGHT)
        rect("met1", centre - 0.16, bottom, centre + 0.16, top)
        rect("via", centre - 0.075, track + 0.085, centre + 0.075, track + 0.235)
        stub_xs.append((sign * (x + centre), target))
    return stub_xs


# Phase devices, left edges in phase 0's half, packed so that the stubs of x span 5.5 um
NMOS = [
    ("switch", -40.0, 4.0, 0.15, {"s": "plate", "g": "range", "d": "vc"}),
    ("reset_vc", -36.87, 1.0, 0.5, {"s": "vss", "g": "r", "d": "vc"}),
    ("mn", -32.35, 2.0, 0.5, {"s": "vss", "g": "vc", "d": "x"}),
    ("inv_n", -29.83, 0.42, 0.15, {"s": "vss", "g": "x", "d": "d"}),
]
PMOS = [
    ("mp", -34.8, 0.42, 2.0, {"s": "vdd", "g": "x", "d": "vc"}),
    ("reset_x", -30.82, 0.42, 0.5, {"s": "vdd", "g": "rn", "d": "x"}),
    ("inv_p", -28.8, 0.42, 1.0, {"s": "vdd", "g": "x", "d": "d"}),
]
PORT_X = {}


def draw_half(sign):
    reach = {}
    for _, x, width, length, stubs in NMOS:
        for stub_x, track in mos(sign, x, NMOS_TOP - width, width, length, True, stubs):
            reach.setdefault(track, []).append(stub_x)
    for _, x, width, length, stubs in PMOS:
        for stub_x, track in mos(sign, x, PMOS_BOTTOM, width, length, False, stubs):
            reach.setdefault(track, []).append(stub_x)

    # Check that no two stubs share an x position
    xs = sorted(stub_x for group in reach.values() for stub_x in group)
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.46:
            sys.exit(f"stubs at {left:.3f} and {right:.3f} um are closer than 0.46 um")

    # Draw the tracks from end to end, out to the plate drop, the riser and the centre
    ends = {"plate": DROPS["a" if sign > 0 else "b"], "vc": RISERS["A" if sign > 0 else "B"], "range": 0.0}
    for track, stub_xs in reach.items():
        span = stub_xs + ([ends[track]] if track in ends else [])
        y = track_y(track)
        box("met2", min(span) - 0.25, y, max(span) + 0.25, y + TRACK_HEIGHT)
        PORT_X[(track, sign)] = min(stub_xs, key=abs)


def draw_rings():
    # Draw the p-tap ring of the NMOS and the n-tap ring of the PMOS in its n-well
    for kind, bottom, top in (("p",) + PWELL_RING, ("n",) + NWELL_RING):
        sides = [(-RING_X, bottom, RING_X, bottom + 0.41), (-RING_X, top, RING_X, top + 0.41),
                 (-RING_X, bottom, -RING_X + 0.41, top + 0.41), (RING_X - 0.41, bottom, RING_X, top + 0.41)]
        implant = "psdm" if kind == "p" else "nsdm"
        for side in sides:
            box("tap", *side)
            box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
            box("li", *side)
        for y in (bottom + 0.12, top + 0.12):
            x = -RING_X + 0.3
            while x < RING_X - 0.46:
                box("licon", x, y, x + 0.17, y + 0.17)
                x += 0.51
        for x in (-RING_X + 0.12, RING_X - 0.29):
            y = bottom + 0.63
            while y < top - 0.3:
                box("licon", x, y, x + 0.17, y + 0.17)
                y += 0.51
        if kind == "n":
            box("nwell", -RING_X - 0.18, bottom - 0.18, RING_X + 0.18, top + 0.59)

    # Draw the device implants inside the rings
    box("nsdm", -RING_X + 0.61, 0.61, RING_X - 0.61, 5.9)
    box("psdm", -RING_X + 0.61, 12.0, RING_X - 0.61, 13.4)

    # Draw the supply rails on met1 over the outer ring sides
    for name, y in (("vss", 0.0), ("vdd", 13.6)):
        box("met1", -RING_X, y - 0.06, RING_X, y + 0.47)
        x = -RING_X + 0.3
        while x < RING_X - 0.46:
            box("mcon", x, y + 0.12, x + 0.17, y + 0.29)
            x += 0.51


def draw_labels():
    label("met1", "vss", -20.0, 0.2)
    label("met1", "vdd", -20.0, 13.8)
    label("met2", "range", 0.0, track_centre("range"))
    for sign, phase in ((1, "0"), (-1, "1")):
        label("met2", f"vc{phase}", RISERS["A" if sign > 0 else "B"], track_centre("vc"))
        for track, name in (("r", f"r{phase}"), ("rn", f"r{phase}n"), ("d", f"d{phase}")):
            label("met2", name, PORT_X[(track, sign)], track_centre(track))


def main():
    rows, cols = check_map()
    draw_array(rows, cols)
    draw_half(1)
    draw_half(-1)
    draw_rings()
    draw_labels()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
