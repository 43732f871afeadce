#!/usr/bin/env python3
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
# Importing the kit's PCell library writes and then removes a fixed file in /tmp, so two
# copies of this script started at the same moment can fail with FileNotFoundError.
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
TEXT = {layer: (layer[0], 25) for layer in METALS}


def snap(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


class Sheet:
    """One cell being drawn: rectangles, kit devices, via stacks and port labels.

    Coordinates pass through x -> origin + sense * x, so one half of a cell can be
    drawn twice, the second time mirrored about a vertical axis.
    """

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.devices = {}
        self.origin = 0.0
        self.sense = 1

    def frame(self, origin=0.0, sense=1):
        self.origin = origin
        self.sense = sense

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = (snap(self.origin + self.sense * x) for x in (x1, x2))
        y1, y2 = snap(y1), snap(y2)
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def line(self, layer, x1, y1, x2, y2, width):
        """A straight wire of the given width between two centre points."""
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def place(self, kind, x, y, **params):
        # PCells are evaluated one at a time and each variant once.
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(kind, "SG13_dev", params)
        device = self.devices[key]
        rotation, mirror = (2, True) if self.sense < 0 else (0, False)
        self.cell.insert(db.DCellInstArray(device.cell_index(),
                                           db.DTrans(rotation, mirror, db.DVector(self.origin + self.sense * x, y))))

    def via(self, bottom, top, x, y):
        """Via stack centred on (x, y) from metal index bottom to top (0 is Metal1, 6 TopMetal2)."""
        x, y = snap(x), snap(y)
        # Half sizes of the lower pad, the cut and the upper pad at each level
        sizes = [(0.2, 0.095, 0.2)] * 4 + [(0.31, 0.21, 0.82), (0.95, 0.45, 1.0)]
        for level in range(bottom, top):
            lower, cut, upper = sizes[level]
            self.rect(METALS[level], x - lower, y - lower, x + lower, y + lower)
            self.rect(VIAS[level], x - cut, y - cut, x + cut, y + cut)
            self.rect(METALS[level + 1], x - upper, y - upper, x + upper, y + upper)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(self.origin + self.sense * x, y))))

    def gate_contact(self, x, edge, direction, length):
        """Poly head, contact and Metal1 pad beyond the Activ edge of a gate.

        The contact sits 0.3 um off the Activ so that its Metal1 pad clears the
        source and drain strips, which end at the Activ edge. A short gate widens
        only 0.2 um off the Activ, to keep the poly head clear of it.
        """
        near = edge + direction * 0.3
        far = edge + direction * 0.46
        if length < 0.3:
            self.rect(GATPOLY, x - length / 2, edge, x + length / 2, edge + direction * 0.25)
            self.rect(GATPOLY, x - 0.15, edge + direction * 0.2, x + 0.15, edge + direction * 0.53)
        else:
            self.rect(GATPOLY, x - length / 2, edge, x + length / 2, edge + direction * 0.53)
        self.rect(CONT, x - 0.08, near, x + 0.08, far)
        centre = edge + direction * 0.38
        self.rect(METAL1, x - 0.18, centre - 0.18, x + 0.18, centre + 0.18)
        return centre

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.cell.name + ".gds")
        self.layout.write(path)
        return path


# LADDER

def instance_lines(cell):
    """Words of each instance line inside the subcircuit of design/CELL.sp, comments dropped."""
    inside = False
    with open(os.path.join(ROOT, "design", cell + ".sp")) as netlist:
        for line in netlist:
            words = line.split(";")[0].split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].lower().startswith("x"):
                yield words


def ladder_string():
    """Nodes of the rppd string of design/ladder.sp in order from vqrefn to vqrefp."""
    following = {}
    for words in instance_lines("ladder"):
        if "rppd" in words:
            following[words[1]] = words[2]
    string = ["vqrefn"]
    while string[-1] != "vqrefp":
        if string[-1] not in following or len(string) > len(following):
            raise SystemExit(f"design/ladder.sp: the rppd string breaks at {string[-1]} before vqrefp")
        string.append(following[string[-1]])
    return string


def ladder_units():
    """Units from vqrefn to t0, t0 to t8 and t8 to vqrefp, counted along the string of design/ladder.sp,
    so the end resistors are drawn from the schematic's count and not from a second copy of it."""
    string = ladder_string()
    for node in ("t0", "t8"):
        if node not in string:
            raise SystemExit(f"design/ladder.sp: {node} is not on the rppd string")
    lower, upper = string.index("t0"), string.index("t8")
    return [lower, upper - lower, len(string) - 1 - upper]


