import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cumulatecells.blocks.firing_comparator import sizes as _sizes
from cumulatecells.blocks.firing_comparator.layout import NETS
from cumulatecells.checks import wiring as _wiring
from cumulatecells.tech import kit_file

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "firing_comparator.limits.toml"
REPORT = ROOT / "build" / "signoff" / "firing_comparator"
NETLIST = ROOT / "netlist" / "firing_comparator.spice"
PENDING = ROOT / "signoff" / "pending"
FIXTURE = ROOT / "benches" / "fixture.inc"
WIRING_INCLUDE = ROOT / "benches" / "wiring.inc"

VDD = 1.8
VINN = 0.9
OVERDRIVE = 0.05
LOAD = 50e-15
TYPICAL = ("tt_cold", "tt_hot")

# claimed tolerances; a 40-sample sigma is known only to -18% and +28% at 95%, hence 30%
TOLERANCE = {
    "delay": ("relative", 0.25),
    "hysteresis": ("absolute", 3.0),
    "offset_sigma": ("relative", 0.30),
    "sigma_vh": ("relative", 0.30),
    "active_current": ("relative", 0.05),
}

PARAMETERS = ("id", "gm", "gmbs", "vgs", "vth", "cgg", "cgd", "cgs", "cdg", "cdd", "cds",
              "csg", "csd", "css", "capbd", "capbs", "cgdo", "cgso")
STATES = {"low": -OVERDRIVE, "balanced": 0.0, "high": OVERDRIVE}
NODES = ("p1", "p2", "x", "y", "m", "z", "zb", "out", "t2")
# the kit's drive devices at full gate drive and half the supply across them
DRIVERS = ("MI1N", "MI1P", "MI2N", "MI2P")
# decision devices of the latch replica: diode and cross device on each side
REPLICA = {"dy": "MDY", "ky": "MKY", "kx": "MKX", "dx": "MDX"}
SENSITIVITY_STEP = 1e-3


class SizingError(Exception):
    pass


# device physics

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def ekv(v):
    """Normalised drain current of the EKV model, ln^2(1 + e^(v/2))."""
    return math.log1p(math.exp(v / 2)) ** 2


def ekv_inverse(ic):
    if not ic > 0:
        raise SizingError(f"inversion coefficient {ic!r} is not positive")
    return 2 * math.log(math.expm1(math.sqrt(ic)))


def ekv_gm_id(v):
    """gm / ID times n UT for the normalised overdrive v."""
    half = math.exp(v / 2)
    return half / (1 + half) / math.log1p(half)


def ekv_overdrive(gm_id_nut):
    if not 0 < gm_id_nut < 1:
        raise SizingError(f"gm/ID * n UT = {gm_id_nut!r} is outside (0, 1)")
    low, high = -60.0, 200.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ekv_gm_id(middle) > gm_id_nut else (low, middle)
    return (low + high) / 2


@dataclass(frozen=True)
class Transistor:
    """One device at its operating point: slope factor and specific current from gm / ID."""
    current: float
    slope: float
    specific: float
    ut: float

    @classmethod
    def at(cls, point, ut):
        for key in ("id", "gm", "gmbs"):
            if key not in point or not math.isfinite(point[key]):
                raise SizingError(f"operating point lacks {key}")
        current = abs(point["id"])
        if current <= 0 or point["gm"] <= 0:
            raise SizingError("a device of the model carries no current")
        slope = 1 + point["gmbs"] / point["gm"]
        v = ekv_overdrive(point["gm"] / current * slope * ut)
        return cls(current, slope, current / ekv(v), ut)

    def gm(self, current):
        return current / (self.slope * self.ut) * ekv_gm_id(ekv_inverse(current / self.specific))


def trip_point(ratio, tail, specific, slope, ut):
    """Input difference at which the pair splits its tail as ratio : 1 (EKV)."""
    low = tail / (specific * (1 + ratio))
    return slope * ut * (ekv_inverse(ratio * low) - ekv_inverse(low))


def preamp_lag(tau, before, after, trip):
    """Time for the pair's current fraction to settle from before past trip towards after."""
    if not (before < trip < after or before > trip > after):
        raise SizingError(f"trip fraction {trip:.3f} is not between {before:.3f} and {after:.3f}")
    return tau * math.log((after - before) / (after - trip))


