import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

GRID = 0.005
W_LEAST = 0.42
# the kit bins its models finely up to 20 um and in one bin from 20 to 100 um
L_MODELLED = 20.0

IBIAS_NOMINAL = 10e-6
UNIT_DIVISOR = 8
ACTIVE_CURRENT_ROW = 25e-6

REFERENCE_UNITS = 1
COPY_RATIO = 2

SCHEMATIC = Path(__file__).resolve().with_name("firing_comparator.sch")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int = 1
    mult: int = 1
    group: str = ""


@dataclass(frozen=True)
class Point:
    """One point of the sizing trade at ibias = 10 uA (doc/sizing.rst)."""
    name: str
    tail_units: int = 4
    output_tail_units: int = 4
    load_model: str = "pfet_01v8"
    load_w: float = 1.2
    load_l: float = 1.25
    pair_w: float = 8.0
    decision_l: float = 1.25
    alpha: float = 1.4
    output_w: float = 0.84
    output_l: float = 0.5


# points of the sizing trade at ibias = 10 uA; e1 became the default once the block was drawn,
# and e2 and e3 spend the delay that the second floorplan gave back on longer loads and copies
POINTS = {
    "u1": Point("u1"),
    "u2": Point("u2", output_tail_units=3),
    "u3": Point("u3", tail_units=5),
    "w1": Point("w1", load_l=1.0),
    "w2": Point("w2", load_l=1.1),
    "e1": Point("e1", tail_units=5, output_tail_units=3, load_l=1.1),
    "e2": Point("e2", tail_units=5, output_tail_units=3, load_l=1.15),
    "e3": Point("e3", tail_units=5, output_tail_units=3, load_l=1.2),
}
DEFAULT_POINT = "e1"


# cross-pair ratios over which the layout's decision stage is drawn and checked; below 1 the
# cross pair cannot regenerate
ALPHA_RANGE = (1.0, 4.0)


def point_named(point):
    if not isinstance(point, Point):
        if point not in POINTS:
            raise SizingError(f"no sizing point {point!r}; the points are {', '.join(POINTS)}")
        point = POINTS[point]
    alpha = point.alpha
    least, most = ALPHA_RANGE
    if (isinstance(alpha, bool) or not isinstance(alpha, numbers.Real) or not math.isfinite(alpha)
            or not least <= alpha <= most):
        raise SizingError(f"point {point.name}: alpha = {alpha!r} is outside {least:g} to {most:g}")
    return point


def _nominal(point):
    """The devices of one point at ibias = 10 uA; groups scale together so ratios hold."""
    p = point
    return [
        # bias
        Device("MREF", "nfet_01v8", 1.0, 2.0, mult=REFERENCE_UNITS, group="unit"),
        Device("MSWR", "nfet_01v8", 1.0, 0.15),
        Device("MCLB", "nfet_01v8", 0.42, 0.15),
        Device("MENN", "nfet_01v8", 0.42, 0.15),
        Device("MENP", "pfet_01v8", 0.84, 0.15),
        # preamp
        Device("MINP", "nfet_01v8", p.pair_w, 1.0, nf=4, group="pair"),
        Device("MINN", "nfet_01v8", p.pair_w, 1.0, nf=4, group="pair"),
        Device("MTAIL", "nfet_01v8", 1.0, 2.0, mult=p.tail_units, group="unit"),
        Device("MLP", p.load_model, p.load_w, p.load_l, group="load"),
        Device("MLN", p.load_model, p.load_w, p.load_l, group="load"),
        Device("MUP1", "pfet_01v8", 0.42, 0.15),
        Device("MUP2", "pfet_01v8", 0.42, 0.15),
        # decision
        Device("MCPX", p.load_model, p.load_w, p.load_l, mult=COPY_RATIO, group="load"),
        Device("MCPY", p.load_model, p.load_w, p.load_l, mult=COPY_RATIO, group="load"),
        Device("MDX", "nfet_01v8", 0.42, p.decision_l, group="decision"),
        Device("MDY", "nfet_01v8", 0.42, p.decision_l, group="decision"),
        Device("MKX", "nfet_01v8", 0.42 * p.alpha, p.decision_l, group="decision"),
        Device("MKY", "nfet_01v8", 0.42 * p.alpha, p.decision_l, group="decision"),
        Device("MCLX", "nfet_01v8", 0.42, 0.15),
        Device("MCLY", "nfet_01v8", 0.42, 0.15),
        # output stage
        Device("MOX", "nfet_01v8", p.output_w, p.output_l, group="output"),
        Device("MOY", "nfet_01v8", p.output_w, p.output_l, group="output"),
        Device("MTO", "nfet_01v8", 1.0, 2.0, mult=p.output_tail_units, group="unit"),
        Device("MPM", "pfet_01v8", 0.42, 0.15, group="output_mirror"),
        Device("MPZ", "pfet_01v8", 0.42, 0.15, group="output_mirror"),
        Device("MUPM", "pfet_01v8", 0.42, 0.15),
        Device("MCLZ", "nfet_01v8", 0.42, 0.15),
        # driver; the last pmos is off with full vds while disabled, so it is 0.25 um long
        Device("MI1N", "nfet_01v8", 0.42, 0.15),
        Device("MI1P", "pfet_01v8", 0.84, 0.15),
        Device("MI2N", "nfet_01v8", 1.0, 0.15),
        Device("MI2P", "pfet_01v8", 2.0, 0.25),
    ]


