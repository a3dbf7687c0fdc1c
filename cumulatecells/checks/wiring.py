import argparse
import math
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma]?)f?$", re.I)


class WiringError(Exception):
    pass


def value_of(text):
    match = VALUE.match(text.strip().lower())
    if not match:
        raise WiringError(f"{text!r} is not a capacitance")
    number, prefix = match.groups()
    value = float(number) * (1e6 if prefix == "meg" else SCALE[prefix])
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{text!r} is not a capacitance")
    return value


def node_of(net):
    return net.split("__")[0].upper()


def _capacitors(path):
    """Each capacitor of the netlist's first subcircuit as (node, node, F), and its ports."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, found = [], []
    inside = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
            ports = [node_of(port) for port in fields[2:]]
            continue
        if word == ".ends":
            break
        if not inside or word[0] != "c":
            continue
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: capacitor line too short: {line.strip()}")
        found.append((node_of(fields[1]), node_of(fields[2]), value_of(fields[3])))
    if not inside:
        raise WiringError(f"{path}: no subcircuit")
    return ports, found


def read(path):
    """Total capacitance in F of every node of the netlist's first subcircuit."""
    ports, found = _capacitors(path)
    totals = dict.fromkeys(ports, 0.0)
    for a, b, value in found:
        for node in {a, b}:
            totals[node] = totals.get(node, 0.0) + value
    return totals


def couplings(path):
    """Capacitance in F between each two nodes of the first subcircuit, keyed by the pair."""
    _, found = _capacitors(path)
    pairs = {}
    for a, b, value in found:
        if a != b:
            key = frozenset((a, b))
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def aim_of(text):
    """NODE or NODE=AIM, the aim in fF: the node's name and its aim in F, or None."""
    node, sep, aim = text.partition("=")
    if not node or (sep and not aim):
        raise WiringError(f"{text!r} is not NODE or NODE=AIM")
    if not sep:
        return node, None
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)", aim.strip())
    if not match:
        raise WiringError(f"the aim in {text!r} is not a number of fF")
    return node, float(aim) * 1e-15


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.checks.wiring")
    parser.add_argument("netlist")
    parser.add_argument("nodes", nargs="+", help="nodes to report, as named in the schematic, each "
                                                 "with an aim in fF after = if it has one; A~B is the "
                                                 "capacitance between A and B, A~* the largest of A's")
    args = parser.parse_args(argv)
    try:
        wanted = [aim_of(text) for text in args.nodes]
        totals = read(args.netlist)
        pairs = couplings(args.netlist) if any("~" in node for node, _ in wanted) else {}
        missing = [part for node, _ in wanted for part in node.split("~")
                   if part != "*" and part.upper() not in totals]
        if missing:
            raise WiringError(f"{args.netlist}: no node {', '.join(missing)}")
    except WiringError as error:
        print(f"FAIL wiring: {error}")
        return 1
    # an aim is the layout's, not a row of the specification: a node over it is reported, not failed
    for node, aim in wanted:
        if node.endswith("~*"):
            name = node[:-2].upper()
            found = sorted(((value, next(iter(key - {name}))) for key, value in pairs.items() if name in key),
                           reverse=True)
            for value, other in found[:LARGEST]:
                print(f"{name}~{other:10} {value * 1e15:7.3f} fF")
            continue
        if "~" in node:
            a, b = (part.upper() for part in node.split("~", 1))
            value = pairs.get(frozenset((a, b)), 0.0)
        else:
            value = totals[node.upper()]
        line = f"{node:6} {value * 1e15:7.2f} fF" if "~" not in node else f"{node:16} {value * 1e15:7.3f} fF"
        if aim is not None:
            verdict = "within" if value <= aim * (1 + 1e-9) else f"over by {(value - aim) * 1e15:.2f} fF"
            line += f"   aim {aim * 1e15:5.2f} fF, {verdict}"
        print(line)
    return 0


# A~* prints this many of A's couplings, the largest first
LARGEST = 6


if __name__ == "__main__":
    sys.exit(main())
