# umara_gm layout, sized from spice/umara_gm.spice (python3 layout/umara_gm.py [out.gds])
import statistics
import sys
from functools import cache
from pathlib import Path

import gdstk

from kit import pcell, rect, write

SPICE = Path("spice/umara_gm.spice")
OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/umara_gm.gds")

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
PORTS = "RFIN XCG XCS IBCG IBCSN IBCSP AUX0 AUX1 AUX2 EN VDD VSS".split()

GAP = 0.7           # between devices; PMOS pSD then keeps its 0.31 um space
RESISTOR_GAP = 1.0
TAP = 1.2
TAP_SPAN = 24.0     # latch-up: every active within 20 um of a tie
GATE_REACH = 0.72   # poly strap beyond the active edge
MARGIN = 0.35       # row edge to the nearest track
SPACE = 0.4         # between tracks and between spines
STUB = 0.26
CAP_GAP = 3.0
STACK = 2.2         # Metal3 to TopMetal1 pad under a top plate
CUT, VIA, TOP_CUT = 0.16, 0.19, 0.42

# wide tracks and spines for the supplies and the signal nets
TRACK_WIDTH = {"VSS": 2.0, "VDD": 1.5, "RFIN": 1.6, "XCG": 1.0, "XCS": 0.8, "BLS": 1.0}
SPINE_WIDTH = {"VSS": 2.0, "VDD": 2.0, "RFIN": STACK, "VGC": STACK, "BLS": 2.0}
SPINES = {"VSS": 6, "VDD": 4}
# Nets whose pins from both sides of a channel share one track. Their stubs from above and
# below meet only where they are the same net, which the stub check below confirms.
SHARED = {"XCG"}
# Nets whose tracks lie next to the row their pins come from, in this order: the Metal1 stub
# of every finger runs beside the neighbouring source stubs, so a stub that crosses the channel
# puts its side walls on the supply. With a shared XCS track in the middle of the channel, the
# first drawing gave XCS 430 fF to VSS and 145 fF to VDD.
NEAR = ["XCS", "RFIN", "GN", "GP"]


def nearness(net):
    return (NEAR.index(net) if net in NEAR else len(NEAR), net)

# common-centroid order of the CS units: M main, 0 1 2 the AUX slices, T a tap, D a dummy
CS_ORDER = "TDMMM2MT1M2M0TMM2M1TM2MMMDT"
UNIT_FINGERS = 5

# Rows from the bottom: name, flipped, right-aligned, items. The RF rows and the resistors
# sit under the caps, M_CG under its gate decoupling capacitor and the bleed resistor over
# the bleed PMOS, which keeps the CS gate nets and BLS short. NAME/k is one of k equal
# pieces, NAME~ a resistor with its ends swapped.
ROWS = [
    ("bias_n", False, False, ["XMENN", "XMA0N", "XMA1N", "XMA2N", "XMKG", "XMKR", "XMKC", "XMKN", "XMKNB",
                              "XMKNX", "XMDG", "XMNB", "XMNF", "XMLNX/2", "XMLN", "XMLNX/2",
                              "XMNXD/2", "XMNXS/2", "XMNXS/2", "XMNXD/2", "XMDN"]),
    ("bias_p", True, False, ["XMENP", "XMA0P", "XMA1P", "XMA2P", "XMKB", "XMKF", "XMKP", "XMKPB", "XMKPX",
                             "XMPB", "XMPR", "XMPF", "XMLPX/2", "XMLP", "XMLPX/2", "XMDP"]),
    ("mirror_p", False, False, ["XMPXD/2", "XMPXS/2", "XMPXS/2", "XMPXD/2"]),
    ("rf_n", False, False, ["XMCSN", "XMR", "XMCG/3", "T", "XMCG/3", "T", "XMCG/3", "XRB~", "T",
                            "XS0N", "XS1N", "T", "XS2N", "T"]),
    ("rf_p", True, False, ["XMCSP", "XMBL", "T", "XS0P", "XS1P", "T", "XS2P", "T"]),
    ("resistors", False, True, ["XRGN", "XRGP", "XRPB", "XRISO", "XRR", "XRBL~"]),
]
# the caps in a row over everything
CAP_ROW = ["XCCN", "XCCP", "XCDEC", "XCPB"]


