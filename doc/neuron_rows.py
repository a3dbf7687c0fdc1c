"""Prints the neuron's rows as reStructuredText tables from the run folders of signoff.

usage: python doc/neuron_rows.py SCHEMATIC_SPEC EXTRACTED_SPEC

Each folder is a spec folder that signoff wrote (build/signoff/lif_neuron/spec, or the spec folder
of ``signoff sim ... --out``); the script reads signoff's own figures from its values.csv. The first
table gives each row's range over the corners on both netlists side by side, and the second each
corner's figure after extraction. A row of the specification missing from a run stops the script.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"
CORNERS = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]


def read(spec, rows):
    """row to {corner or sample: [values]}, from the values.csv that signoff wrote in spec."""
    path = spec / "values.csv"
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
    missing = [row["name"] for row in rows if row["name"] not in table]
    if missing:
        sys.exit(f"{path}: no figure of {', '.join(missing)}")
    return table


def fmt(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{min(digits, 4)}f}"


def span(values):
    low, high = min(values), max(values)
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


def worst(row, values):
    """The figure nearest its row's bound: the least margin to either bound."""
    def margin(value):
        return min(value - row["min"] if "min" in row else float("inf"),
                   row["max"] - value if "max" in row else float("inf"))
    return min(values, key=margin)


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
        worst_value = worst(row, every)
        where = next(where for where, values in ext.items() if worst_value in values)
        label = f"{name} ({row.get('unit', '')})" if row.get("unit") else name
        if row.get("stretch"):
            label += ", stretch"
        count = f", {len(ext)} samples" if row.get("samples") else ""
        print(f"   * - {label}\n     - {limit(row)}\n     - {span(sch)}\n     - {span(every)}{count}\n"
              f"     - {fmt(worst_value)} ({where})")
    print()
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for row in rows:
        if row.get("samples"):
            continue
        ext = extracted[row["name"]]
        missing = [corner for corner in CORNERS if corner not in ext]
        if missing:
            sys.exit(f"{argv[1]}: no figure of {row['name']} at {', '.join(missing)}")
        print(f"   * - {row['name']}")
        for corner in CORNERS:
            print(f"     - {span(ext[corner])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
