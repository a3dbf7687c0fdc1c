import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

WINDOW = 200e-9
TOLERANCE = {"xf_rise_diff_ps": 20.0, "xf_fall_diff_ps": 20.0,
             "xf_trip_up_diff_mv": 0.2, "xf_trip_dn_diff_mv": 0.2}
DIFFERENCES = {"delay": {"xf_rise_diff_ps": "rise", "xf_fall_diff_ps": "fall"},
               "ramp": {"xf_trip_up_diff_mv": "trip_up", "xf_trip_dn_diff_mv": "trip_dn",
                        "xf_hyst_diff_mv": "hyst"}}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
HEADER = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$")
VARIABLE = re.compile(r"^\s+(\d+)\s+(\S+)\s+\S+")
NOTE = "crossing: "


class CrossingError(Exception):
    pass


def number(text, what, may_fail=False):
    """A finite float from a printed figure, or None for failed where that is allowed."""
    if text.lower() == "failed" and may_fail:
        return None
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{what} is {text}")
    return value


def read_raw(path, nodes=()):
    """The vectors of an ngspice raw file by name, v(inp) as inp, with the scale as time."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None

    # header
    fields, names, offset = {}, [], 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise CrossingError(f"{path}: the header has no Binary: or Values: line")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            break
        variable = VARIABLE.match(line)
        if "Variables" in fields and variable:
            if int(variable[1]) != len(names):
                raise CrossingError(f"{path}: variable {variable[2]} is numbered {variable[1]}, not {len(names)}")
            names.append(re.sub(r"^v\((.*)\)$", r"\1", variable[2].lower()))
            continue
        header = HEADER.match(line)
        if not header:
            raise CrossingError(f"{path}: unparsed header line {line[:60]!r}")
        fields[header[1]] = header[2].strip()

    # shape
    flags = fields.get("Flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise CrossingError(f"{path}: flags {fields.get('Flags')!r}, and only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CrossingError(f"{path}: no number of variables or points in the header") from None
    if count != len(names) or count < 2 or names[0] != "time":
        raise CrossingError(f"{path}: the header lists {len(names)} variables of {count}, starting with "
                            f"{names[0] if names else 'none'} rather than time")
    if points < 2:
        raise CrossingError(f"{path}: {points} points")

    # data
    if line == "Binary:":
        size = points * count * 8
        if len(data) - offset != size:
            raise CrossingError(f"{path}: {len(data) - offset} bytes of data where {points} points "
                                f"of {count} doubles take {size}")
        table = np.frombuffer(data, "<f8", points * count, offset).reshape(points, count)
    else:
        words = data[offset:].split()
        if len(words) != points * (count + 1):
            raise CrossingError(f"{path}: {len(words)} values where {points} points of {count} variables "
                                f"and their index take {points * (count + 1)}")
        try:
            rows = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise CrossingError(f"{path}: a value is not a number") from None
        if not np.array_equal(rows[:, 0], np.arange(points)):
            raise CrossingError(f"{path}: the points are not numbered 0 to {points - 1}")
        table = rows[:, 1:]

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        point, column = bad[0]
        raise CrossingError(f"{path}: {names[column]} is {table[point, column]} at point {point}")
    if np.any(np.diff(table[:, 0]) < 0):
        raise CrossingError(f"{path}: time goes back")
    missing = [node for node in nodes if node not in names]
    if missing:
        raise CrossingError(f"{path}: no vector {', '.join(f'v({node})' for node in missing)}")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, sense):
    """Times at which values pass level, rising or falling, by linear interpolation."""
    before, after = values[:-1], values[1:]
    if sense == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif sense == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"sense {sense!r} is neither rise nor fall")
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, values, level, sense, after=-math.inf):
    times = crossings(time, values, level, sense)
    times = times[times > after]
    return float(times[0]) if len(times) else None


def delays(waves):
    """Delay in s of each edge, INP crossing INN to OUT crossing VDD/2, or None past the window."""
    time, threshold, half = waves["time"], waves["inn"][0], waves["vdd"][0] / 2
    found = {}
    for sense in ("rise", "fall"):
        start = first_crossing(time, waves["inp"], threshold, sense)
        end = None if start is None else first_crossing(time, waves["out"], half, sense, after=start)
        found[sense] = end - start if end is not None and end - start < WINDOW else None
    return found


def trip_points(waves):
    """INP - INN in mV where OUT first rises through VDD/2, and where it next falls through it."""
    time, half = waves["time"], waves["vdd"][0] / 2
    up = first_crossing(time, waves["out"], half, "rise")
    down = None if up is None else first_crossing(time, waves["out"], half, "fall", after=up)
    if down is None:
        raise CrossingError("OUT does not rise and then fall through VDD/2")
    return tuple(float(np.interp(when, time, waves["inp"]) - np.interp(when, time, waves["inn"])) * 1e3
                 for when in (up, down))


def agrees(difference, tolerance):
    return difference is not None and math.isfinite(difference) and abs(difference) <= tolerance


def once(path, name, values):
    if not values:
        raise CrossingError(f"{path}: no line {name} = value")
    if len(values) > 1:
        raise CrossingError(f"{path}: {name} is printed with {len(values)} values")


def deck_figures(path, names, may_fail=()):
    """The figures that the deck printed as name = value, None for failed where may_fail allows it."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            printed.setdefault(match[1].lower(), set()).add(match[2])
    figures = {}
    for name in names:
        once(path, name, printed.get(name, ()))
        figures[name] = number(next(iter(printed[name])), f"{path}: {name}", name in may_fail)
    return figures


