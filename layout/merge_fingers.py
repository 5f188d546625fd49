"""Merge the parallel fingers of a drawn block's extracted netlist into one instance per device.

Magic gives every finger its own transistor (umara_gm: 422 against 64 in its schematic), and
every receiver transient pays for each of them. Fingers that share all four nets (drain and
source in either order), the model, the width, the length and every other parameter are one
device: it is written once with m, the count of its fingers, and each copy carries the mean of
their junction areas and perimeters, each on the net it sits on, so the totals are Magic's.
Every other line (capacitors, resistors, other devices) is kept as it is.

Why m and not w and ng summed: the kit divides the outer fringe capacitance per um by ng
(cfrw = 2e-16 / ng in its PSP parameters), so one 144 um device of 36 fingers has 28 fF less
drain capacitance than 36 single fingers of 4 um, and the static S11 at tt moved from -7.61
to -8.47 dB (doc/failures/merged-fingers-fringe.md). With m the simulator multiplies one
finger exactly, and the kit's mismatch scales with sqrt(m w l) as for the fingers together.

    python3 layout/merge_fingers.py build/extracted/umara_gm.spice build/merged/umara_gm.spice

signoff takes the result through the cell's `extracted` key; it checks that it matches the
schematic and holds at least half of Magic's capacitance.
"""

import re
import sys
from pathlib import Path

# the kit's MOS models, four terminals: drain, gate, source, bulk
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
# shared out over the copies: each keeps the mean of the fingers' values
SHARED = ("ad", "as", "pd", "ps")
# the kit's other devices that an extracted netlist may hold; they are kept as they are
OTHER_DEVICES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna",
                 "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa", "sg13_lv_svaricap", "sg13_hv_svaricap"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix: 0.76p, 4.38u, 0.30228m, 1e15."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """(line number, text) with '+' continuations joined to the line before."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {count}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((count, stripped))
    return lines


def instance(count, line):
    """An X line as (name, nets, model, parameters in order)."""
    fields = line.split()
    positional, parameters = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value or key.lower() in parameters:
                raise NetlistError(f"line {count}: bad parameter {field!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"line {count}: {field!r} after the parameters")
        else:
            positional.append(field)
    if len(positional) < 4:
        raise NetlistError(f"line {count}: an instance needs two nets or more and a model: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def parse(text):
    """The subcircuit's header, its MOS fingers and every other line, in order."""
    header, ends, body, fingers = None, None, [], []
    for count, line in logical_lines(text):
        if not line or line.startswith("*"):
            if header is None:
                continue
            body.append(("keep", line))
            continue
        if ends is not None:
            raise NetlistError(f"line {count}: {line!r} after .ends")
        word = line.split()[0].lower()
        if word == ".subckt":
            if header is not None or len(line.split()) < 3:
                raise NetlistError(f"line {count}: a second or empty .subckt")
            header = line
        elif header is None:
            raise NetlistError(f"line {count}: {line!r} before .subckt")
        elif word == ".ends":
            ends = line
        elif word[0] == "x":
            name, nets, model, parameters = instance(count, line)
            if MOS.match(model):
                if len(nets) != 4:
                    raise NetlistError(f"line {count}: {model} with {len(nets)} nets")
                for key in ("w", "l"):
                    if key not in parameters:
                        raise NetlistError(f"line {count}: {model} without {key}")
                values = {key: number(value) for key, value in parameters.items()}
                fingers.append((len(body), name, nets, model, values))
                body.append(("finger", len(fingers) - 1))
            else:
                if model.lower() not in OTHER_DEVICES:
                    raise NetlistError(f"line {count}: {model!r} is not a device of the kit")
                for value in parameters.values():
                    number(value)
                body.append(("keep", line))
        elif word[0] in "cr":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"line {count}: a two-terminal element needs two nets and a value: {line!r}")
            number(fields[3])
            body.append(("keep", line))
        else:
            raise NetlistError(f"line {count}: not a line of an extracted netlist: {line!r}")
    if header is None or ends is None:
        raise NetlistError("no complete .subckt ... .ends")
    return header, ends, body, fingers


def device_key(nets, model, values):
    """What fingers of one device share: gate, bulk, the channel's two nets in either order,
    the model and every parameter but the junction areas and perimeters (width and length)."""
    drain, gate, source, bulk = (net.lower() for net in nets)
    fixed = tuple(sorted((key, value) for key, value in values.items() if key not in SHARED + ("m",)))
    # the kit computes its own areas for a finger given as = 0 (Magic's dummies at the rows' ends)
    own_areas = values.get("as", 0.0) <= 1e-50
    return (model.lower(), gate, bulk, frozenset((drain, source)), fixed, own_areas)


def merge(fingers):
    """One (name, nets, model, values) per device, in the order of its first finger: m counts
    the copies, and ad, as, pd and ps are each copy's mean, so that m times each is the sum."""
    devices = {}
    order = []
    for _, name, nets, model, values in fingers:
        key = device_key(nets, model, values)
        if key not in devices:
            merged = {name: value for name, value in values.items() if name not in SHARED + ("m",)}
            merged.update({name: 0.0 for name in SHARED + ("m",)})
            devices[key] = (name, list(nets), model, merged)
            order.append(key)
        first_nets, merged = devices[key][1], devices[key][3]
        copies = values.get("m", 1.0)
        # a finger drawn the other way round puts its drain area on the first finger's source
        swapped = nets[0].lower() != first_nets[0].lower()
        merged["m"] += copies
        for side, other in (("d", "s"), ("s", "d")):
            take = other if swapped else side
            merged[f"a{side}"] += copies * values.get(f"a{take}", 0.0)
            merged[f"p{side}"] += copies * values.get(f"p{take}", 0.0)
    for key in order:
        merged = devices[key][3]
        for name in SHARED:
            merged[name] /= merged["m"]
    return [devices[key] for key in order]


def value_text(key, value):
    if key in ("ng", "m", "pre_layout") and float(value).is_integer():
        return str(int(value))
    return f"{value:.9g}"


def write(header, ends, body, fingers, source):
    devices = merge(fingers)
    by_first = {device[0]: device for device in devices}
    lines = [f"* {header.split()[1]}, extracted by Magic, parallel fingers merged by layout/merge_fingers.py",
             f"* generated from {source}; {len(fingers)} fingers into {len(devices)} devices", header]
    for kind, item in body:
        if kind == "keep":
            lines.append(item)
            continue
        name = fingers[item][1]
        if name not in by_first:
            continue
        _, nets, model, values = by_first[name]
        first = ["w", "l", "m", "ad", "as", "pd", "ps"]
        ordered = first + [key for key in values if key not in first]
        parameters = " ".join(f"{key}={value_text(key, values[key])}" for key in ordered)
        lines.append(f"{name} {' '.join(nets)} {model} {parameters}")
    lines.append(ends)
    return "\n".join(lines) + "\n"


def merge_text(text, source="netlist"):
    return write(*parse(text), source)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        merged = merge_text(source.read_text(), str(source))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"{target}: {merged.splitlines()[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
