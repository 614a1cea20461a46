from collections import Counter
from pathlib import Path

ROOT = Path(__file__).parents[1]
INCLUDE = ROOT / "benches/include"


def elements(text):
    """(kind, name, nodes, rest) of each element line; comments, dot lines and includes skipped."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            positional = [word for word in words if "=" not in word]
            rest = (positional[-1], *sorted(word for word in words if "=" in word))
            found.append((kind, words[0], tuple(positional[1:-1]), rest))
        else:
            found.append((kind, words[0], tuple(words[1:3]), tuple(words[3:])))
    return found


def subcircuits(*paths):
    """{name: (ports, elements)} of the hand-written levels."""
    found = {}
    for path in paths:
        lines = path.read_text().splitlines()
        for start, line in enumerate(lines):
            if line.startswith(".subckt"):
                _, name, *ports = line.split()
                stop = lines.index(f".ends {name}", start)
                found[name] = (ports, elements("\n".join(lines[start + 1:stop])))
    return found


def flatten(items, levels, nets=None):
    """Elements with the hand-written levels expanded; inner nets keep their own names, vss becomes 0."""
    nets = nets or {}
    flat = []
    for kind, name, nodes, rest in items:
        nodes = tuple(nets.get(node, node) for node in nodes)
        if kind == "x" and rest[0] in levels:
            ports, inner = levels[rest[0]]
            flat += flatten(inner, levels, {"vss": "0", **dict(zip(ports, nodes))})
        else:
            flat.append((kind, nodes, rest))
    return flat


def test_leaf_fixture_builds_the_same_forward_path():
    levels = subcircuits(ROOT / "spice/vga_core.spice", ROOT / "spice/forward.spice")
    wires = elements((INCLUDE / "core_wires.sp").read_text())
    expected = flatten(elements((INCLUDE / "forward_fixture.sp").read_text()) + wires, levels)
    actual = flatten(elements((INCLUDE / "forward_leaves.sp").read_text()) + wires, {})
    assert Counter(actual) == Counter(expected)


def test_core_wire_loads_sit_on_nets_of_the_cells():
    leaves = elements((INCLUDE / "forward_leaves.sp").read_text())
    nets = {node for kind, _, nodes, _ in leaves if kind == "x" for node in nodes}
    wires = elements((INCLUDE / "core_wires.sp").read_text())
    assert len(wires) == 22
    for kind, name, (node, ground), _ in wires:
        assert kind == "c" and ground == "0"
        assert node in nets, f"{name} loads {node}, which no cell of the fixture connects"


def test_core_holds_devices_and_instances_only():
    ports, inner = subcircuits(ROOT / "spice/vga_core.spice")["vga_core"]
    assert inner and {kind for kind, *_ in inner} == {"x"}
