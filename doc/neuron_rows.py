"""Prints the neuron's rows as reStructuredText tables from the run folders of signoff.

usage: python doc/neuron_rows.py SCHEMATIC_SPEC EXTRACTED_SPEC

Each folder is a spec folder that signoff wrote (build/signoff/lif_neuron/spec, or the spec folder
of ``signoff sim ... --out``), with a folder for each bench and in it one for each corner or sample.
The first table gives each row's range over the corners on both netlists side by side, and the
second each corner's figure after extraction. A figure missing from a run stops the script.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"
CORNERS = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """name to a list of values, from post.log, or from run.log where the bench has no post."""
    found = {}
    for name in ("post.log", "run.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
        if found:
            return found
    return found


def read(spec, rows):
    """row to {corner or sample: [values]}."""
    table = {}
    for row in rows:
        bench, figure = row["figure"].split(".")
        runs = sorted(path for path in (spec / bench).iterdir() if path.is_dir())
        for run in runs:
            sample = "_sample_" in run.name
            if sample != bool(row.get("samples")):
                continue
            values = figures(run).get(figure)
            if not values:
                sys.exit(f"{run}: no {figure}")
            table.setdefault(row["name"], {})[run.name] = values
    return table


def fmt(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{min(digits, 4)}f}"


def span(values):
    low, high = min(values), max(values)
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return "0" if row["max"] == 0 else f"{row['max']:g} or less"
    return f"{row['min']:g} or more"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2])
        return 2
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if "." in row["figure"]
            and not row["figure"].startswith("lif_neuron.")]
    schematic, extracted = (read(Path(folder), rows) for folder in argv)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Limit\n     - Schematic\n     - Extracted\n     - Worst after extraction")
    for row in rows:
        name = row["name"]
        ext = extracted[name]
        every = [value for values in ext.values() for value in values]
        sch = [value for values in schematic[name].values() for value in values]
        worst_value = max(every) if "max" in row and "min" not in row else None
        if worst_value is None:
            middle = (row["min"] + row["max"]) / 2 if "min" in row and "max" in row else row.get("min", 0)
            worst_value = max(every, key=lambda v: abs(v - middle))
        worst = next(run for run, values in ext.items() if worst_value in values)
        label = f"{name} ({row.get('unit', '')})" if row.get("unit") else name
        if row.get("stretch"):
            label += ", stretch"
        count = f", {len(ext)} samples" if row.get("samples") else ""
        print(f"   * - {label}\n     - {limit(row)}\n     - {span(sch)}\n     - {span(every)}{count}\n"
              f"     - {fmt(worst_value)} ({worst.replace('_sample_', ' sample ')})")
    print()
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for row in rows:
        if row.get("samples"):
            continue
        ext = extracted[row["name"]]
        print(f"   * - {row['name']}")
        for corner in CORNERS:
            print(f"     - {span(ext[corner])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
