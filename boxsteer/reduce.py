"""Reduces the cell row's resistance extraction for the whole-DAC benches.

python3 -m boxsteer.reduce EXTRACTED OUTPUT

Magic's network of the row holds about 20,000 resistors, from 2 mohm to 3 Tohm. Kept whole,
the operating point failed on it and every whole-DAC run took 1.5 to 3 times as long. The
reduction keeps every device and capacitor and the resistance of every line between cells
(clock, decoder, gate and port lines). It merges the nodes of a net that sit on resistors
under 1 ohm, the supply nets and the nets inside a cell or the clock buffer, and drops
resistors over 1 Mohm that lie beside a path of lower resistance.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SMALL = 1.0  # ohm
LARGE = 1e6  # ohm
SUPPLIES = {"vdd", "vss"}
INNER = re.compile(r"^(xcell\d+|xclock)_")


class ReduceError(ValueError):
    pass


def net(node):
    """The net a node of Magic's network belongs to: its name before the first '__'."""
    return node.split("__")[0]


def collapsed(node):
    base = net(node)
    return base in SUPPLIES or bool(INNER.match(base))


class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        # The net's own name (a port or a labelled net) stays
        if ("__" in first, len(first), first) > ("__" in second, len(second), second):
            first, second = second, first
        self.parent[second] = first


def value(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ReduceError(f"not a value: {text}")
    try:
        number = float(match[1])
    except ValueError:
        raise ReduceError(f"not a value: {text}") from None
    return number * scale.get(match[2], 1.0)


def parse(text):
    """Splits a flat netlist into its subcircuit lines and its devices."""
    lines = text.splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ReduceError(f"{len(header)} .subckt lines, expected one")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ReduceError("no .ends line")
    devices = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].lower()
        if kind in "rc":
            if len(fields) < 4:
                raise ReduceError(f"line {number}: {line.strip()!r}")
            devices.append((kind, fields, value(fields[3])))
        elif kind == "x":
            devices.append((kind, fields, None))
        else:
            raise ReduceError(f"line {number}: unknown element {fields[0]}")
    return lines, devices


def reduce(text):
    lines, devices = parse(text)
    nodes = Nodes()
    for kind, fields, ohms in devices:
        if kind == "r" and (ohms < SMALL or (net(fields[1]) == net(fields[2]) and collapsed(fields[1]))):
            nodes.join(fields[1], fields[2])

    # A large resistor goes only where the rest still joins its two ends.
    kept = Nodes()
    for kind, fields, ohms in devices:
        if kind == "r" and ohms <= LARGE:
            kept.join(nodes.find(fields[1]), nodes.find(fields[2]))
    output, counts = [], defaultdict(int)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            output.append(line)
            continue
        kind = fields[0][0].lower()
        if kind in "rc":
            first, second = nodes.find(fields[1]), nodes.find(fields[2])
            if first == second:
                counts[f"{kind} merged"] += 1
                continue
            if kind == "r" and value(fields[3]) > LARGE and kept.find(first) == kept.find(second):
                counts["r dropped"] += 1
                continue
            counts[kind] += 1
            output.append(" ".join([fields[0], first, second, *fields[3:]]))
        else:
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            renamed = [nodes.find(node) for node in terminals]
            output.append(" ".join([fields[0], *renamed, *fields[1 + len(terminals):]]))
            counts["x"] += 1
    return "\n".join(output) + "\n", dict(counts)


def capacitance(text):
    return sum(farads for kind, _, farads in parse(text)[1] if kind == "c")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m boxsteer.reduce EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = source.read_text()
        reduced, counts = reduce(text)
        before, after = capacitance(text), capacitance(reduced)
    except (OSError, ReduceError) as error:
        print(f"boxsteer.reduce: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Reduced by python3 -m boxsteer.reduce from {source}\n" + reduced)
    print(f"{counts.get('x', 0)} devices, {counts.get('r', 0)} resistors "
          f"({counts.get('r merged', 0)} merged, {counts.get('r dropped', 0)} dropped), "
          f"{after * 1e15:.0f} of {before * 1e15:.0f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
