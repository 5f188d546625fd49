# umara_quad layout, sized from spice/umara_quad.spice (python3 layout/umara_quad.py [out.gds])
import math
import re
import sys
from pathlib import Path

import gdstk

from kit import pcell, rect, write

SPICE = Path("spice/umara_quad.spice")
OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/umara_quad.gds")

CHANNEL = 0.9   # between rows: gate straps and their Metal1 bus
GAP = 0.6       # between finger groups
CENTER = 1.5    # inner dummy to the centre line
MARGIN = 1.0    # array to ring
RING = 0.6
OVERHANG = 0.5  # trunk ends past the ring, where the ports are
TRUNK = 2.0     # Metal3 of the IF and common nets; a Via2 is 9 ohm, so each tap takes eight
CUT, VIA = 0.16, 0.19

ACTIV, POLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3 = (
    (number, 0) for number in (1, 5, 6, 14, 8, 19, 10, 29, 30))


def cuts(cell, layer, x, y, size, nx=1, ny=1, pitch=0.41):
    for i in range(nx):
        for j in range(ny):
            cx, cy = x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch
            rect(cell, layer, cx - size / 2, cx + size / 2, cy - size / 2, cy + size / 2)


def extent(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.Cell("extent").add(*polygons).bounding_box()


def boxes(cell, layer):
    merged = gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
    return sorted((left, right) for (left, _), (right, _) in (polygon.bounding_box() for polygon in merged))


# switches from the schematic, keyed by (drain, gate)
pattern = re.compile(r"^(XM\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.M)
switches = {}
for name, drain, gate, source, bulk, width, length, fingers in pattern.findall(SPICE.read_text()):
    switches[drain, gate] = dict(name=name, source=source, width=float(width), length=float(length), fingers=int(fingers))
assert len(switches) == 8, f"expected 8 switches in {SPICE}, found {len(switches)}"
assert len({s["length"] for s in switches.values()}) == 1, "switches of different lengths"
assert len({round(s["width"] / s["fingers"], 4) for s in switches.values()}) == 1, "fingers of different widths"
reference = switches["XCG", "GIP"]
length, finger = reference["length"], reference["width"] / reference["fingers"]

cg_fingers = {s["fingers"] for (drain, _), s in switches.items() if drain == "XCG"}
cs_fingers = {s["fingers"] for (drain, _), s in switches.items() if drain == "XCS"}
assert len(cg_fingers) == len(cs_fingers) == 1, "the switches of one side differ"
cg_fingers, cs_fingers = cg_fingers.pop(), cs_fingers.pop()
assert cg_fingers % 2 == 0 and cs_fingers % cg_fingers == 0, "CG fingers must split in two, CS fingers in CG rows"
group = cg_fingers // 2

# Rows from the bottom: the CS rows, then the CG row. XCS leaves the centre line downwards
# and XCG upwards, so the two never cross.
row_sides = ["XCS"] * (cs_fingers // cg_fingers) + ["XCG"]


# IHP PCells, one at a time
def nmos(fingers):
    return pcell("nmos", w=fingers * finger, l=length, ng=fingers)


unit = nmos(group)
dummy = nmos(2)
(unit_left, unit_bottom), (unit_right, unit_top) = extent(unit, ACTIV)
(dummy_left, _), (dummy_right, _) = extent(dummy, ACTIV)
assert (unit_left, unit_bottom) == (0, 0), "the PCell's active area no longer starts at its origin"
height = unit_top - unit_bottom
unit_width, dummy_width = unit_right - unit_left, dummy_right - dummy_left
unit_strips, unit_gates = boxes(unit, METAL1), boxes(unit, POLY)
dummy_strips, dummy_gates = boxes(dummy, METAL1), boxes(dummy, POLY)

# Metal2 buses over each row: common side, then the IF of A, then the IF of B
bus = (height - 2 * 0.2 - 2 * 0.3) / 3
assert bus >= 0.7, f"{finger:g} um fingers leave no room for three buses"
slots = [(0.2 + n * (bus + 0.3), 0.2 + n * (bus + 0.3) + bus) for n in range(3)]

pitch = height + CHANNEL
top = len(row_sides) * pitch + CHANNEL
groups = [dummy_width + GAP + n * (unit_width + GAP) for n in range(4)]
first, last = groups[0], groups[-1] + unit_width
inner = last + GAP
middle = (first + last) / 2
center = inner + dummy_width + CENTER


def strap(cell, x, strips, gates, y1, y2):
    """Poly across the gate ends of one group, with contacts between the gates."""
    rect(cell, POLY, x + gates[0][0], x + gates[-1][1], y1, y2)
    for left, right in strips[1:-1]:
        cuts(cell, CONT, x + (left + right) / 2, (y1 + y2) / 2, CUT)


def draw_quad(name, p_gate, n_gate):
    cell = gdstk.Cell(name)
    p_if, n_if = switches["XCG", p_gate]["source"], switches["XCG", n_gate]["source"]
    trunks = {p_if: middle - 5, p_gate: middle - 1.75, n_gate: middle + 1.75, n_if: middle + 5}  # Metal3, x
    taps = {net: [] for net in trunks}
    commons = {"XCG": [], "XCS": []}

    for row, common in enumerate(row_sides):
        # rows alternate in y so that neighbours share a gate channel
        flipped = (len(row_sides) - 1 - row) % 2 == 1
        base = CHANNEL + row * pitch
        origin = base + height if flipped else base

        def y(v):
            return base + (height - v if flipped else v)

        a, b = switches[common, p_gate], switches[common, n_gate]
        nets = {common: slots[0], a["source"]: slots[1], b["source"]: slots[2]}
        for net, (v1, v2) in nets.items():
            span = (first, center) if net == common else (first, last)
            rect(cell, METAL2, *span, y(v1), y(v2))
            (commons[net] if net == common else taps[net]).append((y(v1) + y(v2)) / 2)

        # ABBA finger groups, A strapped in the channel on one side of the row and B on the other
        for x, side in zip(groups, "ABBA"):
            device = a if side == "A" else b
            cell.add(gdstk.Reference(unit, (x, origin), x_reflection=flipped))
            for k, (left, right) in enumerate(unit_strips):
                v1, v2 = nets[common if k % 2 == 0 else device["source"]]
                xs = x + (left + right) / 2
                rect(cell, METAL1, xs - 0.145, xs + 0.145, y((v1 + v2) / 2 - 0.31), y((v1 + v2) / 2 + 0.31))
                cuts(cell, VIA1, xs, y((v1 + v2) / 2), VIA, ny=2)
            near = height if side == "A" else -CHANNEL
            strap(cell, x, unit_strips, unit_gates, y(near + 0.18), y(near + CHANNEL - 0.18))

        # gate buses, one per channel
        for gate, near in ((p_gate, height), (n_gate, -CHANNEL)):
            mid = round(y(near + CHANNEL / 2), 3)
            rect(cell, METAL1, first, last, mid - 0.2, mid + 0.2)
            if mid not in taps[gate]:
                taps[gate].append(mid)

        # dummies at both ends, every terminal on VSS
        for x in (0, inner):
            cell.add(gdstk.Reference(dummy, (x, origin), x_reflection=flipped))
            for near in (height, -CHANNEL):
                strap(cell, x, dummy_strips, dummy_gates, y(near + 0.18), y(near + CHANNEL - 0.18))

    # VSS over the dummies, out to the ring and to the centre
    rect(cell, METAL1, -MARGIN, dummy_width, -MARGIN, top + MARGIN)
    rect(cell, METAL1, inner, center, -MARGIN, top + MARGIN)

    # Metal3 trunks: IF up to the top edge, gates down to the bottom edge
    edge = MARGIN + RING + OVERHANG
    ports = {}
    for net, x in trunks.items():
        if net in (p_if, n_if):
            width = TRUNK
            ends = (min(taps[net]) - bus / 2, top + edge)
            for mid in taps[net]:
                cuts(cell, VIA2, x, mid, VIA, nx=4, ny=2)
        else:
            width = 1.0
            ends = (-edge, max(taps[net]) + 0.2)
            for mid in taps[net]:
                rect(cell, METAL2, x - 0.5, x + 0.5, mid - 0.2, mid + 0.2)
                cuts(cell, VIA1, x, mid, VIA, nx=2)
                cuts(cell, VIA2, x, mid, VIA, nx=2)
        rect(cell, METAL3, x - width / 2, x + width / 2, *ends)
        ports[net] = (x, ends[1] - OVERHANG / 2 if net in (p_if, n_if) else ends[0] + OVERHANG / 2, width)
    return cell, ports, commons


# the Q quad is the I quad mirrored about the centre line
top_cell = gdstk.Cell("umara_quad")
quad_i, ports_i, commons = draw_quad("umara_quad_i", "GIP", "GIN")
quad_q, ports_q, _ = draw_quad("umara_quad_q", "GQP", "GQN")
top_cell.add(gdstk.Reference(quad_i))
top_cell.add(gdstk.Reference(quad_q, (2 * center, 0), rotation=math.pi, x_reflection=True))
ports = ports_i | {net: (2 * center - x, y, width) for net, (x, y, width) in ports_q.items()}

# XCS and XCG on the centre line: XCS down from the CS rows, XCG up from the CG row
edge = MARGIN + RING + OVERHANG
for mid in commons["XCS"] + commons["XCG"]:
    cuts(top_cell, VIA2, center, mid, VIA, nx=4, ny=2)
rect(top_cell, METAL3, center - TRUNK / 2, center + TRUNK / 2, -edge, max(commons["XCS"]) + bus / 2)
rect(top_cell, METAL3, center - TRUNK / 2, center + TRUNK / 2, min(commons["XCG"]) - bus / 2, top + edge)
ports["XCS"] = (center, -edge + OVERHANG / 2, TRUNK)
ports["XCG"] = (center, top + edge - OVERHANG / 2, TRUNK)

# ptap ring and a centre stripe, all on VSS
outer = MARGIN + RING
sides = [(-outer, 2 * center + outer, -outer, -MARGIN), (-outer, 2 * center + outer, top + MARGIN, top + outer),
         (-outer, -MARGIN, -MARGIN, top + MARGIN), (2 * center + MARGIN, 2 * center + outer, -MARGIN, top + MARGIN),
         (center - RING / 2, center + RING / 2, -MARGIN, top + MARGIN)]
for x1, x2, y1, y2 in sides:
    rect(top_cell, ACTIV, x1, x2, y1, y2)
    rect(top_cell, PSD, x1 - 0.1, x2 + 0.1, y1 - 0.1, y2 + 0.1)
    rect(top_cell, METAL1, x1, x2, y1, y2)
    along = x2 - x1 > y2 - y1
    count = int(((x2 - x1 if along else y2 - y1) - 0.4) / 0.36)
    for n in range(count):
        offset = 0.2 + 0.08 + n * 0.36
        cuts(top_cell, CONT, x1 + offset if along else (x1 + x2) / 2, (y1 + y2) / 2 if along else y1 + offset, CUT)
ports["VSS"] = (-outer + RING / 2, top / 2, RING)

# port labels and pins, on the metal they land on
for net, (x, y, width) in ports.items():
    number = 8 if net == "VSS" else 30
    rect(top_cell, (number, 2), x - width / 2, x + width / 2, y - OVERHANG / 2, y + OVERHANG / 2)
    top_cell.add(gdstk.Label(net, (x, y), layer=number, texttype=25))

write(top_cell, OUTPUT)
(x1, y1), (x2, y2) = top_cell.bounding_box()
print(f"{OUTPUT}: {x2 - x1:.2f} x {y2 - y1:.2f} um, ports {' '.join(sorted(ports))}")