def cuts(cell, layer, x1, x2, y1, y2, size, pitch):
    """As many cuts as fit in the box, centred."""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * pitch
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * pitch
            rect(cell, layer, cx - size / 2, cx + size / 2, cy - size / 2, cy + size / 2)


def via_stack(cell, x1, x2, y1, y2, layers):
    """Metal pads and via arrays on one box, e.g. Metal3 up to Metal5."""
    for metal in layers[::2]:
        rect(cell, metal, x1, x2, y1, y2)
    for via in layers[1::2]:
        cuts(cell, via, x1 + 0.1, x2 - 0.1, y1 + 0.1, y2 - 0.1, VIA, 0.48)


def boxes(cell, layer):
    merged = gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
    return sorted(tuple(map(tuple, polygon.bounding_box())) for polygon in merged)


# devices of the schematic
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
devices = {}
for line in SPICE.read_text().splitlines():
    fields = line.split("$")[0].split()
    if not fields or not fields[0].startswith("X"):
        continue
    index = next(i for i, field in enumerate(fields) if field in MODELS)
    params = {key: float(value.rstrip("u")) for key, value in (field.split("=") for field in fields[index + 1:])}
    devices[fields[0]] = dict(kind=MODELS[fields[index]], nets=fields[1:index], **params)
assert len(devices) == 63, f"expected 63 devices in {SPICE}, found {len(devices)}"


# Row items in their own frame: v = 0 at the active edge on the gate side, gates at v < 0.
# A pin is (net, x, v where its stub starts, side, stub width), side "low" for gates and
# resistor bottoms, "high" for drains, sources, taps and resistor tops.
@cache
def transistor(kind, width, length, fingers):
    device = pcell(kind, w=width, l=length, ng=fingers)
    cell = gdstk.Cell(device.name + "_strap")
    cell.add(gdstk.Reference(device))
    centres = [(x1 + x2) / 2 for (x1, _), (x2, _) in boxes(device, GATPOLY)]
    (left, _), (right, _) = boxes(device, GATPOLY)[0][0], boxes(device, GATPOLY)[-1][1]
    rect(cell, GATPOLY, min(left, centres[0] - 0.15), max(right, centres[-1] + 0.15), -GATE_REACH, -0.18)
    for x in centres:
        rect(cell, CONT, x - CUT / 2, x + CUT / 2, -0.53, -0.37)
    rect(cell, METAL1, centres[0] - 0.13, centres[-1] + 0.13, -0.58, -0.32)
    strips = [((x1 + x2) / 2) for (x1, _), (x2, _) in boxes(device, METAL1)]
    (_, _), (active, height) = boxes(device, ACTIV)[0]
    return cell, active, height, strips, centres


@cache
def tap(kind, height):
    """Substrate or well tie as tall as the row's transistors."""
    cell = gdstk.Cell(f"{kind}tap_{height:g}".replace(".", "p"))
    rect(cell, ACTIV, 0, TAP, 0, height)
    if kind == "p":
        rect(cell, PSD, -0.1, TAP + 0.1, -0.1, height + 0.1)
    cuts(cell, CONT, 0.12, TAP - 0.12, 0.12, height - 0.12, CUT, 0.36)
    rect(cell, METAL1, 0.05, TAP - 0.05, 0.05, height - 0.05)
    return cell


def transistor_token(token):
    return token == "D" or token != "T" and devices[token.rstrip("~").split("/")[0]]["kind"] in ("nmos", "pmos")