def _snap(value):
    return round(round(value / GRID) * GRID, 4)


def check_ibias(ibias, point=DEFAULT_POINT):
    if isinstance(ibias, bool) or not isinstance(ibias, numbers.Real):
        raise SizingError(f"ibias = {ibias!r} is not a number")
    value = float(ibias)
    if not math.isfinite(value):
        raise SizingError(f"ibias = {ibias!r} is not a finite number")
    if value <= 0:
        raise SizingError(f"ibias = {ibias!r} must be a positive current in A")
    budget = active_current(value, point)
    if budget > ACTIVE_CURRENT_ROW:
        raise SizingError(
            f"ibias = {ibias!r} draws {budget * 1e6:.2f} uA by its budget, over the "
            f"{ACTIVE_CURRENT_ROW * 1e6:.0f} uA active-current row")
    return value


def unit_current(ibias):
    return ibias / UNIT_DIVISOR


def active_current(ibias, point=DEFAULT_POINT):
    p = point_named(point)
    units = REFERENCE_UNITS + p.tail_units + COPY_RATIO * p.tail_units + p.output_tail_units
    return units * unit_current(ibias)


def derive(ibias=IBIAS_NOMINAL, point=DEFAULT_POINT):
    nominal = _nominal(point_named(point))
    ibias = check_ibias(ibias, point)
    scale = ibias / IBIAS_NOMINAL
    stretch = {}
    for device in nominal:
        if device.group:
            need = W_LEAST / (device.w / device.nf * scale)
            stretch[device.group] = max(stretch.get(device.group, 1.0), need)
    sizes = {}
    for device in nominal:
        if not device.group:
            sizes[device.name] = device
            continue
        factor = stretch[device.group]
        w = _snap(device.w * scale * factor)
        l = _snap(device.l * factor)
        if l > L_MODELLED:
            raise SizingError(
                f"ibias = {ibias!r} needs {device.name} at L = {l:g} um, past the "
                f"{L_MODELLED:g} um to which the sizing stretches a length")
        sizes[device.name] = replace(device, w=w, l=l)
    # a clamp or pull-up drawn in one diffusion with a scaled device takes that device's width
    for name, beside in SHARED_DIFFUSION.items():
        sizes[name] = replace(sizes[name], w=max(sizes[name].w, sizes[beside].w))
    return sizes


SHARED_DIFFUSION = {"MCLX": "MDX", "MCLY": "MDY", "MUPM": "MPM"}


# schematic attributes

_INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\}[^{]*\{(?P<body>[^}]*)\}", re.M)
_ATTRIBUTES = ("W", "L", "nf", "mult")


def _text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def write_attributes(schematic_text, sizes):
    seen = set()

    def sized(match):
        body = match.group("body")
        name = re.search(r"\bname=(\S+)", body)
        if not name or not match.group("symbol").startswith("sky130_fd_pr/"):
            return match.group(0)
        name = name.group(1)
        if name not in sizes:
            raise SizingError(f"schematic device {name} has no size")
        seen.add(name)
        device = sizes[name]
        values = {"W": _text(device.w), "L": _text(device.l), "nf": str(device.nf),
                  "mult": str(device.mult)}
        for key in _ATTRIBUTES:
            body, count = re.subn(rf"(?<![\w]){key}=\S+", f"{key}={values[key]}", body)
            if count != 1:
                raise SizingError(f"schematic device {name} has {count} {key}= attributes")
        model = re.search(r"\bmodel=(\S+)", body)
        if not model or model.group(1) != device.model:
            raise SizingError(f"schematic device {name} is not a {device.model}")
        start, end = match.span("body")
        return match.group(0)[:start - match.start()] + body + match.group(0)[end - match.start():]

    text = _INSTANCE.sub(sized, schematic_text)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizingError(f"devices missing from the schematic: {', '.join(missing)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.firing_comparator.sizes")
    parser.add_argument("--ibias", type=float, default=IBIAS_NOMINAL)
    parser.add_argument("--point", default=DEFAULT_POINT, help=f"one of {', '.join(POINTS)}")
    args = parser.parse_args(argv)
    try:
        sizes = derive(args.ibias, args.point)
    except SizingError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    print(f"point {args.point}, ibias {args.ibias * 1e6:g} uA, unit {unit_current(args.ibias) * 1e6:g} uA, "
          f"budget {active_current(args.ibias, args.point) * 1e6:.2f} uA")
    for device in sizes.values():
        print(f"{device.name:6} {device.model:10} W={_text(device.w):>6} L={_text(device.l):>5} "
              f"nf={device.nf} mult={device.mult}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
