import math
import numbers

from cumulatecells import tech
from cumulatecells.prims.cell import Cell, LayoutError, Terminal, Transistor, _key
from cumulatecells.prims.row import Finger, build_row
from cumulatecells.prims.mim import Capacitor, mim_cap
from cumulatecells.prims.ring import guard_ring

__all__ = ["mos", "diff_pair", "mirror", "mim_cap", "guard_ring", "Capacitor", "Cell", "LayoutError", "Terminal",
           "Transistor"]


def _device(kind):
    if kind not in tech.DEVICES:
        known = ", ".join(sorted(tech.DEVICES))
        raise LayoutError(f"unknown device kind {kind!r}; known kinds: {known}")
    return tech.DEVICES[kind]


# a primitive is one row; longer rows are split by the caller
ROW_FINGERS = 100


def _size(device, w, l):
    bounds = (("w", w, device.w_min, device.w_max), ("l", l, device.l_min, device.l_max))
    for name, value, least, most in bounds:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise LayoutError(f"{name} must be a number in um, not {value!r}")
        if value < least - 1e-9:
            raise LayoutError(f"{name} = {value} um is below the minimum of {least} um for {device.kind}")
        if value > most + 1e-9:
            raise LayoutError(f"{name} = {value} um is above the maximum of {most} um that the kit's "
                              f"models of {device.kind} cover")
        if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
            raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")
    return round(float(w), 6), round(float(l), 6)


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise LayoutError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _row_fingers(name, value, fingers):
    if fingers > ROW_FINGERS:
        raise LayoutError(f"{name} = {value!r} draws {fingers} fingers in one row, more than the "
                          f"{ROW_FINGERS} that a primitive draws")


def _name(base, kind, w, l, *rest):
    parts = [base, kind, "w" + _key(w), "l" + _key(l)] + [str(part) for part in rest]
    return "_".join(parts)


def _with_dummies(fingers, strips, dummies):
    if not dummies:
        return fingers, strips
    return ([Finger(strips[0], True, "DUM1")] + fingers + [Finger(strips[-1], True, "DUM2")],
            [strips[0]] + strips + [strips[-1]])


def mos(kind, w, l, fingers=1, dummies=False, name=None):
    """One transistor with shared source and drain strips."""
    device = _device(kind)
    w, l = _size(device, w, l)
    fingers = _count("fingers", fingers)
    _row_fingers("fingers", fingers, fingers)
    cell = Cell(name or _name("mos", kind, w, l, f"f{fingers}", "d" if dummies else "n"), ["D", "G", "S", "B"])
    row = [Finger("G", False, f"M{index + 1}") for index in range(fingers)]
    strips = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    row, strips = _with_dummies(row, strips, dummies)
    build_row(cell, kind, w, l, row, strips, top=["D", "G"], bottom=["S"], bulk="B")
    return cell


def diff_pair(kind, w, l, fingers, pattern="ABBA", dummies=True, name=None):
    """Two matched devices A and B in one row with a common source S."""
    device = _device(kind)
    w, l = _size(device, w, l)
    fingers = _count("fingers", fingers)
    _row_fingers("fingers", fingers, 2 * fingers)
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        raise LayoutError(f"pattern must be made of the letters A and B, not {pattern!r}")
    if pattern.count("A") != pattern.count("B"):
        raise LayoutError(f"pattern {pattern!r} has unequal numbers of A and B")
    per_tile = 2 * pattern.count("A")
    if fingers % per_tile:
        raise LayoutError(
            f"pattern {pattern!r} draws {per_tile} fingers of each device per tile, "
            f"so it cannot tile {fingers} fingers")
    letters = pattern * (fingers // per_tile)
    row = []
    strips = ["S"]
    count = {"A": 0, "B": 0}
    for letter in letters:
        for _ in range(2):
            count[letter] += 1
            row.append(Finger("G" + letter, False, f"{letter}{count[letter]}"))
        strips += ["D" + letter, "S"]
    row, strips = _with_dummies(row, strips, dummies)
    cell = Cell(name or _name("diff_pair", kind, w, l, f"f{fingers}", pattern, "d" if dummies else "n"),
                ["DA", "DB", "GA", "GB", "S", "B"])
    build_row(cell, kind, w, l, row, strips, top=["DB", "DA", "GA"], bottom=["S", "GB"], bulk="B",
              balance=[("DA", "DB")])
    return cell


def _spread(reference, output):
    keys = [((index + 0.5) / reference, 0, "R") for index in range(reference)]
    keys += [((index + 0.5) / output, 1, "O") for index in range(output)]
    return [unit for _, _, unit in sorted(keys)]


def _interleave(ratio):
    # symmetric about the middle of the row, except that two odd counts leave R O unpaired there
    half = _spread(ratio[0] // 2, ratio[1] // 2)
    middle = ["R"] * (ratio[0] % 2) + ["O"] * (ratio[1] % 2)
    return half + middle + half[::-1]


def mirror(kind, w, l, ratio=(1, 1), dummies=True, name=None):
    """Diode-connected reference DIN and output DOUT, interleaved in units of two fingers."""
    device = _device(kind)
    w, l = _size(device, w, l)
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(isinstance(r, bool) or not isinstance(r, numbers.Integral) or r < 1 for r in ratio)):
        raise LayoutError(f"ratio must be two positive whole numbers, not {ratio!r}")
    ratio = (int(ratio[0]), int(ratio[1]))
    _row_fingers("ratio", ratio, 2 * sum(ratio))
    row = []
    strips = ["S"]
    count = {"R": 0, "O": 0}
    for unit in _interleave(ratio):
        drain = "DIN" if unit == "R" else "DOUT"
        for _ in range(2):
            count[unit] += 1
            row.append(Finger("DIN", False, f"{unit}{count[unit]}"))
        strips += [drain, "S"]
    row, strips = _with_dummies(row, strips, dummies)
    cell = Cell(name or _name("mirror", kind, w, l, f"r{ratio[0]}x{ratio[1]}", "d" if dummies else "n"),
                ["DIN", "DOUT", "S", "B"])
    build_row(cell, kind, w, l, row, strips, top=["DIN", "DOUT"], bottom=["S"], bulk="B")
    return cell