def item(token, kind, height=TAP):
    """One row item: (cell, width, high side extent, low side reach, pins). Taps take the height given."""
    if token == "T":
        net = "VSS" if kind == "n" else "VDD"
        pins = [(net, TAP / 2, height - 0.1, "high", TAP - 0.2)]
        return tap("p" if kind == "n" else "n", height), TAP, height, 0, pins
    if token == "D":
        nets = ["VSS"] * 4 if kind == "n" else ["VDD"] * 4
        reference = devices["XMCSN" if kind == "n" else "XMCSP"]
        return mos(reference, 2, nets)
    name, _, pieces = token.rstrip("~").partition("/")
    device = devices[name]
    if device["kind"] == "rppd":
        cell = pcell("rppd", w=device["w"], l=device["l"])
        width = device["w"]
        stub = max(STUB, min(width - 0.1, 3.0))
        low, high = device["nets"][1::-1] if token.endswith("~") else device["nets"][:2]
        pins = [(low, width / 2, -0.33, "low", stub), (high, width / 2, device["l"] + 0.33, "high", stub)]
        return cell, width, device["l"] + 0.43, 0.61, pins
    return mos(device, int(device["ng"]) // int(pieces or 1), device["nets"])


def mos(device, fingers, nets):
    finger = round(device["w"] / device["ng"], 4)
    cell, active, height, strips, gates = transistor(device["kind"], round(finger * fingers, 4), device["l"], fingers)
    drain, gate, source, _ = nets
    pins = [(source if k % 2 == 0 else drain, x, height - 0.1, "high", STUB) for k, x in enumerate(strips)]
    # A gate stub about every 5 um: the Metal1 strap contacts every finger, so from the stub the
    # gate current meets less than 1 ohm, and every stub adds its side walls to the gate net.
    step = max(1, round(5.0 / (device["l"] + 0.38)))
    pins += [(gate, x, -0.45, "low", STUB) for x in gates[(len(gates) - 1) % step // 2::step]]
    return cell, active, height, GATE_REACH, pins


def expand(tokens, kind):
    """CS devices become units in CS_ORDER, the rest stay as listed."""
    if tokens[0] not in ("XMCSN", "XMCSP"):
        return tokens
    side = tokens[0][-1]
    units = {"M": tokens[0], "0": f"XM0{side}", "1": f"XM1{side}", "2": f"XM2{side}"}
    expanded = []
    for letter in CS_ORDER:
        if letter in units:
            device = units[letter]
            expanded.append(f"{device}/{int(devices[device]['ng']) // UNIT_FINGERS}")
        else:
            expanded.append(letter)
    return expanded + tokens[1:]


def with_taps(tokens, kind):
    """A tie at both ends and wherever the next item would take the span past TAP_SPAN."""
    placed, span = ["T"], 0.0
    for token in tokens:
        width = item(token, kind)[1]
        if span + width > TAP_SPAN:
            placed.append("T")
            span = 0.0
        placed.append(token)
        span += width + GAP
    return placed + ["T"]


# place each row in its own frame
rows = []
for name, flipped, right, tokens in ROWS:
    kind = "r" if name == "resistors" else name[-1]
    tokens = expand(tokens, kind)
    if kind != "r" and "T" not in tokens:
        tokens = with_taps(tokens, kind)
    gap = RESISTOR_GAP if kind == "r" else GAP
    height = max([TAP] + [item(token, kind)[2] for token in tokens if transistor_token(token)])
    placed, x = [], 0.0
    for token in tokens:
        cell, width, high, _, pins = item(token, kind, height)
        # A transistor shorter than the row stands with its sources and drains on the row's edge,
        # so that its many drain stubs stay short; its few gate stubs take the difference.
        shift = height - high if transistor_token(token) else 0.0
        pins = [(net, px, v + shift, side, stub) for net, px, v, side, stub in pins]
        placed.append((x, cell, pins, shift))
        x += width + gap
    rows.append(dict(name=name, kind=kind, flipped=flipped, right=right, placed=placed, width=x - gap,
                     high=max(item(token, kind, height)[2] for token in tokens),
                     reach=max(item(token, kind, height)[3] for token in tokens)))

# row frames onto the channels: channel c lies below row c; the resistors end under the cap row's end
cap_row_width = sum(devices[name]["w"] for name in CAP_ROW) + CAP_GAP * (len(CAP_ROW) - 1)
widest = max([row["width"] for row in rows] + [cap_row_width])
for number, row in enumerate(rows):
    row["left"] = widest - row["width"] if row["right"] else 0.0
    row["placed"] = [(row["left"] + x, cell, pins, shift) for x, cell, pins, shift in row["placed"]]
    for x, cell, pins, _ in row["placed"]:
        for net, px, v, side, width in pins:
            above = (side == "high") != row["flipped"]
            channel = number + 1 if above else number
            row.setdefault("pins", []).append(dict(net=net, x=x + px, v=v, channel=channel, from_below=above,
                                                   width=width))

channels = [dict(below=set(), above=set()) for _ in range(len(rows) + 1)]
for row in rows:
    for pin in row["pins"]:
        channels[pin["channel"]]["below" if pin["from_below"] else "above"].add(pin["net"])
for row in rows:
    for pin in row["pins"]:
        channel = channels[pin["channel"]]
        both = pin["net"] in SHARED & channel["below"] & channel["above"]
        side = "both" if both else "below" if pin["from_below"] else "above"
        pin["track"] = (pin["channel"], side, pin["net"])

# stack channels and rows from the bottom
y = 0.0
for number, channel in enumerate(channels):
    shared = SHARED & channel["below"] & channel["above"]
    # tracks from the bottom: the lower row's nets nearest first, the upper row's nets nearest last
    order = ([("below", net) for net in sorted(channel["below"] - shared, key=nearness)]
             + [("both", net) for net in sorted(shared)]
             + [("above", net) for net in sorted(channel["above"] - shared, key=nearness, reverse=True)])
    channel["tracks"] = {}
    y += MARGIN
    for side, net in order:
        width = TRACK_WIDTH.get(net, 0.3)
        channel["tracks"][side, net] = y + width / 2
        y += width + SPACE
    y += MARGIN - SPACE if order else 0
    if number < len(rows):
        row = rows[number]
        row["zero"] = y + (row["high"] if row["flipped"] else row["reach"])
        row["sign"] = -1 if row["flipped"] else 1
        y += row["high"] + row["reach"]
top_of_rows = y

# draw the rows
top = gdstk.Cell("umara_gm")
for row in rows:
    for x, cell, _, shift in row["placed"]:
        top.add(gdstk.Reference(cell, (x, row["zero"] + row["sign"] * shift), x_reflection=row["flipped"]))
    if row["kind"] == "p":
        low = row["zero"] + row["sign"] * -0.31
        high = row["zero"] + row["sign"] * (row["high"] + 0.31)
        rect(top, NWELL, row["left"] - 0.5, row["left"] + row["width"] + 0.5, low, high)

# track extents from the pins; spines come later
tracks = {}
for row in rows:
    for pin in row["pins"]:
        key = pin["track"]
        left, right = tracks.get(key, (pin["x"], pin["x"]))
        tracks[key] = (min(left, pin["x"] - pin["width"] / 2), max(right, pin["x"] + pin["width"] / 2))


def track_y(track):
    channel, side, net = track
    centre = channels[channel]["tracks"][side, net]
    width = TRACK_WIDTH.get(net, 0.3)
    return centre - width / 2, centre + width / 2


# Capacitors, MIM corner and size by name. Below the cap row there is room for the top plate
# pads: 1.2 um to the plate's Metal5 edge, the pad, and 1.2 um to the rows.
caps = {}


def place_cap(name, x, y):
    device = devices[name]
    caps[name] = (x, y, device["w"], device["l"])
    top.add(gdstk.Reference(pcell("cmim", w=device["w"], l=device["l"]), (x, y)))
    return x + device["w"] + CAP_GAP, y + device["l"] + CAP_GAP


x, y = 0.0, top_of_rows + MARGIN + 1.2 + STACK + 1.2
for name in CAP_ROW:
    x, _ = place_cap(name, x, y)

# Every RFIN top plate on one TopMetal1 net: a bar along the bottom of the cap row
rfin_caps = [name for name in caps if devices[name]["nets"][0] == "RFIN"]
group = [caps[name] for name in CAP_ROW if name in rfin_caps]
(x1, row_y, _, _), (x2, _, w2, _) = group[0], group[-1]
rect(top, TOPMETAL1, x1 + 0.17, x2 + w2 - 0.17, row_y + 0.17, row_y + 3.17)

# pin positions by net, and the cap plates that spines must reach
pins_x = {}
for row in rows:
    for pin in row["pins"]:
        pins_x.setdefault(pin["net"], []).append(pin["x"])

fixed, plates = {}, {}


def clamp(value, low, high):
    return min(max(value, low), high)


def top_pad(net, name):
    """TopMetal1 from the top plate down to a Metal5 pad, and vias down to a Metal3 spine."""
    x, y, w, _ = caps[name]
    centre = clamp(statistics.median(pins_x[net]), x + STACK / 2 + 0.5, x + w - STACK / 2 - 0.5)
    pad = (centre - STACK / 2, centre + STACK / 2, y - 1.2 - STACK, y - 1.2)
    fixed[net] = pad
    via_stack(top, *pad, [METAL3, VIA3, METAL4, VIA4, METAL5])
    rect(top, TOPMETAL1, pad[0], pad[1], pad[2], y + 1.0)
    cuts(top, TOPVIA1, pad[0] + 0.42, pad[1] - 0.42, pad[2] + 0.42, pad[3] - 0.42, TOP_CUT, 0.84)


for name, (x, y, w, _) in caps.items():
    top_net, bottom_net = devices[name]["nets"]
    plates.setdefault(bottom_net, []).append((x + 1.0, x + w - 1.0, y + 1.0))
    if top_net != "RFIN":
        top_pad(top_net, name)

# RFIN comes down once, under the first-row cap nearest its pins
want = statistics.median(pins_x["RFIN"])
top_pad("RFIN", min((name for name in CAP_ROW if name in rfin_caps),
                    key=lambda name: abs(clamp(want, caps[name][0], caps[name][0] + caps[name][2]) - want)))


# Metal3 spines: one for a net on several tracks or a cap, more for the supplies
def free(x, width, low, high):
    return all(x + width / 2 + SPACE <= a or x - width / 2 - SPACE >= b or high + SPACE <= lo or low - SPACE >= hi
               for a, b, lo, hi, _ in occupied)


def plate_under(net, x, width):
    """Height of the via stack up to the net's plate that a spine at x runs under, if any."""
    for x1, x2, plate_y in plates.get(net, []):
        if x1 + width / 2 - 1e-6 <= x <= x2 - width / 2 + 1e-6:
            return plate_y
    return None


def reach(net, x, width, end):
    """Top of a spine: its highest track, or its net's plate above that."""
    plate = plate_under(net, x, width)
    return end if plate is None else max(end, plate + 0.5)


occupied = [(pad[0], pad[1], pad[2], pad[3], net) for net, pad in fixed.items()]
spines = []
left_edge = min(0.0, *(x for x, *_ in caps.values()))
right_edge = max(max(row["width"] for row in rows), max(x + w for x, _, w, _ in caps.values()))
nets = sorted(set(pins_x) | set(plates), key=lambda net: (net not in fixed, net not in plates, net))
for net in nets:
    used = [track for track in tracks if track[2] == net]
    if len(used) < 2 and net not in plates and net not in fixed:
        continue
    width = SPINE_WIDTH.get(net, 0.6)
    low = min(track_y(track)[0] for track in used)
    ends = [track_y(track)[1] for track in used]
    count = SPINES.get(net, 1)
    for number in range(count):
        if net in fixed:
            pad = fixed[net]
            x = (pad[0] + pad[1]) / 2
            high = pad[3]
        else:
            # the first spine of a plate net goes under its plate; any other spine that ends up there as well
            window = (left_edge + width / 2, right_edge - width / 2)
            want = statistics.quantiles(pins_x[net], n=count + 1)[number] if count > 1 else \
                statistics.median(pins_x[net])
            if number == 0 and net in plates:
                x1, x2, _ = plates[net][0]
                window = (x1 + width / 2, x2 - width / 2)
                want = clamp(want, *window)
            candidates = sorted((round(window[0] + 0.1 * k, 2) for k in range(int((window[1] - window[0]) / 0.1) + 1)),
                                key=lambda c: abs(c - want))
            x = next(c for c in candidates if free(c, width, low, reach(net, c, width, max(ends))))
            high = reach(net, x, width, max(ends))
            plate = plate_under(net, x, width)
            if plate is not None:
                via_stack(top, x - width / 2, x + width / 2, plate - 0.5, plate + 0.5, [METAL3, VIA3, METAL4, VIA4])
        occupied.append((x - width / 2, x + width / 2, low, high, net))
        spines.append((net, x, width, low, high))

for net, x, width, low, high in spines:
    rect(top, METAL3, x - width / 2, x + width / 2, low, high)
    for track in [track for track in tracks if track[2] == net]:
        left, right = tracks[track]
        tracks[track] = (min(left, x - width / 2), max(right, x + width / 2))
        y1, y2 = track_y(track)
        cuts(top, VIA2, x - width / 2 + 0.05, x + width / 2 - 0.05, y1 + 0.05, y2 - 0.05, VIA, 0.48)

# Metal2 tracks, and a Metal1 stub from each pin down or up to its track
for track, (left, right) in tracks.items():
    y1, y2 = track_y(track)
    rect(top, METAL2, left - 0.05, right + 0.05, y1, y2)


landings, stubs = {}, []
for row in rows:
    for pin in row["pins"]:
        y1, y2 = track_y(pin["track"])
        start = row["zero"] + row["sign"] * pin["v"]
        end = y2 if pin["from_below"] else y1
        half = pin["width"] / 2
        rect(top, METAL1, pin["x"] - half, pin["x"] + half, start, end)
        stubs.append((pin["x"] - half, pin["x"] + half, min(start, end), max(start, end), pin["net"]))
        landings.setdefault(pin["track"], []).append((pin["x"] - half, pin["x"] + half))

# Stubs from both sides can meet on a shared track; one landing and one via row serve them.
for track, spans in landings.items():
    y1, y2 = track_y(track)
    merged = []
    for left, right in sorted(spans):
        if merged and left < merged[-1][1] + 0.25:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    for left, right in merged:
        rect(top, METAL1, left, right, y1, y2)
        cuts(top, VIA1, left + 0.03, right - 0.03, y1 + 0.05, y2 - 0.05, VIA, 0.48)

# stubs of different nets must keep the Metal1 space
stubs.sort()
for index, (x1, x2, y1, y2, net) in enumerate(stubs):
    for a1, a2, b1, b2, other in stubs[index + 1:]:
        if a1 >= x2 + 0.18:
            break
        assert other == net or b1 >= y2 + 0.18 or b2 <= y1 - 0.18, \
            f"{net} and {other} stubs meet at x {x1:.2f}, y {y1:.2f}"

# Port labels and pins on Metal2, on the track where most of the net's pins land. The ports
# are then where the signal and return currents of the RF rows enter.
landed = {}
for row in rows:
    for pin in row["pins"]:
        landed.setdefault(pin["track"], []).append(pin["x"])
for net in PORTS:
    track = max((track for track in landed if track[2] == net), key=lambda track: len(landed[track]))
    x = round(statistics.median(landed[track]), 2)
    y1, y2 = track_y(track)
    # a net with few pins has a track shorter than its pin
    rect(top, METAL2, x - 0.5, x + 0.5, y1, y2)
    rect(top, (10, 2), x - 0.5, x + 0.5, y1, y2)
    top.add(gdstk.Label(net, (x, (y1 + y2) / 2), layer=10, texttype=25))

write(top, OUTPUT)
(x1, y1), (x2, y2) = top.bounding_box()
print(f"{OUTPUT}: {x2 - x1:.2f} x {y2 - y1:.2f} um, {len(spines)} spines, {len(tracks)} tracks")
