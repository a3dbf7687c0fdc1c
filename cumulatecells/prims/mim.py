import math
import numbers
import re
from dataclasses import dataclass

from cumulatecells import tech
from cumulatecells.prims.cell import Cell, LayoutError, _key, _num

R = tech.rule
MODEL = "sky130_fd_pr__cap_mim_m3_1"
# the kit's device generator for cap_mim_m3_1 takes w and l from 2 to 30 um
SIDE_LEAST = 2.0
SIDE_MOST = 30.0

VIA = R("via3.1_a")
VIA_PITCH = VIA + R("via3.2")
# the bottom plate's contacts to met4, left of the top plate; the top plate's met4 is over 3 um wide
# from a side of 3 um on, so the strip keeps the wide-metal spacing from it
BOT_X = -(R("m4.5ab") + R("m4.3") + VIA / 2)


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    model: str = MODEL
    dummy: bool = False

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} {self.model} W={_num(self.w)} L={_num(self.l)}"


def _side(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LayoutError(f"{name} must be a number in um, not {value!r}")
    if not SIDE_LEAST - 1e-9 <= value <= SIDE_MOST + 1e-9:
        raise LayoutError(f"{name} = {value} um is outside the {SIDE_LEAST:g} to {SIDE_MOST:g} um of {MODEL}")
    if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
        raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")
    return round(float(value), 6)


def _centres(low, high, size, pitch):
    # as many cuts as fit between low and high, centred
    count = int((high - low - size) / pitch + 1e-9) + 1
    first = tech.snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def mim_cap(w, l, name=None):
    """One cap_mim_m3_1: capm of w by l um over its met3 bottom plate, both plates brought to met4."""
    w, l = _side("w", w), _side("l", l)
    cell = Cell(name or f"mim_cap_w{_key(w)}_l{_key(l)}", ["TOP", "BOT"])
    enclosure = R("capm.3")
    half = VIA / 2

    # plates
    cell.box("capm", 0, 0, w, l)
    edge = tech.snap(BOT_X - half - R("via3.5"))
    cell.box("met3", edge, -enclosure, w + enclosure, l + enclosure)

    # top plate: via3 over the capm, met4 over the capm
    for x in _centres(R("capm.4"), w - R("capm.4"), VIA, VIA_PITCH):
        for y in _centres(R("capm.4"), l - R("capm.4"), VIA, VIA_PITCH):
            cell.box("via3", x - half, y - half, x + half, y + half)
    cell.label("TOP", "met4", cell.box("met4", 0, 0, w, l))

    # bottom plate: a column of via3 on the met3 left of the capm, under a met4 strip
    ys = _centres(-enclosure + R("via3.5"), l + enclosure - R("via3.5"), VIA, VIA_PITCH)
    for y in ys:
        cell.box("via3", BOT_X - half, y - half, BOT_X + half, y + half)
    reach = half + R("m4.3")
    cell.label("BOT", "met4", cell.box("met4", BOT_X - reach, ys[0] - reach, BOT_X + reach, ys[-1] + reach))

    cell.devices.append(Capacitor("C1", "TOP", "BOT", w, l))
    return cell


# capacitance from the kit's model

_NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match or match[2].lower() not in _SCALE:
        raise LayoutError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SCALE[match[2].lower()]


def kit_parameter(path, name):
    """One parameter of a kit file, written as name = value."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]+)", text)
    if len(found) != 1:
        raise LayoutError(f"{path}: {name} is given {len(found)} times, not once")
    return spice_number(found[0])


def capacitance(w, l, root=None):
    """The capacitance in F of one cap_mim_m3_1 at the typical corner, as the kit's model gives it."""
    w, l = _side("w", w), _side("l", l)
    files = tech.kit_file("ngspice", root=root)
    area = kit_parameter(files / "r+c" / "res_typical__cap_typical__lin.spice", "camimc")
    perimeter = kit_parameter(files / "r+c" / "res_typical__cap_typical__lin.spice", "cpmimc")
    shrink = (kit_parameter(files / "sky130_fd_pr__model__r+c.model.spice", "m3_dw")
              + kit_parameter(files / "r+c" / "res_typical__cap_typical.spice", "tol_m3")) * 1e6
    wc, lc = w + shrink, l + shrink
    return area * wc * lc + perimeter * 2 * (wc + lc)