def ramp_time(charge, current, tau):
    """Time to deliver charge from a current that rises as current * (1 - exp(-t / tau))."""
    if charge <= 0:
        return 0.0
    if current <= 0:
        raise SizingError("the decision node has no net current to slew with")
    low, high = 0.0, charge / current + 10 * tau
    for _ in range(200):
        middle = (low + high) / 2
        delivered = current * (middle - tau * -math.expm1(-middle / tau)) if tau > 0 else current * middle
        low, high = (middle, high) if delivered < charge else (low, middle)
    return (low + high) / 2


def regeneration(capacitance, ratio, gm, swing, current):
    """tau ln(swing / (2 dVi)), with dVi the imbalance that current sets in one tau."""
    tau = capacitance / ((ratio - 1) * gm)
    start = current * tau / capacitance
    if 2 * start >= swing:
        return 0.0
    return tau * math.log(swing / (2 * start))


def slew(capacitance, swing, current):
    """I = C dV / t, solved for t."""
    if current <= 0:
        raise SizingError("a node has no current to slew with")
    return capacitance * swing / current


# kit mismatch

def kit_library():
    library = kit_file("combined", "sky130.lib.spice")
    if not library.is_file():
        raise SizingError(f"no kit library at {library}")
    return library


def kit_mismatch(pdk_root=None):
    """Threshold mismatch constants (V um) of nfet_01v8 and pfet_01v8, and the nfet's geometry terms."""
    models = kit_file("combined", "continuous", root=pdk_root)
    try:
        globals_text = (models / "models_global.spice").read_text()
        fets = (models / "models_fet.spice").read_text()
    except OSError as error:
        raise SizingError(f"the kit's models cannot be read: {error}") from None
    constants = {}
    for kind in ("nfet_01v8", "pfet_01v8"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([0-9.eE+-]+)", globals_text)
        if not match:
            raise SizingError(f"no mismatch constant for {kind} in the kit")
        constants[kind] = float(match.group(1))
    body = re.search(r"\.subckt\s+sky130_fd_pr__nfet_01v8\s+d g s b.*?\n\.ends", fets, re.S)
    terms = body and re.search(
        r"delvto = \{swx_vth\*\(([0-9.]+)\*([0-9.]+)/l\+([0-9.]+)\)\*\(([0-9.]+)\*([0-9.]+)/w\+([0-9.]+)\)"
        r"\*\(([0-9.]+)\*([0-9.]+)/\(w\*l\)\+([0-9.]+)\)\}", body.group(0))
    if not terms:
        raise SizingError("the kit's nfet_01v8 threshold line is not in the form that the model reads")
    numbers = [float(value) for value in terms.groups()]
    constants["nfet_01v8_terms"] = tuple(
        (numbers[3 * k] * numbers[3 * k + 1], numbers[3 * k + 2]) for k in range(3))
    return constants


def sigma_vt(kind, w, l, mult, kit):
    """Threshold sigma in V of one device (w, l in um), as the kit draws it."""
    sigma = kit[kind] / math.sqrt(w * l * mult)
    if kind == "nfet_01v8":
        (length, length_0), (width, width_0), (area, area_0) = kit["nfet_01v8_terms"]
        sigma *= (length / l + length_0) * (width / w + width_0) * (area / (w * l) + area_0)
    return sigma


def device_sigma(device, kit):
    return sigma_vt(device.model, device.w, device.l, device.mult, kit)


# operating points

def _instance(name, kind):
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}"


