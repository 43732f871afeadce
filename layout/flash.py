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

def ladder_units():
    """Units from vqrefn to t0, t0 to t8 and t8 to vqrefp, counted along the string of design/ladder.sp,
    so the end resistors are drawn from the schematic's count and not from a second copy of it."""
    following = {}
    inside = False
    with open(os.path.join(ROOT, "design", "ladder.sp")) as netlist:
        for line in netlist:
            words = line.split(";")[0].split()
            if words[:2] == [".subckt", "ladder"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].lower().startswith("x") and "rppd" in words:
                following[words[1]] = words[2]
    units, node = [], "vqrefn"
    for stop in ("t0", "t8", "vqrefp"):
        count = 0
        while node != stop:
            if node not in following:
                raise SystemExit(f"design/ladder.sp: the rppd string breaks at {node} before {stop}")
            node = following[node]
            count += 1
        units.append(count)
    return units


def draw_ladder():
    unit_width = 1.0
    unit_length = 10.0
    lower_units, core_units, upper_units = ladder_units()   # core 8 units, taps t1 to t7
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
    taps = {k: nodes[lower_units + k] for k in range(1, core_units)}

    # CAPACITOR ROWS
    # Odd taps sit on the bottom edge of the row and even ones on the top, so the
    # capacitors split into a row of four below and a row of three above.
    centre = taps[core_units // 2][0]
    plate = decoupling + 1.2
    cap_pitch = plate + 0.8
    land_gap = 2.5
    below = [k for k in taps if taps[k][1] < 0]
    above = [k for k in taps if taps[k][1] > 0]
    landings = {}
    for group, side in ((below, -1), (above, 1)):
        offsets = [(i - (len(group) - 1) / 2) * cap_pitch for i in range(len(group))]
        land_y = (top if side > 0 else bottom) + side * land_gap
        near = land_y + side * 1.03          # plate edge nearest the row
        for k, offset in zip(group, offsets):
            cap_x = centre + offset
            mim_y = near + 0.6 if side > 0 else near - 0.6 - decoupling
            sheet.place("cmim", cap_x - decoupling / 2, mim_y, w=f"{decoupling}u", l=f"{decoupling}u")
            # Land as near the tap as the plate allows, so no two M3 runs overlap.
            reach = decoupling / 2 - 1.25
            land_x = cap_x + max(-reach, min(reach, taps[k][0] - cap_x))
            landings[k] = (land_x, land_y, mim_y)
    cap_span = ((len(below) - 1) / 2 * cap_pitch + plate / 2)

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
    low = bottom - land_gap - 1.03 - 1.2 - decoupling - 2.0
    high = top + land_gap + 1.03 + 1.2 + decoupling + 2.0
    ring_left = -3.0
    ring_right = count * pitch
    for y in (low - 1.0, high):
        sheet.place("ptap1", ring_left, y, w=f"{ring_right + 1.0 - ring_left:.2f}u", l="1u")
    sheet.rect(METAL1, ring_left + 0.03, low - 0.97, ring_left + 0.97, high + 0.97)
    sheet.rect(METAL1, ring_right + 0.03, low - 0.97, ring_right + 0.97, high + 0.97)
    for y in (bottom, top):
        sheet.rect(METAL1, ring_left + 0.5, y - 0.15, left(end_dummies - 1) + 0.98, y + 0.15)
        sheet.rect(METAL1, left(count - end_dummies) + 0.02, y - 0.15, ring_right + 0.5, y + 0.15)
    sheet.label(METAL1, "vss", ring_left + 0.5, 0.5 * (low + high))

    # CAPACITOR BOTTOM PLATES TO VSS
    for ring_y, outer, plate_y in ((low - 0.5, low - 0.9, low + 2.3), (high + 0.5, high + 0.9, high - 2.3)):
        sheet.rect(METAL5, centre - cap_span, outer, centre + cap_span, plate_y)
        vias = int((2 * cap_span - 1.0) // 1.0)
        for i in range(vias):
            sheet.via(0, 4, centre - cap_span + 1.0 + i * 1.0, ring_y)

    # REFERENCE PORTS
    for node, name in ((0, "vqrefn"), (len(chain), "vqrefp")):
        x, y = nodes[node]
        edge = low - 1.5 if y < 0 else high + 1.5
        sheet.via(0, 1, x, y)
        sheet.line(METAL2, x, y, x, edge, 0.4)
        sheet.label(METAL2, name, x, edge)
    return sheet


# SUMMER

def draw_summer():
    unit = 9.075               # 125 fF MIM unit
    half = snap(unit / 2)
    pitch = 11.0
    # Core of the array, top row first. A and a are Cu, B and b C1, C and c C2 of
    # sp and sn, H and h hold capacitors to vss, D a dummy. The sp units fill the upper half and the sn units the
    # lower half, turned by 180 degrees, so that no sp line runs beside an sn line.
    # Every group has its centroid at the centre of its half.
    core = ["DHBABH",
            "HBABHC",
            "chbabh",
            "hbabhD"]
    nets = {"A": ("sp", "bup"), "B": ("sp", "b1p"), "C": ("sp", "b2p"), "H": ("sp", "vss"),
            "a": ("sn", "bun"), "b": ("sn", "b1n"), "c": ("sn", "b2n"), "h": ("sn", "vss"),
            "D": ("vss", "vss")}
    switch_length = 0.5
    # Bottom plate, input, nmos and pmos width of each transmission gate of the p side
    gates = [("bup", "up", 0.6, 1.2, "track"),
             ("bup", "vcm", 1.0, 2.0, "reset"),
             ("b1p", "x1p", 1.2, 2.4, "track"),
             ("b1p", "vcm", 2.0, 4.0, "reset"),
             ("b2p", "x2p", 0.3, 0.6, "track"),
             ("b2p", "vcm", 0.5, 1.0, "reset"),
             ("sp", "vcm", 2.0, 4.0, "reset")]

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
    base = 28.8                # nmos tops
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

def draw_comparator():
    sense_width = 8.0          # xm1 and xm3 (sp, sn)
    threshold_width = 8.0      # xm2 and xm4 (tn, tp)
    input_finger = 2.0
    input_length = 0.5
    latch_n_width = 2.0        # xm5 and xm6, four equal fingers each
    latch_n_length = 0.2
    latch_p_width = 2.0        # xm7 and xm8, four equal fingers each
    latch_p_length = 0.2
    tail_width = 4.0           # xm0, one device across the axis
    tail_length = 0.13
    tail_gate = "ckq"
    short = 0.13
    # Input fingers of this half from the axis outwards. A is sp, B tn, C sn and D tp;
    # the other half has A and C, B and D exchanged. Here A and C sum to the same
    # distance from the axis, as do B and D, so every input device has its centroid
    # on the axis.
    input_order = "ABDCCDBA"

    # The cell is two mirror halves about x = 0. Devices are listed for the half at
    # negative x, from the axis outwards, as (model, width, length, drain, gate, source).
    # The other half carries the same devices with every branch net exchanged.
    swap = {"dl": "dr", "on": "op", "onb": "opb", "sb": "rb", "q": "qb", "n1": "n2", "sp": "sn", "tn": "tp"}
    swap.update({b: a for a, b in list(swap.items())})

    def other(net):
        return swap.get(net, net)

    count = {k: input_order.count(k) for k in "ABCD"}
    assert (count["A"] + count["C"]) * input_finger == sense_width
    assert (count["B"] + count["D"]) * input_finger == threshold_width
    inputs = {"A": ("dl", "sp"), "B": ("dl", "tn"), "C": ("dr", "sn"), "D": ("dr", "tp")}
    dummy = ("nmos", input_finger, input_length, "vss", "vss", "vss")
    # The latch and the output stages sit at the axis, where on, op, q and qb cross,
    # and the input fingers beyond them.
    latch = {"A": ("on", "op", "dl"), "B": ("op", "on", "dr")}
    nmos = [("nmos", latch_n_width / 4, latch_n_length) + latch[k] for k in "ABBA"]
    nmos += [("nmos", 1.0, short, "onb", "on", "vss"),
             ("nmos", 0.5, short, "sb", "onb", "vss"),
             ("nmos", 1.0, short, "q", "sb", "n1"),
             ("nmos", 1.0, short, "n1", "qb", "vss")]
    nmos += [dummy]
    nmos += [("nmos", input_finger, input_length, inputs[k][0], inputs[k][1], "tail") for k in input_order]
    nmos += [dummy, dummy]
    latch = {"A": ("on", "op", "vdd"), "B": ("op", "on", "vdd")}
    pmos = [("pmos", latch_p_width / 4, latch_p_length) + latch[k] for k in "ABBA"]
    pmos += [("pmos", 1.0, short, "dl", "ckq", "dr"),       # half of the 2 um equalizer
             ("pmos", 0.5, short, "on", "ckq", "op"),       # half of the 1 um equalizer
             ("pmos", 1.0, short, "on", "ckq", "vdd"),
             ("pmos", 1.0, short, "dl", "ckq", "vdd"),
             ("pmos", 0.5, short, "onb", "on", "vdd"),
             ("pmos", 1.0, short, "sb", "onb", "vdd"),
             ("pmos", 1.0, short, "q", "sb", "vdd"),
             ("pmos", 1.0, short, "q", "qb", "vdd")]
    # The tail sits across the axis, source on this side and drain on the other.
    tail = ("nmos", tail_width, tail_length, "tail", tail_gate, "vss")

    sheet = Sheet("comparator")
    track_pitch = 0.9          # twice the least spacing, to halve the coupling between tracks
    cross_pitch = 1.0

    # CHANNELS
    # Metal2 tracks, one for each net of a half: nmos gates below the nmos row, nmos
    # drains and sources above it, the crossing pairs, pmos drains and sources, and
    # pmos gates above the pmos row. Nets in more than one channel rise on Metal3. A
    # branch net used in both halves crosses the axis in the middle channels, beside
    # its partner so that every crossing uses the same two columns. Each pair crosses
    # twice, once on Metal3 over its partner on Metal4 and once the other way round,
    # so that both nets of a pair carry the same load.
    def nets_of(devices, which):
        found = []
        for device in devices:
            for net in ([device[4]] if which == "gate" else [device[3], device[5]]):
                if net not in found:
                    found.append(net)
        return found

    channels = {"gate_n": nets_of(nmos + [tail], "gate"), "drain_n": nets_of(nmos + [tail], "drain"),
                "drain_p": nets_of(pmos, "drain"), "gate_p": nets_of(pmos, "gate")}
    present = set(sum(channels.values(), []))
    # The input pairs cross first and q last, and among the risers at the axis the inputs
    # come first and q and qb last, so the outputs, which switch as soon as a comparator
    # decides, run beside no input track or riser of a comparator still deciding.
    axis_order = ["sp", "sn", "tn", "tp", "dl", "dr", "on", "op", "q", "qb"]
    pairs = []
    for net in axis_order[0::2]:
        if net in present and other(net) in present:
            pairs.append((net, other(net)))
    channels["cross"] = [net for pair in pairs for net in pair]
    channels["recross"] = [net for pair in pairs for net in reversed(pair)]

    tallest_n = max(d[1] for d in nmos + [tail])
    tallest_p = max(d[1] for d in pmos)
    track = {}
    first = 2.6                # distance of the first device from the axis
    y = -tallest_n - 1.0
    for net in channels["gate_n"]:
        track[("gate_n", net)] = y
        y -= track_pitch
    ptap_y = y - 1.2
    y = 0.9
    for name in ("drain_n", "cross", "recross", "drain_p"):
        pitch = cross_pitch if name.endswith("cross") else track_pitch
        for net in channels[name]:
            track[(name, net)] = y
            y += pitch
        y += 0.4
    pmos_base = y + 0.5
    y = pmos_base + tallest_p + 1.0
    for net in channels["gate_p"]:
        track[("gate_p", net)] = y
        y += track_pitch
    ntap_y = y + 0.8

    # DEVICE ROWS
    spans = {}

    def reach(channel, net, u):
        low, high = spans.get((channel, net), (u, u))
        spans[(channel, net)] = (min(low, u), max(high, u))

    extent = 0.0
    for side in (-1, 1):
        sheet.frame(0.0, side)
        for row, devices in (("n", nmos), ("p", pmos)):
            u = first
            for model, width, length, drain, gate, source in devices:
                if row == "n":
                    sheet.place(model, u, -width, w=f"{width:g}u", l=f"{length:g}u", ng=1)
                    edge, direction, strip_end = -width, -1, 0.0
                else:
                    sheet.place(model, u, pmos_base, w=f"{width:g}u", l=f"{length:g}u", ng=1)
                    edge, direction, strip_end = pmos_base + width, 1, pmos_base
                gate_u = u + 0.34 + length / 2
                pad = sheet.gate_contact(gate_u, edge, direction, length)
                channel = "gate_" + row
                sheet.line(METAL1, gate_u, pad, gate_u, track[(channel, gate)] + 0.15 * direction, 0.3)
                sheet.via(0, 1, gate_u, track[(channel, gate)])
                reach(channel, gate, gate_u)
                channel = "drain_" + row
                for strip_u, net in ((u + 0.15, source), (u + 0.34 + length + 0.19, drain)):
                    y = track[(channel, net)]
                    sheet.rect(METAL1, strip_u - 0.08, strip_end, strip_u + 0.08, y + (0.15 if row == "n" else -0.15))
                    sheet.rect(METAL1, strip_u - 0.13, y - 0.2, strip_u + 0.13, y + 0.2)
                    sheet.rect(VIA1, strip_u - 0.095, y - 0.095, strip_u + 0.095, y + 0.095)
                    reach(channel, net, strip_u)
                u += 0.68 + length + 0.7       # keeps pSD of neighbours 0.31 apart
            extent = max(extent, u)

    # Tail on the axis
    sheet.frame()
    model, width, length, drain, gate, source = tail
    left = -(0.68 + length) / 2
    sheet.place(model, left, -width, w=f"{width:g}u", l=f"{length:g}u", ng=1)
    pad = sheet.gate_contact(0.0, -width, -1, length)
    sheet.line(METAL1, 0.0, pad, 0.0, track[("gate_n", gate)] - 0.15, 0.3)
    sheet.via(0, 1, 0.0, track[("gate_n", gate)])
    reach("gate_n", gate, 0.0)
    for strip_x, net in ((left + 0.15, source), (-left - 0.15, drain)):
        y = track[("drain_n", net)]
        sheet.rect(METAL1, strip_x - 0.08, 0.0, strip_x + 0.08, y + 0.15)
        sheet.rect(METAL1, strip_x - 0.13, y - 0.2, strip_x + 0.13, y + 0.2)
        sheet.rect(VIA1, strip_x - 0.095, y - 0.095, strip_x + 0.095, y + 0.095)
        reach("drain_n", net, abs(strip_x))

    # RISERS AND TRACKS
    for name in ("cross", "recross"):
        for net in channels[name]:
            reach(name, net, 0.5)
    where = {}
    for (channel, net) in spans:
        where.setdefault(net, []).append(channel)
    # A riser stands near the middle of its net's pins, or next to the axis for a net
    # that crosses it, to keep the latch tracks short. Supplies rise at the outer
    # edge, where the taps are.
    riser = {}
    wanted = {}
    for net, used in where.items():
        if net in channels["cross"]:
            wanted[net] = first
        elif len(used) > 1 and net not in ("vdd", "vss"):
            middles = [sum(spans[(channel, net)]) / 2 for channel in used]
            wanted[net] = max(first, sum(middles) / len(middles))
    # Risers at the same place stand in axis_order, with the branch and latch nets between.
    last = first - 1.6
    rank = {net: axis_order.index(net) if net in axis_order else len(axis_order) for net in wanted}
    for net in sorted(wanted, key=lambda net: (wanted[net], rank[net])):
        last = snap(max(wanted[net], last + 1.6))     # risers are long, so keep them well apart
        riser[net] = last
    column = max(extent, last) + 0.8
    for net in ("vss", "vdd"):
        riser[net] = column
        column += 0.8
    for side in (-1, 1):
        sheet.frame(0.0, side)
        for (channel, net), (low, high) in spans.items():
            y = track[(channel, net)]
            # Shared nets run through the axis; a supply does so only where both halves nearly meet.
            if other(net) == net and (net not in ("vdd", "vss") or low < 0.4):
                low = 0.0
            if net in riser:
                low, high = min(low, riser[net]), max(high, riser[net])
                u = riser[net]
                sheet.rect(VIA2, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
            sheet.rect(METAL2, low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        for net, u in riser.items():
            ys = [track[(channel, net)] for channel in where[net]]
            if net == "vss":
                ys.append(ptap_y + 0.5)
                sheet.via(0, 2, u, ptap_y + 0.5)
            if net == "vdd":
                ys.append(ntap_y + 0.5)
                sheet.via(0, 2, u, ntap_y + 0.5)
            sheet.rect(METAL3, u - 0.15, min(ys) - 0.2, u + 0.15, max(ys) + 0.2)

    # AXIS CROSSINGS
    sheet.frame()
    crossings = [("cross", pair) for pair in pairs] + [("recross", pair[::-1]) for pair in pairs]
    inner, outer = 0.7, 1.5
    for channel, pair in crossings:
        low_net, high_net = sorted(pair, key=lambda net: track[(channel, net)])
        low, high = track[(channel, low_net)], track[(channel, high_net)]
        sheet.via(1, 2, -inner, low)
        sheet.line(METAL3, -inner, low, -inner, high, 0.3)
        sheet.line(METAL3, -inner, high, inner, high, 0.3)
        sheet.via(1, 2, inner, high)
        sheet.via(1, 3, -outer, high)
        sheet.line(METAL4, -outer, high, outer, high, 0.3)
        sheet.line(METAL4, outer, high, outer, low, 0.3)
        sheet.via(1, 3, outer, low)

    # WELL AND TAPS
    sheet.place("ptap1", -column - 0.5, ptap_y, w=f"{2 * column + 1.0:.2f}u", l="1u")
    sheet.place("ntap1", -column - 0.5, ntap_y, w=f"{2 * column + 1.0:.2f}u", l="1u")
    sheet.rect(NWELL, -column - 1.0, pmos_base - 0.6, column + 1.0, ntap_y + 1.5)

    # PORTS
    for net in ("sp", "sn", "tp", "tn", "ckq", "q", "qb"):
        channel = "gate_n" if ("gate_n", net) in spans or ("gate_n", other(net)) in spans else "gate_p"
        side = -1 if (channel, net) in spans else 1
        low, _ = spans[(channel, net if side < 0 else other(net))]
        y = track[(channel, net if side < 0 else other(net))]
        sheet.label(METAL2, net, side * max(low, 0.5), y)
    sheet.label(METAL1, "vss", 0.0, ptap_y + 0.5)
    sheet.label(METAL1, "vdd", 0.0, ntap_y + 0.5)
    return sheet


def main():
    folder = os.path.join(ROOT, "build", "gds")
    for draw in (draw_ladder, draw_summer, draw_comparator):
        sheet = draw()
        print("wrote", sheet.write(folder))


if __name__ == "__main__":
    main()
