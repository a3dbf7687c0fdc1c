import argparse
import re
import sys
from pathlib import Path

from cumulatecells.blocks.firing_comparator.sizes import SCHEMATIC
from cumulatecells.checks.layout import CheckError, read_layout, top_cell

SYMBOL = SCHEMATIC.with_suffix(".sym")
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
# LEF direction and use of each schematic direction; the supplies by name
LEF_PIN = {"in": ("input", "signal"), "out": ("output", "signal"), "inout": ("inout", "signal")}
SUPPLIES = {"VDD": "power", "VSS": "ground"}

_PIN = re.compile(r"^C \{devices/(ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=(\S+?)\}", re.M)
_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)


class ViewError(Exception):
    pass


def schematic_pins(text):
    found = [(name, DIRECTIONS[kind]) for kind, name in _PIN.findall(text)]
    if not found:
        raise ViewError("the schematic has no ipin, opin or iopin")
    return found


def symbol_pins(text):
    found = []
    for match in _BOX.finditer(text):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match[5]))
        if "name" not in attributes or attributes.get("dir") not in ("in", "out", "inout"):
            raise ViewError(f"symbol pin box {match[0][:60]!r} lacks a name or a direction in, out or inout")
        found.append((attributes["name"], attributes["dir"]))
    if not found:
        raise ViewError("the symbol has no pin")
    return found


def layout_pins(path, cell=None):
    try:
        layout = read_layout(path)
        top = top_cell(layout, cell)
    except CheckError as error:
        raise ViewError(str(error)) from None
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def check(symbol, schematic, gds):
    """Problems of the symbol against the schematic's ports and the layout's pin labels."""
    drawn, wanted, labelled = dict(symbol_pins(symbol)), dict(schematic_pins(schematic)), layout_pins(gds)
    problems = []
    for name in sorted(set(wanted) | labelled):
        if name not in drawn:
            problems.append(f"port {name} is not on the symbol")
    for name in sorted(drawn):
        if name not in wanted:
            problems.append(f"symbol pin {name} is no port of the schematic")
        elif drawn[name] != wanted[name]:
            problems.append(f"symbol pin {name} is {drawn[name]}, the schematic's port {wanted[name]}")
        if name not in labelled:
            problems.append(f"symbol pin {name} has no pin label in the layout")
    return problems


def symbol(pins):
    """The block's symbol: inputs on the left, outputs on the right, VDD on top and VSS below."""
    inputs = [name for name, direction in pins if direction == "in"]
    outputs = [name for name, direction in pins if direction == "out"]
    others = [name for name, direction in pins if direction == "inout" and name not in SUPPLIES]
    if others or len(outputs) != 1 or set(SUPPLIES) - {name for name, _ in pins}:
        raise ViewError("the symbol draws inputs, one output, VDD and VSS")
    # inputs 20 apart, clear of the middle where the output leaves
    half = len(inputs) // 2
    rows = [20 * (index - half) + (20 if index >= half else 0) for index in range(len(inputs))]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"',
             'generated="make views, from the schematic\'s pins"', "}", "V {}", "S {}", "E {}",
             "L 4 -60 -60 -60 60 {}", "L 4 -60 -60 60 0 {}", "L 4 -60 60 60 0 {}"]
    lines += [f"L 4 -80 {row} -60 {row} {{}}" for row in rows]
    lines += ["L 4 60 0 80 0 {}", "L 4 0 -50 0 -30 {}", "L 4 0 30 0 50 {}"]
    boxes = [(name, -80, row, "in") for name, row in zip(inputs, rows)] + [(outputs[0], 80, 0, "out"),
                                                                           ("VDD", 0, -50, "inout"), ("VSS", 0, 50, "inout")]
    order = {name: index for index, (name, _) in enumerate(pins)}
    for name, x, y, direction in sorted(boxes, key=lambda box: order[box[0]]):
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}")
    labels = [(name, -55, row - 5) for name, row in zip(inputs, rows)] + [(outputs[0], 40, -15), ("VDD", 5, -45), ("VSS", 5, 30)]
    for name, x, y in sorted(labels, key=lambda label: order[label[0]]):
        lines.append(f"T {{{name}}} {x} {y} 0 0 0.15 0.15 {{}}")
    lines += ["T {@name} -60 -80 0 0 0.2 0.2 {}", "T {@symname} -60 65 0 0 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


def lef_pins(pins):
    words = []
    for name, direction in pins:
        kind, use = LEF_PIN[direction]
        words += [name, kind, SUPPLIES.get(name, use)]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.firing_comparator.views")
    verbs = parser.add_subparsers(dest="verb", required=True)
    draw = verbs.add_parser("symbol", help="write the symbol from the schematic's pins")
    draw.add_argument("out")
    verbs.add_parser("lef-pins", help="print the pins for the LEF script")
    held = verbs.add_parser("check", help="hold the symbol to the schematic and the layout's pin labels")
    held.add_argument("gds")
    held.add_argument("--symbol", default=str(SYMBOL))
    args = parser.parse_args(argv)
    try:
        pins = schematic_pins(SCHEMATIC.read_text())
        if args.verb == "symbol":
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(symbol(pins))
        elif args.verb == "lef-pins":
            print(lef_pins(pins))
        else:
            problems = check(Path(args.symbol).read_text(), SCHEMATIC.read_text(), args.gds)
            for problem in problems:
                print(f"views: {problem}")
            if problems:
                return 1
            print(f"views: the symbol's {len(pins)} pins match the schematic's ports and the layout's pin labels")
    except (ViewError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