def deck(corner, netlist, sizes):
    """ngspice deck of the block's operating points and its latch replica at one corner."""
    lines = [f"* operating points of the firing comparator at {corner['name']}",
             f".lib {corner['library']} {corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']} vinn={VINN}",
             f".include {netlist}",
             f".include {FIXTURE.name}",
             "ven en 0 {vdd}", "vinn inn 0 {vinn}", "vinp inp 0 {vinn}",
             "xdut inp inn en ibias out vddb 0 firing_comparator",
             f"cl out 0 {LOAD}"]

    # drive devices at full gate drive
    lines += ["vhalf half 0 {vdd/2}", "vfull full 0 {vdd}"]
    for name in DRIVERS:
        device = sizes[name]
        gate, body = ("full", "0") if device.model.startswith("n") else ("0", "full")
        lines.append(f"xdrive_{name.lower()} half {gate} {body} {body} sky130_fd_pr__{device.model} "
                     f"W={device.w:g} L={device.l:g} nf={device.nf} mult={device.mult} m={device.mult}")

    # latch replica: Y fed by its copy current, X forced, gate offsets on each device
    replica = {key: sizes[name] for key, name in REPLICA.items()}
    lines += ["vrail rail 0 {vdd}", "icopy rail ny 1u", "vx nx 0 0"]
    wiring = {"dy": ("ny", "ny"), "ky": ("ny", "nx"), "kx": ("nx", "ny"), "dx": ("nx", "nx")}
    for key, (drain, gate) in wiring.items():
        device = replica[key]
        lines.append(f"voff_{key} g{key} {gate} 0")
        lines.append(f"xlatch_{key} {drain} g{key} 0 0 sky130_fd_pr__{device.model} "
                     f"W={device.w:g} L={device.l:g} nf={device.nf} mult={device.mult} m={device.mult}")

    lines += [".control", "set num_threads=1"]
    for index, (state, difference) in enumerate(STATES.items()):
        lines += [f"alter vinp dc={VINN + difference:.6f}", "op"]
        for name, device in sizes.items():
            for parameter in PARAMETERS:
                lines.append(f'echo "op {state} {name} {parameter} $&{_instance(name, device.model)}[{parameter}]"')
        for node in NODES:
            vector = "v(out)" if node == "out" else f"v(xdut.{node})"
            lines.append(f'echo "node {state} {node} $&{vector}"')
        if state == "balanced":
            lines.append(f"let copy = abs({_instance('MCPY', sizes['MCPY'].model)}[id])")
            lines += ["alter icopy dc=$&copy", 'echo "replica copy $&copy"']
            for name in DRIVERS:
                lines.append(f'echo "drive {name} $&@m.xdrive_{name.lower()}.msky130_fd_pr__{sizes[name].model}[id]"')
    for case in ("none",) + tuple(REPLICA):
        if case != "none":
            # a threshold raised by the step is a gate driven lower by it
            lines.append(f"alter voff_{case} dc={-SENSITIVITY_STEP}")
        lines += [f"dc vx 0 {corner['vdd']} 0.002", "let sink = -i(vx)", f"wrdata fold_{case}.txt sink"]
        if case != "none":
            lines.append(f"alter voff_{case} dc=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_RECORD = re.compile(r"^(op|node|drive|replica) (\S+)(?: (\S+))?(?: (\S+))?(?: (\S+))?$")


def parse_records(text):
    """Operating points from the deck's echo lines; any other echo of the deck's form fails."""
    records = {"op": {}, "node": {}, "drive": {}, "replica": {}, "fold": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.split(" ", 1)[0] in records:
            continue
        match = _RECORD.match(line)
        if not match:
            raise SizingError(f"unreadable line of the operating point: {line!r}")
        kind, *fields = [field for field in match.groups() if field is not None]
        try:
            values = [float(fields[-1])]
        except ValueError:
            raise SizingError(f"not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"not a finite number in {line!r}")
        if kind == "op":
            state, device, parameter = fields[:3]
            records["op"].setdefault(state, {}).setdefault(device, {})[parameter] = values[0]
        elif kind == "node":
            records["node"].setdefault(fields[0], {})[fields[1]] = values[0]
        else:
            records[kind][fields[0]] = values[0]
    return records


def check_records(records, sizes):
    for state in STATES:
        for name in sizes:
            missing = [p for p in PARAMETERS if p not in records["op"].get(state, {}).get(name, {})]
            if missing:
                raise SizingError(f"no {', '.join(missing)} of {name} in the {state} operating point")
        for node in NODES:
            if node not in records["node"].get(state, {}):
                raise SizingError(f"no voltage of {node} in the {state} operating point")
    for name in DRIVERS:
        if name not in records["drive"]:
            raise SizingError(f"no drive current of {name}")
    if "copy" not in records["replica"]:
        raise SizingError("no copy current of the latch replica")
    return records


def read_fold(path):
    """First local maximum of the latch replica's sink current against the forced node's voltage."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        sink = [float(row[1]) for row in rows]
    except (OSError, ValueError, IndexError):
        raise SizingError(f"{path}: no readable sweep of the latch replica") from None
    if len(sink) < 3 or not all(math.isfinite(value) for value in sink):
        raise SizingError(f"{path}: no readable sweep of the latch replica")
    for index in range(1, len(sink) - 1):
        if sink[index] >= sink[index - 1] and sink[index] > sink[index + 1]:
            return sink[index]
    raise SizingError(f"{path}: the latch replica's sink current has no fold within the supply")


def operating_points(corner, netlist, sizes, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(FIXTURE, work / FIXTURE.name)
    shutil.copyfile(WIRING_INCLUDE, work / WIRING_INCLUDE.name)
    (work / "op.sp").write_text(deck(corner, Path(netlist).resolve(), sizes))
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True, text=True,
                                timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"ngspice did not run at {corner['name']}: {error}") from None
    (work / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SizingError(f"ngspice failed at {corner['name']}; see {work / 'op.log'}")
    records = check_records(parse_records(result.stdout), sizes)
    for case in ("none",) + tuple(REPLICA):
        records["fold"][case] = read_fold(work / f"fold_{case}.txt")
    return records


# node capacitance from the kit's charge matrix

_MATRIX = {("g", "g"): "cgg", ("g", "d"): "cgd", ("g", "s"): "cgs", ("d", "g"): "cdg", ("d", "d"): "cdd",
           ("d", "s"): "cds", ("s", "g"): "csg", ("s", "d"): "csd", ("s", "s"): "css"}
_OVERLAP = {frozenset("gd"): "cgdo", frozenset("gs"): "cgso"}
_JUNCTION = {"d": "capbd", "s": "capbs"}


def device_capacitance(point, on_node):
    """Capacitance that one device adds to a node holding its terminals on_node (of 'gds')."""
    total = sum(point[_MATRIX[(i, j)]] for i in on_node for j in on_node)
    for pair, key in _OVERLAP.items():
        if len(pair & set(on_node)) == 1:
            total += point[key]
    total += sum(point[_JUNCTION[t]] for t in on_node if t in _JUNCTION)
    return total


def node_capacitance(node, points, nets=NETS):
    total = 0.0
    for name, terminals in nets.items():
        on_node = "".join(t for t, net in zip("dgs", terminals) if net == node)
        if on_node:
            total += device_capacitance(points[name], on_node)
    return total


# the model

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"the specification cannot be read: {error}") from None
    return {c["name"]: Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"]))
            for c in table.get("corner", [])}


def edge_names(edge):
    if edge == "rise":
        return dict(p="p1", load="MLP", other="MLN", copy="MCPX", copy_other="MCPY", rising="x")
    return dict(p="p2", load="MLN", other="MLP", copy="MCPY", copy_other="MCPX", rising="y")


def delay(records, wiring, corner, edge):
    """Stage times in s of one edge, from the chain's operating points and the latch replica."""
    ut = thermal_voltage(corner.temp)
    names = edge_names(edge)
    low, high = ("low", "high") if edge == "rise" else ("high", "low")
    op, node = records["op"], records["node"]

    def capacitance(state, net):
        return node_capacitance(net.upper(), op[state]) + wiring.get(net.upper(), 0.0)

    ratio = fold_ratio(records)
    stages = {}

    # preamp lag, C / gm
    tau = capacitance("balanced", names["p"]) / op["balanced"][names["load"]]["gm"]
    fraction = {s: op[s][names["load"]]["id"] / (op[s][names["load"]]["id"] + op[s][names["other"]]["id"])
                for s in (low, high)}
    stages["preamp"] = preamp_lag(tau, fraction[low], fraction[high], ratio / (1 + ratio))

    # decision slew and regeneration
    copies = abs(op[high][names["copy"]]["id"]) + abs(op[high][names["copy_other"]]["id"])
    trip_copy = copies * ratio / (1 + ratio)
    diode = Transistor.at(op[high]["MDX" if edge == "rise" else "MDY"], ut)
    balance_current = trip_copy / (1 + ratio)
    balance = (node[high][names["rising"]] - diode.slope * ut * (ekv_inverse(diode.current / diode.specific)
                                                            - ekv_inverse(balance_current / diode.specific)))
    net = abs(op[high][names["copy"]]["id"]) - ratio * abs(op[high][names["copy_other"]]["id"])
    c_x = capacitance(low, names["rising"])
    stages["slew"] = ramp_time(c_x * (balance - node[low][names["rising"]]), net, tau)
    swing = node[high][names["rising"]] - node[low][names["rising"]]
    stages["regeneration"] = regeneration(c_x, ratio, diode.gm(balance_current), swing, net)

    # output stage on its tail
    tail = abs(op["high"]["MTO"]["id"])
    c_m, c_z = capacitance("balanced", "m"), capacitance("balanced", "z")
    if edge == "rise":
        stages["output_m"] = slew(c_m, node["low"]["m"] - node["high"]["m"], tail)
    else:
        stages["output_m"] = c_m / Transistor.at(op["high"]["MPM"], ut).gm(tail)
    stages["output_z"] = slew(c_z, corner.vdd / 2, tail)

    # driver, I = C dV / t
    c_zb = capacitance("balanced", "zb")
    c_out = capacitance("balanced", "out") + LOAD
    first, last = ("MI1N", "MI2P") if edge == "rise" else ("MI1P", "MI2N")
    stages["driver_zb"] = slew(c_zb, corner.vdd / 2, abs(records["drive"][first]))
    stages["driver_out"] = slew(c_out, corner.vdd / 2, abs(records["drive"][last]))
    return stages


def fold_ratio(records):
    """Current that the latch's low side can sink at its fold, over the copy current on the other."""
    return records["fold"]["none"] / records["replica"]["copy"]


def hysteresis(records, corner):
    ut = thermal_voltage(corner.temp)
    pair = Transistor.at(records["op"]["balanced"]["MINP"], ut)
    tail = abs(records["op"]["balanced"]["MTAIL"]["id"])
    return 2 * trip_point(fold_ratio(records), tail, pair.specific, pair.slope, ut)


def mismatch(records, sizes, kit):
    """Offset sigma and sigma of the hysteresis, both in V."""
    op = records["op"]["balanced"]

    def gm_id(name):
        return op[name]["gm"] / abs(op[name]["id"])

    pair = gm_id("MINP")
    pair_term = math.hypot(device_sigma(sizes["MINP"], kit), device_sigma(sizes["MINN"], kit))
    load_term = math.hypot(device_sigma(sizes["MLP"], kit), device_sigma(sizes["MLN"], kit)) * gm_id("MLP") / pair
    copy_term = math.hypot(device_sigma(sizes["MCPX"], kit), device_sigma(sizes["MCPY"], kit)) * gm_id("MCPX") / pair

    # both trip points move with the same four devices, whose roles swap between the edges:
    # the hysteresis takes the sum of the two sensitivities and the offset half their difference
    base = records["fold"]["none"]
    change = {key: math.log(records["fold"][key] / base) / SENSITIVITY_STEP for key in REPLICA}
    swapped = {"dy": "dx", "dx": "dy", "ky": "kx", "kx": "ky"}
    spread, shift = 0.0, 0.0
    for key, name in REPLICA.items():
        sigma = device_sigma(sizes[name], kit) / pair
        spread = math.hypot(spread, (change[key] + change[swapped[key]]) * sigma)
        shift = math.hypot(shift, (change[key] - change[swapped[key]]) * sigma / 2)
    offset = math.sqrt(pair_term ** 2 + load_term ** 2 + copy_term ** 2 + shift ** 2)
    return offset, spread


def predict(corner_names, netlist, wiring, ibias, point, work, kit):
    sizes = _sizes.derive(ibias, point)
    if not Path(netlist).is_file():
        raise SizingError(f"{netlist}: no such netlist")
    table = corners()
    library = kit_library()
    predicted = {}
    for name in corner_names:
        if name not in table:
            raise SizingError(f"no corner {name} in the specification")
        corner = table[name]
        records = operating_points(dict(name=name, library=library, process=corner.process, temp=corner.temp,
                                        vdd=corner.vdd), netlist, sizes, Path(work) / name)
        for edge in ("rise", "fall"):
            stages = delay(records, wiring, corner, edge)
            predicted[("delay", edge, name)] = (sum(stages.values()), stages)
        if name in TYPICAL:
            predicted[("hysteresis", None, name)] = (hysteresis(records, corner), None)
            offset, sigma_vh = mismatch(records, sizes, kit)
            predicted[("offset_sigma", None, name)] = (offset, None)
            predicted[("sigma_vh", None, name)] = (sigma_vh, None)
    predicted[("active_current", None, None)] = (_sizes.active_current(ibias, point), None)
    return predicted


# the simulated figures of the last signoff run

@dataclass(frozen=True)
class Simulated:
    delay: dict        # (edge, corner) -> s
    worst: dict        # edge -> corner
    hysteresis: dict   # corner -> V
    offset_sigma: dict
    sigma_vh: dict
    active_current: float
    active_where: str


_ROWS = {"delay_rise": "rise", "delay_fall": "fall"}


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(folder=REPORT):
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
    except OSError:
        raise SizingError(f"{folder / 'report.json'}: no such report") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{folder / 'report.json'}: unreadable ({error})") from None
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (KeyError, TypeError):
        raise SizingError(f"{folder / 'report.json'}: no spec check in the report") from None
    for row in ("delay_rise", "delay_fall", "active_current"):
        if row not in items or f"spec.{row}" not in figures:
            raise SizingError(f"{folder / 'report.json'}: no {row} row")

    values = folder / "spec" / "values.csv"
    try:
        with values.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError:
        raise SizingError(f"{values}: no such table") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SizingError(f"{values}: not a table of row, where, value, unit, netlist")

    delays, hysteresis_mv, offsets, samples, currents = {}, {}, {}, {}, []
    for line, row in enumerate(rows, 2):
        where = f"{values}:{line}"
        if None in row.values() or None in row:
            raise SizingError(f"{where}: garbled line")
        name, place = row["row"], row["where"]
        if name in _ROWS:
            delays[(_ROWS[name], place)] = _number(row["value"], where) * 1e-9
        elif name == "hysteresis":
            hysteresis_mv[place] = _number(row["value"], where) * 1e-3
        elif name == "offset":
            offsets.setdefault(place.split(",")[0], []).append(_number(row["value"], where) * 1e-3)
        elif name == "hysteresis_mismatch":
            match = re.fullmatch(r"(\w+) sample (\d+)", place)
            if not match:
                raise SizingError(f"{where}: {place!r} is not a sample")
            samples.setdefault(match.group(1), []).append(_number(row["value"], where) * 1e-3)
        elif name == "active_current":
            currents.append((_number(row["value"], where) * 1e-6, place))

    worst = {}
    for edge in ("rise", "fall"):
        at = [(value, corner) for (e, corner), value in delays.items() if e == edge]
        if not at:
            raise SizingError(f"{values}: no delay_{edge} values")
        worst[edge] = max(at)[1]
        reported = _number(figures[f"spec.delay_{edge}"]["value"] if isinstance(
            figures[f"spec.delay_{edge}"], dict) else figures[f"spec.delay_{edge}"], "report.json") * 1e-9
        if not math.isclose(reported, max(at)[0], rel_tol=1e-4):
            raise SizingError(f"report.json gives delay_{edge} {reported * 1e9:.4g} ns and values.csv "
                              f"{max(at)[0] * 1e9:.4g} ns; they are not from one run")
    sigma, spread = {}, {}
    for corner in TYPICAL:
        bounds = offsets.get(corner, [])
        if len(bounds) != 2:
            raise SizingError(f"{values}: no mean +/- 3 sigma of the offset at {corner}")
        sigma[corner] = (max(bounds) - min(bounds)) / 6
        drawn = samples.get(corner, [])
        if len(drawn) < 2:
            raise SizingError(f"{values}: fewer than two hysteresis samples at {corner}")
        spread[corner] = statistics.stdev(drawn)
        if corner not in hysteresis_mv:
            raise SizingError(f"{values}: no hysteresis at {corner}")
        for edge in ("rise", "fall"):
            if (edge, corner) not in delays:
                raise SizingError(f"{values}: no delay_{edge} at {corner}")
    if not currents:
        raise SizingError(f"{values}: no active_current values")
    current, current_where = max(currents)
    return Simulated(delays, worst, hysteresis_mv, sigma, spread, current, current_where)


# comparison

@dataclass(frozen=True)
class Line:
    figure: str
    where: str
    predicted: float
    simulated: float
    unit: str
    kind: str

    @property
    def key(self):
        return f"{self.figure}_{self.where}" if self.where else self.figure

    @property
    def error(self):
        mode, _ = TOLERANCE[self.kind]
        if mode == "relative":
            return self.predicted / self.simulated - 1
        return self.predicted - self.simulated

    @property
    def met(self):
        return abs(self.error) <= TOLERANCE[self.kind][1]

    def text(self):
        mode, limit = TOLERANCE[self.kind]
        error = f"{self.error * 100:+.1f}%" if mode == "relative" else f"{self.error:+.2f} {self.unit}"
        bound = f"{limit * 100:.0f}%" if mode == "relative" else f"{limit:g} {self.unit}"
        state = "within" if self.met else "MISS, outside"
        return (f"{self.key:28} predicted {self.predicted:8.3f} {self.unit:3} simulated {self.simulated:8.3f} "
                f"{self.unit:3} {error:>9}  {state} {bound}")


def compare(predicted, simulated):
    lines = []
    for edge in ("rise", "fall"):
        for corner in dict.fromkeys((simulated.worst[edge],) + TYPICAL):
            key = ("delay", edge, corner)
            if key not in predicted:
                raise SizingError(f"no predicted delay_{edge} at {corner}")
            lines.append(Line(f"delay_{edge}", corner, predicted[key][0] * 1e9,
                              simulated.delay[(edge, corner)] * 1e9, "ns", "delay"))
    for corner in TYPICAL:
        for figure, table, kind in (("hysteresis", simulated.hysteresis, "hysteresis"),
                                    ("offset_sigma", simulated.offset_sigma, "offset_sigma"),
                                    ("sigma_vh", simulated.sigma_vh, "sigma_vh")):
            key = (kind, None, corner)
            if key not in predicted:
                raise SizingError(f"no predicted {figure} at {corner}")
            lines.append(Line(figure, corner, predicted[key][0] * 1e3, table[corner] * 1e3, "mV", kind))
    lines.append(Line("active_current", "", predicted[("active_current", None, None)][0] * 1e6,
                      simulated.active_current * 1e6, "uA", "active_current"))
    return lines


def pending_misses(path=PENDING):
    try:
        text = Path(path).read_text()
    except OSError:
        raise SizingError(f"{path}: no pending list") from None
    return {line.split()[0][len("miss:sizing:"):] for line in text.splitlines()
            if line.startswith("miss:sizing:")}


def reconcile(lines, listed):
    """A miss must have its pending row, and a row must still be missed."""
    misses = {line.key for line in lines if not line.met}
    return ([f"miss:sizing:{key} is missed and has no pending row" for key in sorted(misses - listed)]
            + [f"miss:sizing:{key} is pending but now within its tolerance" for key in sorted(listed - misses)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.firing_comparator.sizing")
    parser.add_argument("--report", default=str(REPORT), help="signoff's folder of the block")
    parser.add_argument("--netlist", default=str(NETLIST), help="the schematic's netlist")
    parser.add_argument("--wiring", help="extracted netlist whose wiring is added to each node "
                                         "(default: the one in the report's folder)")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--point", default=_sizes.DEFAULT_POINT)
    parser.add_argument("--ibias", type=float, default=_sizes.IBIAS_NOMINAL)
    parser.add_argument("--work", help="folder for the operating-point runs (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        simulated = read_report(args.report)
        extracted = Path(args.wiring or Path(args.report) / "netlists" / "firing_comparator.spice")
        try:
            wiring = _wiring.read(extracted)
        except _wiring.WiringError as error:
            raise SizingError(f"wiring: {error}") from None
        kit = kit_mismatch()
        wanted = tuple(dict.fromkeys(tuple(simulated.worst.values()) + TYPICAL))
        with tempfile.TemporaryDirectory() as scratch:
            predicted = predict(wanted, args.netlist, wiring, args.ibias, args.point,
                                args.work or scratch, kit)
        lines = compare(predicted, simulated)
        listed = pending_misses(args.pending)
    except (SizingError, _sizes.SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print(f"sizing model of point {args.point} beside {Path(args.report) / 'report.json'}, "
          f"wiring from {extracted}")
    for (figure, edge, corner), (value, stages) in predicted.items():
        if figure == "delay":
            parts = ", ".join(f"{name} {time * 1e9:.2f}" for name, time in stages.items())
            print(f"  delay_{edge} at {corner}: {parts} ns")
    for line in lines:
        print(line.text())

    problems = reconcile(lines, listed)
    for problem in problems:
        print(f"sizing: {problem} ({args.pending})")
    missed = sum(not line.met for line in lines)
    print(f"sizing: {len(lines) - missed} of {len(lines)} predictions within their tolerance, {missed} missed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
