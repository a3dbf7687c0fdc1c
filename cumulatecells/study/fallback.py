import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "netlist" / "firing_comparator.spice"
OUTPUT_STAGE = {"XMOX", "XMOY", "XMTO", "XMPM", "XMPZ", "XMUPM"}

# name: (pair W, tail W, PMOS pair W, PMOS tail W, enable switch W), all 0.15 um long
VARIANTS = {
    "c1": (1.0, 1.0, 2.0, 2.0, 4.0),
    "c2": (0.84, 1.68, 1.68, 3.36, 4.0),
    "c3": (0.42, 0.84, 0.84, 1.68, 2.0),
}


def _devices(widths):
    pair, tail, ppair, ptail, switch = widths
    return [
        ("MBN1", "M", "X", "SN", "VSS", "nfet_01v8", pair),
        ("MBN2", "Z", "Y", "SN", "VSS", "nfet_01v8", pair),
        ("MBNT", "SN", "M", "VSS", "VSS", "nfet_01v8", tail),
        ("MBP1", "M", "X", "SP", "VDD", "pfet_01v8", ppair),
        ("MBP2", "Z", "Y", "SP", "VDD", "pfet_01v8", ppair),
        ("MBPT", "SP", "M", "SE", "VDD", "pfet_01v8", ptail),
        ("MBPE", "SE", "ENB", "VDD", "VDD", "pfet_01v8", switch),
        ("MBCL", "M", "ENB", "VSS", "VSS", "nfet_01v8", 0.42),
    ]


def variant(text, widths):
    """The netlist text with the output stage replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {line.split()[0] for line in lines if line.split() and line.split()[0] in OUTPUT_STAGE}
    if found != OUTPUT_STAGE:
        raise ValueError(f"the netlist lacks {', '.join(sorted(OUTPUT_STAGE - found))}")
    junctions = next(line[line.index(" nf="):] for line in lines if line.startswith("XMOX"))
    junctions = re.sub(r"mult=\d+ m=\d+", "mult=1 m=1", junctions)
    added = [f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L=0.15 W={w:g}{junctions}"
             for name, d, g, s, b, model, w in _devices(widths)]
    out = []
    for line in lines:
        if line.split() and line.split()[0] in OUTPUT_STAGE:
            continue
        if line.startswith(".ends"):
            out += added
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.study.fallback")
    parser.add_argument("out", help="folder for one netlist folder per variant")
    args = parser.parse_args(argv)
    text = NETLIST.read_text()
    for name, widths in VARIANTS.items():
        folder = Path(args.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "firing_comparator.spice").write_text(variant(text, widths))
        print(f"{folder}/firing_comparator.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
