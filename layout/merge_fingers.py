"""Magic's flat extraction with the fingers of each device merged back into one multi-finger device.

Magic writes every finger as a device of its own, about a thousand in vga_core, which makes every
transient on the core several times slower than the schematic. Fingers in parallel (same terminals,
model, length and finger width) become one device with the widths, junction areas and perimeters
summed and nf set to the count. The kit scales its mismatch with the whole width, so a merged device
draws the same sigma as the schematic's nf device; M= would share one finger's draw among all of them.
Resistors, capacitors and the wiring capacitance are kept as Magic wrote them.

usage: merge_fingers.py FLAT.spice SCHEMATIC.spice CELL OUT.spice
"""

import re
import sys
from collections import defaultdict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def clean(net):
    """A node name that ngspice and the sign-off netlist reader both take."""
    if net == "0":
        return net
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
    return name if name and not name[0].isdigit() else f"n_{name}"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SystemExit(f"merge_fingers: not a number: {text}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def parameters(words):
    return dict(word.split("=", 1) for word in words)


def ports_of(schematic, cell):
    for line in logical_lines(schematic):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"merge_fingers: no .subckt {cell} in the schematic")


def merge(flat, ports, cell):
    groups = defaultdict(list)
    others, capacitors, nodes_of_devices = [], [], set()
    for line in logical_lines(flat):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and MOS.match(words[5]):
            drain, gate, source, body = map(clean, words[1:5])
            values = parameters(words[6:])
            if "w" not in values or "l" not in values:
                raise SystemExit(f"merge_fingers: no w or l: {line}")
            key = (words[5], gate, body, frozenset((drain, source)), values["l"], values["w"])
            groups[key].append((drain, source, values))
            nodes_of_devices.update((drain, gate, source, body))
        elif kind == "X":
            nodes = [clean(word) for word in words[1:] if "=" not in word]
            model = nodes.pop()
            nodes_of_devices.update(nodes)
            others.append(" ".join([*nodes, model, *[word for word in words[1:] if "=" in word]]))
        elif kind == "C":
            a, b = clean(words[1]), clean(words[2])
            if a != b:
                capacitors.append((a, b, words[3]))
        else:
            raise SystemExit(f"merge_fingers: unexpected line: {line}")

    devices = []
    for (model, gate, body, _, length, width), fingers in groups.items():
        drain = fingers[0][0]
        source = fingers[0][1]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        # a finger may be written the other way round: its ad belongs to the node it names as drain
        for this_drain, this_source, values in fingers:
            area[this_drain] += number(values.get("ad", "0"))
            perimeter[this_drain] += number(values.get("pd", "0"))
            area[this_source] += number(values.get("as", "0"))
            perimeter[this_source] += number(values.get("ps", "0"))
        count = len(fingers)
        devices.append(f"{drain} {gate} {source} {body} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                       f"as={area[source]:.6g} ps={perimeter[source]:.6g} w={number(width) * count:.6g} l={length} "
                       f"nf={count}")

    missing = [port for port in ports if port not in nodes_of_devices]
    if missing:
        raise SystemExit(f"merge_fingers: ports {' '.join(missing)} reach no device")
    # floating metal needs a DC path for ngspice
    loose = sorted({node for a, b, _ in capacitors for node in (a, b)} - nodes_of_devices - {"0"})

    lines = [f"* {cell}, extracted by Magic (capacitance only), parallel fingers merged by layout/merge_fingers.py",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{n} {text}" for n, text in enumerate(sorted(devices) + others)]
    lines += [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(capacitors)]
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), sum(len(fingers) for fingers in groups.values()), len(devices)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    flat_path, schematic_path, cell, out_path = argv[1:]
    with open(flat_path) as flat, open(schematic_path) as schematic:
        text, fingers, devices = merge(flat.read(), ports_of(schematic.read(), cell), cell)
    with open(out_path, "w") as out:
        out.write(text)
    print(f"{cell}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