def draw_ladder():
    unit_width = 1.0
    unit_length = 10.0
    lower_units, core_units, upper_units = ladder_units()   # core 24 units, a tap every three
    end_dummies = 2
    pitch = 2.0
    decoupling = 11.5          # MIM side of each tap capacitor

    sheet = Sheet("ladder")
    chain = ["lower"] * lower_units + ["core"] * core_units + ["upper"] * upper_units
    count = len(chain) + 2 * end_dummies
    head = 0.28                # centre of a head contact outside the body
    bottom = -head
    top = unit_length + head

    # RESISTOR ROW
    for index in range(count):
        sheet.place("rppd", index * pitch, 0, w=f"{unit_width}u", l=f"{unit_length}u", b=0)

    def left(index):
        return index * pitch

    # Unit j runs from node j to node j + 1. Neighbours meet at the top after an even
    # unit and at the bottom after an odd one, so the string snakes along the row.
    nodes = {}
    for j in range(len(chain) - 1):
        index = end_dummies + j
        y = top if j % 2 == 0 else bottom
        sheet.rect(METAL1, left(index) + 0.02, y - 0.15, left(index + 1) + 0.98, y + 0.15)
        nodes[j + 1] = (left(index) + pitch * 0.75, y)
    first = end_dummies
    last = end_dummies + len(chain) - 1
    nodes[0] = (left(first) + 0.5, bottom)
    nodes[len(chain)] = (left(last) + 0.5, bottom if (len(chain) - 1) % 2 == 1 else top)

    # Taps sit where the schematic puts t1 to t7 on the string. With segments of an even
    # number of units every tap lands on the same edge of the row.
    string = ladder_string()
    taps = {k: nodes[string.index(f"t{k}")] for k in range(1, 8)}

    # CAPACITOR ROWS
    # The capacitors of the taps on each edge form one row beyond that edge, centred on the taps.
    # A row is wider than its taps. Its Metal3 runs take one track for each pair of taps, counted
    # out from the middle of the row, to keep them from overlapping.
    tap_xs = [x for x, _ in taps.values()]
    centre = (min(tap_xs) + max(tap_xs)) / 2
    plate = decoupling + 1.2
    cap_pitch = plate + 0.8
    land_gap = 2.5
    track_pitch = 1.0
    bare = 2.0                 # row edge to the ring where no capacitors stand
    groups = {-1: sorted(k for k in taps if taps[k][1] < 0), 1: sorted(k for k in taps if taps[k][1] > 0)}
    groups = {side: group for side, group in groups.items() if group}
    landings, spans = {}, {}
    margins = {-1: bare, 1: bare}
    for side, group in groups.items():
        edge = top if side > 0 else bottom
        middle = (len(group) - 1) / 2
        tracks = int(middle) + 1
        near = edge + side * (land_gap + (tracks - 1) * track_pitch + 1.03)   # plate edge nearest the row
        mim_y = near + 0.6 if side > 0 else near - 0.6 - decoupling
        for i, k in enumerate(group):
            cap_x = centre + (i - middle) * cap_pitch
            sheet.place("cmim", cap_x - decoupling / 2, mim_y, w=f"{decoupling}u", l=f"{decoupling}u")
            # Land as near the tap as the plate allows, so no two M3 runs overlap.
            reach = decoupling / 2 - 1.25
            land_x = cap_x + max(-reach, min(reach, taps[k][0] - cap_x))
            land_y = edge + side * (land_gap + int(abs(i - middle)) * track_pitch)
            landings[k] = (land_x, land_y, mim_y)
        spans[side] = middle * cap_pitch + plate / 2
        margins[side] = abs(near - edge) + plate + 2.0

    # TAP ROUTES
    for k, (tap_x, tap_y) in taps.items():
        land_x, land_y, mim_y = landings[k]
        sheet.via(0, 1, tap_x, tap_y)
        sheet.line(METAL2, tap_x, tap_y, tap_x, land_y, 0.3)
        sheet.via(1, 2, tap_x, land_y)
        sheet.line(METAL3, tap_x, land_y, land_x, land_y, 0.3)
        sheet.via(2, 5, land_x, land_y)
        inner = mim_y + 1.0 if land_y < mim_y else mim_y + decoupling - 1.0
        sheet.line(TOPMETAL1, land_x, land_y, land_x, inner, 1.64)
        sheet.label(METAL1, f"t{k}", tap_x, tap_y)

    # SUBSTRATE RING AND DUMMIES
    low = bottom - margins[-1]
    high = top + margins[1]
    # A capacitor row can be wider than the string, so the ring takes whichever is wider.
    extent = max(spans.values()) + 2.0
    ring_left = min(-3.0, (centre - extent) // 1.0)
    ring_right = max(count * pitch, -((-centre - extent) // 1.0))
    for y in (low - 1.0, high):
        sheet.place("ptap1", ring_left, y, w=f"{ring_right + 1.0 - ring_left:.2f}u", l="1u")
    sheet.rect(METAL1, ring_left + 0.03, low - 0.97, ring_left + 0.97, high + 0.97)
    sheet.rect(METAL1, ring_right + 0.03, low - 0.97, ring_right + 0.97, high + 0.97)
    for y in (bottom, top):
        sheet.rect(METAL1, ring_left + 0.5, y - 0.15, left(end_dummies - 1) + 0.98, y + 0.15)
        sheet.rect(METAL1, left(count - end_dummies) + 0.02, y - 0.15, ring_right + 0.5, y + 0.15)
    sheet.label(METAL1, "vss", ring_left + 0.5, 0.5 * (low + high))

    # CAPACITOR BOTTOM PLATES TO VSS
    for side in groups:
        ring_y, outer, plate_y = (low - 0.5, low - 0.9, low + 2.3) if side < 0 else (high + 0.5, high + 0.9, high - 2.3)
        span = spans[side]
        sheet.rect(METAL5, centre - span, outer, centre + span, plate_y)
        vias = int((2 * span - 1.0) // 1.0)
        for i in range(vias):
            sheet.via(0, 4, centre - span + 1.0 + i * 1.0, ring_y)

    # REFERENCE PORTS
    # The references leave sideways along the row. Run down to the cell edge, they crossed the vss strap
    # under a capacitor row wider than the string and shorted to it (9-unit ends).
    for node, name, edge in ((0, "vqrefn", ring_left + 0.2), (len(chain), "vqrefp", ring_right + 0.8)):
        x, y = nodes[node]
        sheet.via(0, 1, x, y)
        sheet.line(METAL2, x, y, edge, y, 0.4)
        sheet.label(METAL2, name, edge, y)
    return sheet


# SUMMER

def centroid_half(units):
    """Rows of one side's half of the summer array, top row first, with D for a spare cell.

    Each cell is paired with its image under a half turn about the centre of the half, and every
    pair, or the centre cell of an odd half, goes to one capacitor, so each capacitor has its
    centroid at that centre. Spare pairs take the corners next to the ring, and the other pairs are
    dealt along the rows in proportion to the counts, which spreads every capacitor over the half.
    """
    total = sum(units.values())

    def odd(cells):
        return [name for name, count in dict(units, D=cells - total).items() if count % 2]

    # Few spare cells, then a core near square once both halves are stacked. An odd count
    # needs the centre cell, which only a half with an odd number of cells has.
    shapes = [(rows, -(-total // rows)) for rows in range(1, total + 1)]
    shapes = [(rows, columns) for rows, columns in shapes if len(odd(rows * columns)) == rows * columns % 2]
    if not shapes:
        raise SystemExit(f"summer: no common-centroid placement of {units}")
    rows, columns = min(shapes, key=lambda shape: 2 * (shape[0] * shape[1] - total) + abs(2 * shape[0] - shape[1]))
    cells = rows * columns
    counts = dict(units, D=cells - total)

    order = [None] * cells
    if cells % 2:
        order[cells // 2] = odd(cells)[0]
    slots = list(range(cells // 2))
    corners = [slot for pair in zip(slots, reversed(slots[:columns])) for slot in pair]
    for slot in corners[:counts["D"] // 2]:
        order[slot] = order[cells - 1 - slot] = "D"
    free = [slot for slot in slots if order[slot] is None]
    dealt = {name: 0 for name in units}
    for step, slot in enumerate(free, start=1):
        name = max(units, key=lambda name: step * (units[name] // 2) / len(free) - dealt[name])
        dealt[name] += 1
        order[slot] = order[cells - 1 - slot] = name
    return ["".join(order[row * columns:(row + 1) * columns]) for row in range(rows)]


def draw_summer():
    unit = 9.075               # 125 fF MIM unit
    half = snap(unit / 2)
    pitch = 11.0
    # 125 fF units of Cu (A), C1 (B) and C2 (C) on each side
    units = {"A": 6, "B": 12, "C": 3}
    # The sp units fill the upper half of the core and the sn units (a, b, c) the lower half, turned
    # by 180 degrees, so that no sp line runs beside an sn line. D is a dummy.
    upper = centroid_half(units)
    lower = ["".join(name if name == "D" else name.lower() for name in reversed(row)) for row in reversed(upper)]
    core = upper + lower
    nets = {"A": ("sp", "bup"), "B": ("sp", "b1p"), "C": ("sp", "b2p"),
            "a": ("sn", "bun"), "b": ("sn", "b1n"), "c": ("sn", "b2n"),
            "D": ("vss", "vss")}
    switch_length = 0.5
    # Bottom plate, input, nmos and pmos width of each transmission gate of the p side
    gates = [("bup", "up", 1.8, 3.6, "track"),
             ("bup", "vcm", 3.0, 6.0, "reset"),
             ("b1p", "x1p", 3.6, 7.2, "track"),
             ("b1p", "vcm", 6.0, 12.0, "reset"),
             ("b2p", "x2p", 0.9, 1.8, "track"),
             ("b2p", "vcm", 1.5, 3.0, "reset"),
             ("sp", "vcm", 3.0, 6.0, "reset")]
    compensation = 1.6         # MIM side of the injection compensation caps

    sheet = Sheet("summer")
    rows = len(core) + 2
    columns = len(core[0]) + 2
    grid = ["D" * columns] + ["D" + row + "D" for row in core] + ["D" * columns]
    grid.reverse()             # row 0 at the bottom

    def mim(row, column):
        return column * pitch, row * pitch

    # CAPACITOR ARRAY
    for row in range(rows):
        for column in range(columns):
            x, y = mim(row, column)
            sheet.place("cmim", x, y, w=f"{unit}u", l=f"{unit}u")
    width = (columns - 1) * pitch + unit
    centre_x = width / 2

    # Dummies: Metal5 merged into one vss plate, top plates bridged on TopMetal1
    dummy = {(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == "D"}
    for (r, c) in dummy:
        x, y = mim(r, c)
        for (dr, dc) in ((0, 1), (1, 0)):
            if (r + dr, c + dc) in dummy:
                if dc:
                    sheet.rect(METAL5, x + unit, y - 0.6, x + pitch, y + unit + 0.6)
                    sheet.rect(TOPMETAL1, x + unit - 1.0, y + 3.0, x + pitch + 1.0, y + 5.0)
                else:
                    sheet.rect(METAL5, x - 0.6, y + unit, x + unit + 0.6, y + pitch)
                    sheet.rect(TOPMETAL1, x + 3.0, y + unit - 1.0, x + 5.0, y + pitch + 1.0)
    # The dummy top plates reach the vss plate outside the array, below row 0.
    band = -3.6
    sheet.rect(METAL5, -0.6, band, width + 0.6, 0.0)
    for c in (2, columns - 3):
        x, _ = mim(0, c)
        sheet.line(TOPMETAL1, x + half, 1.0, x + half, band + 1.0, 1.64)
        sheet.via(4, 5, x + half, band + 1.0)

    # Top plates: one TopMetal2 line for each side along every core row
    track_of = {"sp": half, "sn": half}
    for r in range(1, rows - 1):
        _, y = mim(r, 0)
        for top in ("sp", "sn"):
            used = [c for c in range(columns) if nets[grid[r][c]][0] == top]
            if not used:
                continue
            for c in used:
                x, _ = mim(r, c)
                sheet.rect(TOPVIA2, x + half - 0.45, y + track_of[top] - 0.45,
                           x + half + 0.45, y + track_of[top] + 0.45)
            if top == "sp":
                reach = mim(r, max(used))[0] + half + 1.0
                sheet.rect(TOPMETAL2, -7.0, y + track_of[top] - 1.0, reach, y + track_of[top] + 1.0)
            else:
                reach = mim(r, min(used))[0] + half - 1.0
                sheet.rect(TOPMETAL2, reach, y + track_of[top] - 1.0, 2 * centre_x + 7.0, y + track_of[top] + 1.0)

    # Bottom plates: Metal4 tracks under each core row, Via4 up into each plate
    slot = {"vss": 0.8, "bup": 2.0, "b1p": 3.2, "b2p": 4.4, "bun": 5.6, "b1n": 6.8, "b2n": 8.0}
    bus_x = {"bup": -1.6, "b1p": -2.6, "b2p": -3.6}
    bus_x.update({name.replace("p", "n"): 2 * centre_x - x for name, x in bus_x.items()})
    bus_span = {}
    for r in range(1, rows - 1):
        _, y = mim(r, 0)
        for net in slot:
            used = [c for c in range(columns) if nets[grid[r][c]][1] == net and (r, c) not in dummy]
            if not used:
                continue
            track_y = y + slot[net]
            if net == "vss":
                ends = (mim(r, 0)[0] + half - 1.0, mim(r, columns - 1)[0] + half + 1.0)
                used += [0, columns - 1]
            elif net.endswith("p"):
                ends = (bus_x[net] - 0.3, mim(r, max(used))[0] + half + 0.6)
            else:
                ends = (mim(r, min(used))[0] + half - 0.6, bus_x[net] + 0.3)
            sheet.rect(METAL4, ends[0], track_y - 0.2, ends[1], track_y + 0.2)
            for c in used:
                x, _ = mim(r, c)
                for dx in (-0.3, 0.3):
                    sheet.rect(VIA4, x + half + dx - 0.095, track_y - 0.095,
                               x + half + dx + 0.095, track_y + 0.095)
            if net != "vss":
                sheet.rect(VIA3, bus_x[net] - 0.095, track_y - 0.095, bus_x[net] + 0.095, track_y + 0.095)
                low, high = bus_span.get(net, (track_y, track_y))
                bus_span[net] = (min(low, track_y), max(high, track_y))

    # SWITCHES
    # One block a side, the n side mirrored. Local x runs towards the array.
    block_x = -22.0
    base = snap(rows * pitch / 2 - 4.2)     # nmos tops
    middle = {"sp": 0.8, "b2p": 1.5, "b1p": 2.2, "bup": 2.9, "vcm": 3.6, "up": 4.3, "x1p": 5.0, "x2p": 5.7}
    pmos_base = 6.6
    widest_n = max(g[2] for g in gates)
    widest_p = max(g[3] for g in gates)
    buses = {"p2r": -widest_n - 1.4, "p1d": -widest_n - 2.1,
             "p2rb": pmos_base + widest_p + 1.4, "p1db": pmos_base + widest_p + 2.1}
    ptap_y = -widest_n - 3.6
    ntap_y = pmos_base + widest_p + 2.9
    # Shared nets go down the outer side on Metal3 and cross under the array on Metal4.
    shared = ["p1d", "p2r", "p1db", "p2rb", "vcm", "vdd", "vss"]
    down_x = {net: -1.5 - i for i, net in enumerate(shared)}
    cross_y = {net: -5.0 - i for i, net in enumerate(shared)}
    cross_y["vss"] = -2.0
    count = len(gates)
    block_width = count * 2.0

    for side in ("p", "n"):
        if side == "p":
            sheet.frame(0.0, 1)
        else:
            sheet.frame(2 * centre_x, -1)

        def name(net):
            return net if side == "p" or net in shared else net.replace("p", "n")

        for k, (plate, source, wn, wp, kind) in enumerate(gates):
            x = block_x + 2.0 * k
            sheet.place("nmos", x, base - wn, w=f"{wn}u", l=f"{switch_length}u", ng=1)
            sheet.place("pmos", x, base + pmos_base, w=f"{wp}u", l=f"{switch_length}u", ng=1)
            gate_x = x + 0.34 + switch_length / 2
            pad = sheet.gate_contact(gate_x, base - wn, -1, switch_length)
            bus = "p1d" if kind == "track" else "p2r"
            sheet.line(METAL1, gate_x, pad, gate_x, base + buses[bus], 0.3)
            sheet.via(0, 1, gate_x, base + buses[bus])
            pad = sheet.gate_contact(gate_x, base + pmos_base + wp, 1, switch_length)
            bus = "p1db" if kind == "track" else "p2rb"
            sheet.line(METAL1, gate_x, pad, gate_x, base + buses[bus], 0.3)
            sheet.via(0, 1, gate_x, base + buses[bus])
            # Source on the left strip, plate on the right, joined from nmos to pmos
            left_x = x + 0.15
            right_x = x + 0.34 + switch_length + 0.19
            for strip_x, net in ((left_x, source), (right_x, plate)):
                sheet.rect(METAL1, strip_x - 0.08, base, strip_x + 0.08, base + pmos_base)
                sheet.via(0, 1, strip_x, base + middle[net])

        # Gate buses and tracks
        for bus, y in buses.items():
            sheet.rect(METAL2, block_x + down_x[bus] - 0.2, base + y - 0.15, block_x + block_width, base + y + 0.15)
        for net, y in middle.items():
            if net in bus_x or net == "sp":
                end = -6.0 if net == "sp" else bus_x[net]
                sheet.rect(METAL2, block_x, base + y - 0.15, end, base + y + 0.15)
            elif net == "vcm":
                sheet.rect(METAL2, block_x + down_x[net] - 0.2, base + y - 0.15, block_x + block_width, base + y + 0.15)
            else:
                sheet.rect(METAL2, block_x - 1.0, base + y - 0.15, block_x + block_width, base + y + 0.15)
                sheet.label(METAL2, name(net), block_x - 0.8, base + y)

        # Bottom plate buses and the top plate drop
        for net, x in bus_x.items():
            if net.endswith("p"):
                low, high = bus_span[name(net)]
                track = base + middle[net]
                sheet.rect(METAL3, x - 0.2, min(low, track) - 0.2, x + 0.2, max(high, track) + 0.2)
                sheet.via(1, 2, x, track)
        tops = [mim(r, 0)[1] + track_of[name("sp")] for r in range(1, rows - 1)
                if any(nets[k][0] == name("sp") for k in grid[r])]
        tops.append(base + middle["sp"])

        # Injection compensation cap under the top plate drop, beside the bottom dummy row. Both
        # sides drop p1d straight to its crossing, which gives sp and sn the same coupling to it.
        cap_x, cap_y = -6.0, half
        sheet.place("cmim", cap_x - compensation / 2, cap_y - compensation / 2,
                    w=f"{compensation}u", l=f"{compensation}u")
        sheet.via(5, 6, cap_x, cap_y)
        tops.append(cap_y)
        sheet.line(METAL5, cap_x, cap_y, cap_x, cross_y["p1d"], 0.6)
        sheet.via(3, 4, cap_x, cross_y["p1d"])

        sheet.rect(TOPMETAL2, -7.0, min(tops) - 1.0, -5.0, max(tops) + 1.0)
        sheet.via(1, 6, -6.0, base + middle["sp"])
        sheet.label(TOPMETAL2, name("sp"), -6.0, max(tops))

        # Wells and taps
        sheet.place("ptap1", block_x + down_x["vss"] - 0.5, base + ptap_y, w=f"{block_width - down_x['vss'] + 0.5:.2f}u", l="1u")
        sheet.place("ntap1", block_x + down_x["vss"] - 0.5, base + ntap_y, w=f"{block_width - down_x['vss'] + 0.5:.2f}u", l="1u")
        sheet.rect(NWELL, block_x + down_x["vss"] - 1.0, base + pmos_base - 0.6, block_x + block_width + 0.5, base + ntap_y + 1.5)
        if side == "p":
            sheet.label(METAL1, "vss", block_x + 1.0, base + ptap_y + 0.5)
            sheet.label(METAL1, "vdd", block_x + 1.0, base + ntap_y + 0.5)
            for bus in ("p1d", "p2r", "p1db", "p2rb"):
                sheet.label(METAL2, bus, block_x + 0.5, base + buses[bus])
            sheet.label(METAL2, "vcm", block_x + 0.5, base + middle["vcm"])

        # Shared nets down to the crossing
        tops_of = {net: base + buses[net] for net in buses}
        tops_of.update({"vcm": base + middle["vcm"], "vdd": base + ntap_y + 0.5, "vss": base + ptap_y + 0.5})
        for net in shared:
            x = block_x + down_x[net]
            sheet.rect(METAL3, x - 0.2, cross_y[net] - 0.2, x + 0.2, tops_of[net] + 0.2)
            sheet.via(0 if net in ("vdd", "vss") else 1, 2, x, tops_of[net])
            sheet.via(2, 3, x, cross_y[net])
            sheet.rect(METAL4, x - 0.2, cross_y[net] - 0.2, centre_x, cross_y[net] + 0.2)

    sheet.frame()
    for x in range(2, int(width) - 2, 2):
        sheet.rect(VIA4, x - 0.095, cross_y["vss"] - 0.095, x + 0.095, cross_y["vss"] + 0.095)
    return sheet


# COMPARATOR

def comparator_devices():
    """Instances of design/comparator.sp by name, as model, nets and sizes in um."""
    devices = {}
    for words in instance_lines("comparator"):
        nets = [word for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key in ("w", "l", "b"):
                sizes[key] = float(value.rstrip("u"))
        devices[words[0]] = (nets[-1], nets[:-1], sizes)
    return devices


def draw_comparator():
    # FLOORPLAN
    # Elements from the bottom up. A row lists the fingers of the half at negative x, from the
    # axis outwards, as device, net of the inner strip, and the sides (u up, d down) of the gate,
    # the inner strip and the outer strip. The half at positive x is its mirror image with every
    # branch net exchanged, so its fingers belong to the partner devices (xm41 for xm40). Finger
    # widths are the schematic's widths shared out over the fingers drawn.
    # Every drawn finger is a transistor of its own in the extraction, and device evaluation is most
    # of every quantizer run, so each device has as few fingers as its place needs: one a half for
    # the latch, and one a row for the pairs, which keeps the quad cross-coupled (42 transistors
    # against 70 before; Records, section Fewer fingers in the drawn comparator).
    # The latch rows share their gate channel, and each nmos stands under the pmos of the same
    # gate, so that the two gates join straight across it.
    latch_p = [("xm22", "op", "u", "d", "d"), ("xm7", "on", "u", "d", "d"),
               ("xm21", "dr", "u", "d", "d"), ("xm9", "on", "u", "d", "d"),
               ("xm11", "dl", "u", "d", "d"), ("xm24", "onb", "u", "d", "d"), ("xm28", "sb", "u", "d", "d"),
               ("xm13", "q", "u", "d", "d"), ("xm14", "q", "u", "d", "d")]
    latch_n = [("xm0", "tail", "d", "u", "u"), ("xm5", "dl", "d", "u", "u"),
               ("gap", 3 * 1.11),                  # under xm21, xm9 and xm11
               ("xm23", "onb", "d", "u", "u"), ("xm27", "sb", "d", "u", "u"),
               ("xm15", "q", "d", "u", "u"), ("xm16", "n1", "d", "u", "u")]
    # Cross-coupled quad beside the axis and the latch input pair outside it, in two rows. In
    # every column of the quad one device of a pair sits above the other, and the other half has
    # them the other way round. The sources (sa, ta) take the inner strips, so that no ap strip
    # faces an an strip across the axis, and join straight across the gate channel, as do the
    # gates and strips of the input pair.
    lower = [("xm40", "sa", "u", "u", "u"), ("xm42", "ta", "u", "u", "u"),
             ("xm1", "tail", "u", "ud", "ud")]
    upper = [("xm41", "sa", "d", "ud", "u"), ("xm43", "ta", "d", "ud", "u"),
             ("xm1", "tail", "d", "d", "d")]
    floor = [("tap", "ntap1", "vdd"), ("channel", "latch_p_sd"), ("row", latch_p),
             ("channel", "latch_gates"), ("row", latch_n), ("channel", "latch_n_sd"),
             ("row", lower), ("channel", "pair_gates"), ("row", upper), ("channel", "pair_upper"),
             ("resistors",)]
    # Pairs cross the axis in these channels. Nets take their slots in the order given, from the
    # bottom, so that ap and an lie apart in the upper channel.
    crossing = {"pair_upper": [("ap", "an")], "pair_gates": [("sp", "sn"), ("tp", "tn")],
                "latch_n_sd": [("q", "qb")], "latch_p_sd": [("dl", "dr"), ("on", "op")]}
    order = ["sp", "sn", "tp", "tn", "ap", "ta", "an", "sa", "tail", "dl", "dr", "ckq",
             "op", "on", "onb", "sb", "n1", "q", "qb", "vss", "vdd"]
    ports = ["sp", "sn", "tp", "tn", "ckq", "q", "qb"]

    gap = 0.3                  # between the Activ of neighbouring fingers
    first = 0.15               # Activ from the axis, so that pSD merges across it
    pitch = 0.55               # of the Metal2 slots
    head = 0.56                # gate contact beyond the Activ
    clear = 0.35               # slot centre from the Metal1 of the element beside it
    zone = 2.4                 # Metal3 of the crossings, kept clear of risers
    riser_pitch = 0.8

    pairs = [("sp", "sn"), ("tp", "tn"), ("ap", "an"), ("dl", "dr"), ("on", "op"),
             ("onb", "opb"), ("sb", "rb"), ("q", "qb"), ("n1", "n2")]
    swap = dict(pairs + [(b, a) for a, b in pairs])

    def other(net):
        return swap.get(net, net)

    # DEVICES
    devices = comparator_devices()
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    extra = [name for name, (model, _, _) in devices.items() if model not in kinds and model != "rppd"]
    if extra:
        raise SystemExit(f"design/comparator.sp: {extra} can't be drawn")
    mos = {name: value for name, value in devices.items() if value[0] in kinds}
    partner = {}
    for name, (model, (drain, gate, source, _), sizes) in mos.items():
        image = ({other(drain), other(source)}, other(gate))
        found = [match for match, (m, (d, g, s, _), z) in mos.items()
                 if m == model and z == sizes and ({d, s}, g) == image]
        if len(found) != 1:
            raise SystemExit(f"design/comparator.sp: {name} has no mirror image")
        partner[name] = found[0]
    rows = [element[1] for element in floor if element[0] == "row"]
    drawn = {}
    for row in rows:
        for finger in row:
            if finger[0] != "gap":
                drawn[finger[0]] = drawn.get(finger[0], 0) + 1
    count = {}
    for name in mos:
        mirror = drawn.get(name, 0) if partner[name] == name else drawn.get(partner[name], 0)
        count[name] = drawn.get(name, 0) + mirror
        if not count[name]:
            raise SystemExit(f"comparator: {name} is not in the floorplan")

    # FINGERS
    # A pin is (kind, u, net, side, row, finger height), u being the distance from the axis.
    sides = {"u": (1,), "d": (-1,), "ud": (1, -1)}
    fingers = []               # row, u of the Activ, model, width, length, pins
    for index, row in enumerate(rows):
        u = first
        for finger in row:
            if finger[0] == "gap":
                u += finger[1]
                continue
            name, inner, gate_side, inner_sides, outer_sides = finger
            model, (drain, gate, source, _), sizes = mos[name]
            if inner not in (drain, source):
                raise SystemExit(f"comparator: {inner} is not a strip of {name}")
            outer = source if inner == drain else drain
            width = round(sizes["w"] / count[name], 3)
            length = sizes["l"]
            if abs(width * 100 - round(width * 100)) > 1e-6:
                raise SystemExit(f"comparator: {name} splits into fingers of {width} um, off the 10 nm grid")
            pins = [("gate", u + 0.34 + length / 2, gate, sides[gate_side][0], index, width)]
            pins += [("strip", u + 0.15, inner, side, index, width) for side in sides[inner_sides]]
            pins += [("strip", u + 0.53 + length, outer, side, index, width) for side in sides[outer_sides]]
            # A strip beside a gate contact on the same side clears it only on a long gate.
            if length < 1.0 and any(pin[0] == "strip" and pin[3] == pins[0][3] for pin in pins):
                raise SystemExit(f"comparator: {name} has a strip on its gate side")
            fingers.append((index, u, kinds[model], width, length, pins))
            u += 0.68 + length + gap
    extent = max(u + 0.68 + length for _, u, _, _, length, _ in fingers)
    # RESISTORS
    # The four rppd stand in a row above the pairs with their terminals down, the loads side by
    # side across the axis and a tail outside each.
    roles = {"xr42": ("vdd", "ap"), "xr43": ("vdd", "an"),     # nets of the inner and outer terminal
             "xr40": ("sa", "vss"), "xr41": ("ta", "vss")}
    resistors = {name: value for name, value in devices.items() if value[0] == "rppd"}
    if (set(resistors) != set(roles)
            or any(set(resistors[name][1][:2]) != set(ends) for name, ends in roles.items())
            or resistors["xr40"][2] != resistors["xr41"][2] or resistors["xr42"][2] != resistors["xr43"][2]):
        raise SystemExit("design/comparator.sp: expected equal rppd loads xr42, xr43 and equal tails xr40, xr41")
    sheet = Sheet("comparator")
    spacing = 0.5              # between neighbouring blocking layers
    tier = []                  # cell, u of its origin, inner and outer terminal
    u = spacing / 2
    for name in ("xr42", "xr40"):
        sizes = resistors[name][2]
        cell = sheet.layout.create_cell("rppd", "SG13_dev", {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u",
                                                             "b": int(sizes["b"])})
        body = cell.dbbox()
        origin = snap(u - body.left)
        inner, outer = sorted((shape.dbbox() for shape in cell.shapes(sheet.layout.layer(*METAL1)).each()),
                              key=lambda box: box.left)
        tier.append((cell, origin, inner, outer))
        u = origin + body.right + spacing
    tier_bottom = min(cell.dbbox().bottom for cell, _, _, _ in tier)
    terminals = []             # u, net at negative x, net at positive x, terminal box
    for (cell, origin, inner, outer), (left, right) in zip(tier, (("xr42", "xr43"), ("xr40", "xr41"))):
        for index, box in enumerate((inner, outer)):
            terminals.append((snap(origin + box.center().x), roles[left][index], roles[right][index], box))

    # SUPPLIES
    # The supplies rise beyond the outermost finger, vss over a substrate tap along each edge
    # that keeps every nmos within the 20 um of LU.b. The tap's Metal1 runs up under the tail
    # resistor, past its inner terminal, to join its vss end without crossing another terminal.
    _, tail_origin, tail_inner, _ = tier[1]
    supply_u = {"vdd": snap(max(extent + 0.6, tail_origin + tail_inner.right - 0.5))}
    edge_tap = supply_u["vdd"] + 1.05
    supply_u["vss"] = edge_tap + 0.5
    edge = edge_tap + 1.0

    # CHANNELS
    # Pins point into a channel from the row below (side 1) and above (side -1). Facing pins of
    # one net in line are joined by Metal1, and pins of a tap's net run into the tap.
    stack = []
    for element in floor:
        if element[0] == "row":
            stack.append(("row", sum(1 for e in stack if e[0] == "row")))
        else:
            stack.append(element)
    channels = {}
    for position, element in enumerate(stack):
        if element[0] != "channel":
            continue
        pins, taps = [], set()
        for neighbour, side in ((stack[position - 1], 1), (stack[position + 1], -1)):
            if neighbour[0] == "row":
                pins += [pin for finger in fingers if finger[0] == neighbour[1]
                         for pin in finger[5] if pin[3] == side]
            elif neighbour[0] == "tap":
                taps.add(neighbour[2])
            elif neighbour[0] == "resistors":
                # The tails are no mirror pair, so sa and ta both run out to the tails in either
                # half. The vss ends join the edge taps instead.
                for u, left, right, _ in terminals:
                    nets = {left} if other(left) == right else {left, right}
                    pins += [("strip", u, net, -1, None, 0) for net in sorted(nets - {"vss"})]
        joined = {}
        for below in pins:
            for above in pins:
                if (below[3] == 1 and above[3] == -1 and below[0] == above[0] and below[2] == above[2]
                        and abs(below[1] - above[1]) < 0.01):
                    joined[below], joined[above] = above, below
        channels[element[1]] = {"position": position, "pins": pins, "taps": taps, "joined": joined}
    names = list(channels)
    elsewhere = {}
    for name, channel in channels.items():
        for pin in channel["pins"]:
            elsewhere.setdefault(pin[2], set()).add(name)
        for pair in crossing.get(name, []):
            for net in pair:
                elsewhere.setdefault(net, set()).add(name)
    for name, channel in channels.items():
        nets = []
        for pin in channel["pins"]:
            net = pin[2]
            if net in nets or net in channel["taps"]:
                continue
            if pin in channel["joined"]:
                # A joined strip that also runs on to another channel needs no track here.
                group = (pin, channel["joined"][pin])
                through = [p for c in channels.values() for p in c["pins"] for end in group
                           if p[0] == "strip" and p[1] == end[1] and p[4] == end[4] and p[3] != end[3]]
                if net in supply_u or through or elsewhere[net] == {name}:
                    continue
            nets.append(net)
        for pair in crossing.get(name, []):
            nets += [net for net in pair if net not in nets]
        channel["nets"] = nets

    # RISERS
    # A net with tracks in more than one channel of a half rises on Metal3 near the middle of
    # its pins, off the axis crossings.
    risers = {}
    taken = []                 # u, lowest and highest channel
    for net in sorted({net for c in channels.values() for net in c["nets"]}, key=order.index):
        used = [k for k, name in enumerate(names) if net in channels[name]["nets"]]
        if len(used) < 2 or net in supply_u:
            continue
        xs = [pin[1] for k in used for pin in channels[names[k]]["pins"] if pin[2] == net]
        wanted = max(zone, sum(xs) / len(xs))
        steps = int((extent - zone) / 0.05) + 1
        for u in sorted((snap(zone + 0.05 * step) for step in range(steps)), key=lambda u: abs(u - wanted)):
            if all(abs(u - v) >= riser_pitch or high < used[0] or low > used[-1] for v, low, high in taken):
                break
        else:
            raise SystemExit(f"comparator: no room for the riser of {net}")
        risers[net] = u
        taken.append((u, used[0], used[-1]))
    risers.update(supply_u)

    # SLOTS
    # Overlapping tracks take different slots, and a pin from below takes a lower slot than a
    # pin from above in line with it. Shared nets and supplies run through the axis, crossing
    # pairs up to it.
    for name, channel in channels.items():
        span = {}
        for pin in channel["pins"]:
            if pin[2] in channel["nets"]:
                low, high = span.get(pin[2], (pin[1], pin[1]))
                span[pin[2]] = (min(low, pin[1]), max(high, pin[1]))
        for net in channel["nets"]:
            low, high = span.get(net, (risers.get(net, 1.0), risers.get(net, 1.0)))
            if net in risers:
                low, high = min(low, risers[net]), max(high, risers[net])
            if other(net) == net:
                low = 0.0
            if any(net in pair for pair in crossing.get(name, [])):
                low, high = min(low, 0.5), max(high, 1.5)
            low = 0.0 if low == 0.0 else max(0.12, low - 0.2)
            span[net] = (low, max(high + 0.2, low + 0.5))    # 0.144 um2 of Metal2 at least
        beneath = {net: set() for net in channel["nets"]}
        for below in channel["pins"]:
            for above in channel["pins"]:
                if (below[3] == 1 and above[3] == -1 and below[2] != above[2] and abs(below[1] - above[1]) < 0.5
                        and below[2] in beneath and above[2] in beneath):
                    beneath[above[2]].add(below[2])
        # Where a channel holds several crossings, the two nets of each take neighbouring
        # slots, so that no two crossings overlap.
        several = len(crossing.get(name, [])) > 1
        mate = {a: b for pair in crossing.get(name, []) if several for a, b in (pair, pair[::-1])}
        slot = {}

        def free(net, level):
            low, high = span[net]
            return (all(n in slot and slot[n] < level for n in beneath[net])
                    and all(slot[n] != level or span[n][1] + 0.4 < low or high + 0.4 < span[n][0] for n in slot))

        level = 0
        while len(slot) < len(channel["nets"]):
            if level > 4 * len(channel["nets"]):
                raise SystemExit(f"comparator: pins in channel {name} face each other in a cycle")
            for net in sorted(channel["nets"], key=order.index):
                if net in slot or not free(net, level):
                    continue
                if net in mate:
                    slot[net] = level
                    if free(mate[net], level + 1):
                        slot[mate[net]] = level + 1
                    else:
                        del slot[net]
                else:
                    slot[net] = level
            level += 1
        channel["span"] = {net: span[net] for net in channel["nets"]}
        channel["slot"] = slot
        channel["slots"] = max(slot.values()) + 1 if slot else 0

    # HEIGHTS
    tall = {index: max(f[3] for f in fingers if f[0] == index) for index in range(len(rows))}
    below_head = {index: any(f[5][0][3] == -1 for f in fingers if f[0] == index) for index in range(len(rows))}
    above_head = {index: any(f[5][0][3] == 1 for f in fingers if f[0] == index) for index in range(len(rows))}
    level = {}                 # bottom of every element
    y = 0.0
    for position, element in enumerate(stack):
        if element[0] == "tap":
            level[position] = y
            y += 1.0
        elif element[0] == "row":
            y += head if below_head[element[1]] else 0.0
            level[position] = y
            y += tall[element[1]] + (head if above_head[element[1]] else 0.0)
        elif element[0] == "channel":
            channel = channels[element[1]]
            channel["y"] = y + clear
            y = channel["y"] + max(channel["slots"] - 1, 0) * pitch + clear
        else:
            level[position] = y + 0.3
    row_base = {stack[p][1]: y for p, y in level.items() if stack[p][0] == "row"}

    def track(name, net):
        return channels[name]["y"] + channels[name]["slot"][net] * pitch

    def channel_of(index, side):
        return stack[stack.index(("row", index)) + side][1]

    def pad_y(pin):
        """Where the Metal1 of a pin leaves its finger."""
        y0 = row_base[pin[4]]
        edge_y = y0 + pin[5] if pin[3] == 1 else y0
        return edge_y + pin[3] * 0.38 if pin[0] == "gate" else edge_y

    tier_y = snap(level[len(stack) - 1] - tier_bottom)
    tap_top = snap(level[len(stack) - 1] - 0.6)
    latch_p_row = stack[stack.index(("channel", "latch_p_sd")) + 1][1]
    latch_top = row_base[latch_p_row] + tall[latch_p_row] + 1.5

    # HALVES
    for side in (-1, 1):
        sheet.frame(0.0, side)
        landing = {}           # x and half width of the pins on each track
        for index, u, kind, width, length, pins in fingers:
            y0 = row_base[index]
            sheet.place(kind, u, y0, w=f"{width:g}u", l=f"{length:g}u", ng=1)
            for pin in pins:
                pin_kind, x, net, pin_side = pin[:4]
                name = channel_of(index, pin_side)
                channel = channels[name]
                if pin_kind == "gate":
                    sheet.gate_contact(x, y0 + width if pin_side == 1 else y0, pin_side, length)
                half = 0.15 if pin_kind == "gate" else 0.08
                start = pad_y(pin)
                if pin in channel["joined"]:
                    end = pad_y(channel["joined"][pin]) if pin_side == 1 else None
                elif net in channel["taps"]:
                    end = level[channel["position"] + pin_side] + 0.5
                else:
                    end = track(name, net)
                if end is not None:
                    sheet.rect(METAL1, x - half, min(start, end), x + half, max(start, end))
                if net in channel["slot"]:
                    landing.setdefault((name, net), []).append((x, half))

        # Resistors of this half
        for cell, origin, _, _ in tier:
            rotation, mirror = (2, True) if side < 0 else (0, False)
            sheet.cell.insert(db.DCellInstArray(cell.cell_index(),
                                                db.DTrans(rotation, mirror, db.DVector(side * origin, tier_y))))
        for u, left, right, box in terminals:
            net = left if side < 0 or other(left) == right else right
            if net == "vss":
                sheet.rect(METAL1, edge_tap + 0.08, tap_top - 0.5, edge_tap + 0.92, tier_y + box.top)
                sheet.rect(METAL1, edge_tap + 0.08, tier_y + box.bottom, u + box.width() / 2, tier_y + box.top)
                continue
            y = track("pair_upper", net)
            sheet.rect(METAL1, u - 0.15, y, u + 0.15, tier_y + box.top)
            landing.setdefault(("pair_upper", net), []).append((u, 0.15))

        # Pins landing close together on one track share a pad, so that no notch is left.
        for (name, net), points in landing.items():
            y = track(name, net)
            points.sort()
            group = [points[0]]
            for point in points[1:] + [None]:
                if point is not None and point[0] - group[-1][0] < 0.6:
                    group.append(point)
                    continue
                sheet.rect(METAL1, group[0][0] - max(group[0][1], 0.13), y - 0.15,
                           group[-1][0] + max(group[-1][1], 0.13), y + 0.15)
                last = None
                for x, _ in group:
                    if last is None or x - last >= 0.41:
                        sheet.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                        last = x
                group = [point]

        # Tracks and risers
        for name, channel in channels.items():
            for net, (low, high) in channel["span"].items():
                y = track(name, net)
                sheet.rect(METAL2, low, y - 0.15, high, y + 0.15)
        for net, u in risers.items():
            ys = [track(name, net) for name in names if net in channels[name]["slot"]]
            for y in ys:
                sheet.rect(VIA2, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
            if net == "vdd":
                ys += [level[0] + 0.5]
                sheet.via(0, 2, u, level[0] + 0.5)
            if net == "vss":
                ys += [latch_top + 0.5]
                sheet.via(0, 2, u, latch_top + 0.5)
            sheet.rect(METAL3, u - 0.15, min(ys) - 0.2, u + 0.15, max(ys) + 0.2)

        # Substrate tap of this half, which also takes the tail's vss end
        sheet.place("ptap1", edge_tap, latch_top, w="1u", l=f"{tap_top - latch_top:.2f}u")

    # AXIS CROSSINGS
    # Each pair swaps slots at the axis, one net on Metal3 and the other on Metal4. The vias
    # take no pads wider than the tracks, which lie closer than a standard pad allows.
    sheet.frame()
    inner, outer = 0.7, 1.5

    def cut(layer, x, y):
        sheet.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    for name, pairs_here in crossing.items():
        for pair in pairs_here:
            low_net, high_net = sorted(pair, key=lambda net: channels[name]["slot"][net])
            low, high = track(name, low_net), track(name, high_net)
            cut(VIA2, -inner, low)
            sheet.line(METAL3, -inner, low, -inner, high, 0.3)
            sheet.line(METAL3, -inner, high, inner, high, 0.3)
            cut(VIA2, inner, high)
            for x, y in ((-outer, high), (outer, low)):
                cut(VIA2, x, y)
                sheet.rect(METAL3, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
                cut(VIA3, x, y)
            sheet.line(METAL4, -outer, high, outer, high, 0.3)
            sheet.line(METAL4, outer, high, outer, low, 0.3)

    # SUPPLY TAP AND LATCH WELL
    sheet.place("ntap1", -edge, level[0], w=f"{2 * edge:.2f}u", l="1u")
    sheet.label(METAL1, "vdd", 0.0, level[0] + 0.5)
    well_edge = max(f[1] + 0.68 + f[4] for f in fingers if f[0] == latch_p_row) + 0.31
    sheet.rect(NWELL, -well_edge, 0.0, well_edge, row_base[latch_p_row] + tall[latch_p_row] + 0.31)
    sheet.label(METAL1, "vss", -edge_tap - 0.5, latch_top + 0.5)

    # PORTS
    for net in ports:
        name = next(name for name in names if net in channels[name]["slot"])
        low, high = channels[name]["span"][net]
        sheet.label(METAL2, net, -(low + high) / 2, track(name, net))
    return sheet


def main():
    folder = os.path.join(ROOT, "build", "gds")
    for draw in (draw_ladder, draw_summer, draw_comparator):
        sheet = draw()
        print("wrote", sheet.write(folder))


if __name__ == "__main__":
    main()
