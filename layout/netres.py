# ---------------------------------------------------------------------------------------
# netres.py  pin-to-device resistance of an rc-extracted netlist
# ---------------------------------------------------------------------------------------
# usage: .venv/bin/python layout/netres.py build/extracted/lna_core.spice [g2 ...]
# Magic splits a net into NET__n sub-nodes joined by resistors. For every port, and every
# inner net named (from the node of its bare name, M2's gates on g2), and every device
# terminal kind on its net, all such terminals tied together, the resistance from that node
# is solved on the net's resistor network.
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

PINS = {"sg13_lv_nmos": "dgsb", "cap_cmim": ("top", "bottom"), "rppd": ("end1", "end2", "bulk")}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read(text):
    """Ports, resistors (a, b, ohm) and devices (name, nodes, model) of the one subcircuit."""
    ports, resistors, devices = None, [], []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head[0] == "r":
            if len(words) < 4 or not NUMBER.match(words[3]):
                raise NetlistError(f"unparsed resistor: {line}")
            # Magic's 1e15 ohm keepers from floating nets to ground
            if "0" not in words[1:3]:
                resistors.append((words[1], words[2], float(words[3])))
        elif head[0] == "x":
            positional = [w for w in words if "=" not in w]
            devices.append((positional[0], positional[1:-1], positional[-1]))
    if ports is None:
        raise NetlistError("no .subckt in the netlist")
    if not resistors:
        raise NetlistError("no resistors: not an rc extraction")
    return ports, resistors, devices


def net_of(node):
    return node.split("__")[0]


def resistance(resistors, source, sinks):
    """Ohms from source to the sinks tied together, on a network of resistors."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} | {source} | set(sinks))
    index = {n: i for i, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if a == b:
            continue
        i, j, g = index[a], index[b], 1.0 / max(ohm, 1e-9)
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    tied = {index[n] for n in sinks}
    free = [i for i in range(len(nodes)) if i not in tied]
    current = np.zeros(len(free))
    current[free.index(index[source])] = 1.0
    volts = np.linalg.lstsq(conductance[np.ix_(free, free)], current, rcond=None)[0]
    return float(volts[free.index(index[source])])


def table(text, inner=()):
    """Rows (port, terminal kind, terminals, ohm) of every port whose net carries resistors,
    and of the inner nets named, from the node of their bare name."""
    ports, resistors, devices = read(text)
    by_net = defaultdict(list)
    for a, b, ohm in resistors:
        if net_of(a) != net_of(b):
            raise NetlistError(f"a resistor joins two nets: {a} {b}")
        by_net[net_of(a)].append((a, b, ohm))
    rows = []
    for port in ports + list(inner):
        network = by_net.get(port)
        if not network or not any(port in (a, b) for a, b, _ in network):
            if port in inner:
                raise NetlistError(f"no resistor reaches a node named {port}")
            continue
        nodes = {n for a, b, _ in network for n in (a, b)}
        kinds = defaultdict(set)
        for _, pins, model in devices:
            names = PINS.get(model.lower(), [str(k) for k in range(len(pins))])
            for k, node in enumerate(pins):
                if node in nodes and node != port:
                    kinds[f"{model}.{names[k]}"].add(node)
        for kind, sinks in sorted(kinds.items()):
            rows.append((port, kind, len(sinks), resistance(network, port, sinks)))
    return rows


def main(argv):
    if len(argv) < 2:
        raise SystemExit(f"usage: {argv[0]} EXTRACTED_RC.spice [INNER_NET ...]")
    path = Path(argv[1])
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    try:
        rows = table(path.read_text(), argv[2:])
    except NetlistError as problem:
        raise SystemExit(f"{path}: {problem}")
    print(f"# {path}: resistance from each port to its devices' terminals, tied together")
    print("| port | terminals | count | ohm |")
    print("|---|---|---|---|")
    for port, kind, count, ohm in rows:
        print(f"| {port} | {kind} | {count} | {ohm:.3f} |")


if __name__ == "__main__":
    main(sys.argv)