def fixed(value, digits):
    # adding 0.0 turns a rounded -0.0 into 0.0, so no figure prints as -0.000000
    return f"{round(value, digits) + 0.0:.{digits}f}"


def check_delay(folder):
    """Lines of the delay bench's own figures, and notes where the two methods disagree on an edge."""
    folder = Path(folder)
    waves = read_raw(folder / "delay.raw", ("inp", "inn", "out", "vdd"))
    names = ("tpd_rise_ns", "tpd_fall_ns")
    deck = deck_figures(folder / "run.log", names, may_fail=names)
    edges, lines, notes = delays(waves), [], []
    for sense in ("rise", "fall"):
        own, meas = edges[sense], deck[f"tpd_{sense}_ns"]
        lines.append(f"xf_tpd_{sense}_ns = " + ("failed" if own is None else fixed(own * 1e9, 6)))
        if own is None or meas is None:
            lines.append(f"xf_{sense}_diff_ps = failed")
            if (own is None) != (meas is None):
                told = "no edge" if meas is None else f"{meas} ns"
                found = "no edge" if own is None else f"{fixed(own * 1e9, 6)} ns"
                notes.append(f"{sense} edge: the deck printed {told}, the finder found {found} within {WINDOW * 1e9:g} ns")
        else:
            lines.append(f"xf_{sense}_diff_ps = {fixed((own * 1e9 - meas) * 1e3, 4)}")
    return lines, notes


def check_ramp(folder):
    folder = Path(folder)
    waves = read_raw(folder / "ramp.raw", ("inp", "inn", "out", "vdd"))
    deck = deck_figures(folder / "run.log", ("trip_up_mv", "trip_dn_mv", "hyst_mv"))
    try:
        up, down = trip_points(waves)
    except CrossingError as error:
        raise CrossingError(f"{folder / 'ramp.raw'}: {error}") from None
    own = {"trip_up": up, "trip_dn": down, "hyst": up - down, "offset": (up + down) / 2}
    lines = [f"xf_{name}_mv = {fixed(value, 6)}" for name, value in own.items()]
    lines += [f"xf_{name}_diff_mv = {fixed(own[name] - deck[name + '_mv'], 6)}" for name in ("trip_up", "trip_dn", "hyst")]
    return lines, []


def read_post(path, names):
    """The differences in a post.log, None where failed, refusing any line that is neither a figure nor a note."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(number(match[2], f"{path}: {match[1]}", may_fail=True))
        elif line.strip() and not line.startswith(NOTE):
            raise CrossingError(f"{path}: unparsed line {line[:60]!r}")
    differences = {}
    for name in names:
        once(path, name, found.get(name, ()))
        differences[name] = found[name][0]
    return differences


def unit(name):
    return "ps" if name.endswith("_ps") else "mV"


def shown(name, value):
    if value is None:
        return "failed"
    return f"{fixed(value, 4 if unit(name) == 'ps' else 6)} {unit(name)}"


def summary(spec):
    """Lines of every delay and ramp run's differences, with the largest of each kind; and whether all held."""
    spec = Path(spec)
    lines, largest, held = [], {}, True
    for bench, names in DIFFERENCES.items():
        runs = sorted(folder for folder in (spec / bench).glob("*") if folder.is_dir())
        if not runs:
            raise CrossingError(f"{spec / bench}: no runs")
        for run in runs:
            where = f"{bench}/{run.name}"
            differences = read_post(run / "post.log", names)
            lines.append(f"{where:28}" + "".join(f"   {names[name]} {shown(name, value)}"
                                                  for name, value in differences.items()))
            for name, value in differences.items():
                if value is None:
                    held = False
                elif name not in largest or abs(value) > abs(largest[name][0]):
                    largest[name] = (value, where)

    # largest of each kind
    for names in DIFFERENCES.values():
        for name, label in names.items():
            if name not in largest:
                lines.append(f"largest {label} difference: none, every run failed")
                continue
            value, where = largest[name]
            line = f"largest {label} difference: {shown(name, value)} at {where}"
            if name in TOLERANCE:
                inside = agrees(value, TOLERANCE[name])
                held &= inside
                line += f", {'within' if inside else 'past'} {TOLERANCE[name]:g} {unit(name)}"
            lines.append(line)
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cumulatecells.checks.crossing")
    parser.add_argument("command", choices=["delay", "ramp", "summary"])
    parser.add_argument("folder", nargs="?", help="the run folder (default $SIGNOFF_DIR), or for summary "
                                                  "the spec folder of a signoff run")
    args = parser.parse_args(argv)
    folder = args.folder or (None if args.command == "summary" else os.environ.get("SIGNOFF_DIR"))
    try:
        if not folder:
            raise CrossingError("no folder given" + ("" if args.command == "summary" else " and SIGNOFF_DIR is not set"))
        if args.command == "summary":
            lines, held = summary(folder)
            print("\n".join(lines))
            if not held:
                print("FAIL crossing: a difference failed or is past its tolerance")
            return 0 if held else 1
        lines, notes = (check_delay if args.command == "delay" else check_ramp)(folder)
    except CrossingError as error:
        print(f"FAIL crossing: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(NOTE + note, file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
