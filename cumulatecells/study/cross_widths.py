import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

from cumulatecells.blocks.firing_comparator import layout, sizes

ROOT = Path(__file__).resolve().parents[2]
SWEEP = ROOT / "signoff" / "primitive_sweep.toml"


def widths(least, most, step):
    count = int(round((most - least) / step)) + 1
    return [round(least + index * step, 4) for index in range(count)]


def build(out, chosen):
    # the block at its default sizes with MKX and MKY at each width, and a signoff configuration
    # that takes the sweep's corners and lists every cell
    out = Path(out)
    names = []
    for width in chosen:
        found = dict(sizes.derive())
        for name in ("MKX", "MKY"):
            found[name] = replace(found[name], w=width)
        cell = layout.draw(found, "cw_" + f"{width:.3f}".replace(".", "p"))
        cell.write_gds(out / f"{cell.name}.gds")
        cell.write_spice(out / f"{cell.name}.spice")
        names.append(cell.name)
    corners = SWEEP.read_text().split("[library]")[0]
    corners = re.sub(r"^#.*\n", "", corners)
    listed = ", ".join(f'"{name}"' for name in names)
    config = out / "cross_widths.toml"
    config.write_text(f'{corners}[library]\ncells = [{listed}]\nlayout = "{out}/{{cell}}.gds"\n'
                      f'schematic = "{out}/{{cell}}.spice"\n')
    return config


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.study.cross_widths")
    parser.add_argument("--out", default="build/cross_widths")
    parser.add_argument("--least", type=float, default=0.42)
    parser.add_argument("--most", type=float, default=4.0)
    parser.add_argument("--step", type=float, default=0.005)
    args = parser.parse_args(argv)
    if not 0 < args.step or args.most < args.least:
        parser.error("the widths run from --least up to --most in steps of --step")
    chosen = widths(args.least, args.most, args.step)
    config = build(args.out, chosen)
    print(f"{config}: {len(chosen)} widths of MKX and MKY from {chosen[0]} to {chosen[-1]} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
