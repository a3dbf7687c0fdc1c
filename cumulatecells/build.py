import argparse
import sys
from pathlib import Path

from cumulatecells.blocks.lif_neuron import SCHEMATICS as NEURON_SCHEMATICS
from cumulatecells.blocks.firing_comparator import run_xschem, sizes
from cumulatecells.library import CELLS, VARIANTS, firing_comparator


def netlists(out, point=sizes.DEFAULT_POINT):
    schematic = sizes.SCHEMATIC
    text = schematic.read_text()
    sized = sizes.write_attributes(text, sizes.derive(point=point))
    if sized != text:
        schematic.write_text(sized)
        print(f"{schematic.name}: sizes written")
    for source in [schematic, *NEURON_SCHEMATICS.values()]:
        netlist = run_xschem(source, out)
        print(f"{netlist}: {sum(line.startswith('X') for line in netlist.read_text().splitlines())} devices")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--variants", action="store_true", help="build the primitive variants instead")
    parser.add_argument("--netlist", action="store_true", help="size and netlist the block schematics instead")
    parser.add_argument("--point", default=sizes.DEFAULT_POINT,
                        help=f"sizing point of the block, one of {', '.join(sizes.POINTS)}")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all of the set)")
    args = parser.parse_args(argv)
    if args.point not in sizes.POINTS:
        parser.error(f"unknown point {args.point}; the points are {', '.join(sizes.POINTS)}")
    if args.netlist:
        return netlists(Path(args.out), args.point)
    cells = VARIANTS if args.variants else dict(CELLS, firing_comparator=lambda: firing_comparator(args.point))
    names = args.cells or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    out = Path(args.out)
    for name in names:
        cell = cells[name]()
        cell.write_gds(out / f"{name}.gds")
        cell.write_spice(out / f"{name}.spice")
        x0, y0, x1, y1 = cell.bbox
        print(f"{name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {len(cell.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
