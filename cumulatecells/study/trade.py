import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cumulatecells.blocks.firing_comparator import FiringComparator, run_xschem, sizes

CONFIG = "signoff/firing_comparator.toml"
OUT = Path("build/sizing")
CWIRE = "2f"
LOW_SUPPLIES = tuple(round(1.8 - 0.02 * step, 2) for step in range(26))  # 1.80 V to 1.30 V
SWITCH_WITHIN_NS = 100.0
BINDING_BENCHES = ("delay", "ramp", "supply", "wakeup")
RUNS = {
    # binding benches at 1.8 V, bare and with the allowance on every inner node
    "base": (BINDING_BENCHES, ()),
    "wired": (BINDING_BENCHES, ("--at", f"cwire={CWIRE}")),
    "wiring": (("delay",), ("--at", "cwire=1f,1.5f,3f")),
    # the allowance on one node group alone
    **{group: (("delay",), ("--at", f"{group}={CWIRE}")) for group in ("cwirep", "cwirexy", "cwirem", "cwirez")},
    # supply sweeps, the bias source's supply following VDD or held at 1.8 V
    "low": (("delay",), ("--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in LOW_SUPPLIES))),
    "held": (("delay",), ("--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in LOW_SUPPLIES), "--at", "vsource=1.8")),
}
# the supply bench prints iactive_ua four times at each corner, in this order
CURRENT_CASES = ("INP at INN + 50 mV", "INP at INN - 50 mV", "INP at 0.4 V", "INP at 1.4 V")
EDGES = ("tpd_rise_ns", "tpd_fall_ns")

_FOLDER = re.compile(r"(?P<corner>[a-z]+_(?:cold|hot))(?P<params>(?:_[a-z]+_[^_]+)*?)(?:_sample_(?P<sample>\d+))?")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    params: tuple
    sample: int
    figures: dict  # name -> list of float, None where the bench printed 'failed'

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        return None


@dataclass(frozen=True)
class Worst:
    value: float
    where: str


def parse_log(text, names):
    """The values printed under each name, as 'name = value' lines; None for 'failed'."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match or match[1] not in found:
            continue
        word = match[2]
        if word == "failed":
            found[match[1]].append(None)
        elif _NUMBER.fullmatch(word):
            found[match[1]].append(float(word))
        else:
            raise StudyError(f"'{line.strip()}' is neither a number nor 'failed'")
    return found


def parse_folder(name):
    match = _FOLDER.fullmatch(name)
    if not match:
        raise StudyError(f"run folder {name!r} names no corner")
    params = tuple((key, _param_value(value)) for key, value in re.findall(r"_([a-z]+)_([^_]+)", match["params"]))
    return match["corner"], params, int(match["sample"] or 0)


def _param_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale and _NUMBER.fullmatch(text[:-1]):
        return float(text[:-1]) * scale[text[-1]]
    if _NUMBER.fullmatch(text):
        return float(text)
    raise StudyError(f"parameter value {text!r} is not a number")


def read_runs(run_dir, bench, names):
    """Every run of one bench under run_dir/spec/BENCH; each must print every name."""
    folder = Path(run_dir) / "spec" / bench
    if not folder.is_dir():
        raise StudyError(f"{folder}: no runs of bench {bench}")
    runs = []
    for place in sorted(folder.iterdir()):
        if not place.is_dir():
            continue
        log = place / "run.log"
        if not log.is_file():
            raise StudyError(f"{log}: no such file")
        corner, params, sample = parse_folder(place.name)
        figures = parse_log(log.read_text(errors="replace"), names)
        empty = [name for name, values in figures.items() if not values]
        if empty:
            raise StudyError(f"{log} prints no {', '.join(empty)}")
        runs.append(Run(corner, params, sample, figures))
    if not runs:
        raise StudyError(f"{folder}: no runs of bench {bench}")
    return runs


def greatest(pairs):
    """The greatest of (value, where) pairs; a None value (no edge) is worse than any number."""
    pairs = list(pairs)
    if not pairs:
        raise StudyError("no values to pick the greatest from")
    missing = [where for value, where in pairs if value is None]
    if missing:
        return Worst(math.inf, ", ".join(missing))
    value, where = max(pairs, key=lambda pair: pair[0])
    return Worst(value, where)


def least(pairs):
    pairs = list(pairs)
    if not pairs or any(value is None for value, _ in pairs):
        raise StudyError("a value is missing where the least is picked")
    value, where = min(pairs, key=lambda pair: pair[0])
    return Worst(value, where)


def worst_delay(runs):
    return greatest((value, f"{run.corner} {edge[4:-3]}")
                    for run in runs if not run.sample for edge in EDGES for value in run.figures[edge])


def currents(runs):
    """The greatest active current in each of the supply bench's four cases, over the corners."""
    result = {}
    for index, case in enumerate(CURRENT_CASES):
        pairs = []
        for run in runs:
            values = run.figures["iactive_ua"]
            if len(values) != len(CURRENT_CASES):
                raise StudyError(f"supply at {run.corner} printed {len(values)} active currents, not {len(CURRENT_CASES)}")
            pairs.append((values[index], run.corner))
        result[case] = greatest(pairs)
    return result


@dataclass(frozen=True)
class Mismatch:
    samples: int
    offset_3sigma: float
    vh_mean: float
    vh_sigma: float
    vh_least: float
    vh_greatest: float


def _mean_sigma(values):
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def mismatch(runs, corner):
    """Offset abs(mean) + 3 sigma and the hysteresis spread over the samples at one corner."""
    chosen = [run for run in runs if run.sample and run.corner == corner]
    offsets, hysteresis = [], []
    for run in chosen:
        for name, into in (("offset_mv", offsets), ("hyst_mv", hysteresis)):
            values = run.figures[name]
            if len(values) != 1 or values[0] is None:
                raise StudyError(f"ramp at {corner} sample {run.sample} printed {name} {values}")
            into.append(values[0])
    mean, sigma = _mean_sigma(offsets)
    vh_mean, vh_sigma = _mean_sigma(hysteresis)
    return Mismatch(len(chosen), abs(mean) + 3 * sigma, vh_mean, vh_sigma, min(hysteresis), max(hysteresis))


def switches(run, within_ns=SWITCH_WITHIN_NS):
    """Both edges at 50 mV overdrive came within the window."""
    values = [value for edge in EDGES for value in run.figures[edge]]
    return all(value is not None and value <= within_ns for value in values)


def lowest_switching_supply(runs, within_ns=SWITCH_WITHIN_NS):
    # vdd is None where the sweep's highest step already fails at some corner
    by_vdd = {}
    for run in runs:
        vdd = run.param("vdd")
        if vdd is None:
            raise StudyError(f"delay run at {run.corner} names no vdd")
        by_vdd.setdefault(round(vdd, 4), {})[run.corner] = switches(run, within_ns)
    corners = set().union(*by_vdd.values())
    lowest, failing = None, ()
    for vdd in sorted(by_vdd, reverse=True):
        if set(by_vdd[vdd]) != corners:
            raise StudyError(f"the sweep at {vdd:g} V lacks corners {sorted(corners - set(by_vdd[vdd]))}")
        failing = tuple(sorted(corner for corner, ok in by_vdd[vdd].items() if not ok))
        if failing:
            return lowest, (vdd, failing)
        lowest = vdd
    return lowest, ()


@dataclass
class Figures:
    delay: Worst
    currents: dict
    disabled: Worst
    wakeup: Worst
    false_fire: Worst
    hysteresis: tuple
    mismatch: dict


def figures(run_dir):
    delay = read_runs(run_dir, "delay", EDGES)
    ramp = read_runs(run_dir, "ramp", ("offset_mv", "hyst_mv"))
    supply = read_runs(run_dir, "supply", ("iactive_ua", "idisabled_na"))
    wake = read_runs(run_dir, "wakeup", ("twake_ns", "false_fire_v"))
    corners = [run for run in ramp if not run.sample]
    return Figures(
        delay=worst_delay(delay),
        currents=currents(supply),
        disabled=greatest((value, run.corner) for run in supply for value in run.figures["idisabled_na"]),
        wakeup=greatest((value, run.corner) for run in wake for value in run.figures["twake_ns"]),
        false_fire=greatest((value, run.corner) for run in wake for value in run.figures["false_fire_v"]),
        hysteresis=(least((run.figures["hyst_mv"][0], run.corner) for run in corners),
                    greatest((run.figures["hyst_mv"][0], run.corner) for run in corners)),
        mismatch={corner: mismatch(ramp, corner) for corner in ("tt_cold", "tt_hot")},
    )


def _ns(worst):
    return f"fails at {worst.where}" if math.isinf(worst.value) else f"{worst.value:.2f} ({worst.where})"


def at_supply(runs, vdd):
    chosen = [run for run in runs if run.param("vdd") is not None and abs(run.param("vdd") - vdd) < 1e-6]
    if not chosen:
        raise StudyError(f"no delay run at {vdd:g} V")
    return chosen


def _lowest(runs):
    lowest, next_step = lowest_switching_supply(runs)
    if lowest is None:
        return f"none; at {next_step[0]:g} V {', '.join(next_step[1])} fail"
    below = f"; at {next_step[0]:g} V {', '.join(next_step[1])} fail" if next_step else ", the sweep's lowest step"
    return f"{lowest:g} V{below}"


def row_lines(text):
    """signoff's own verdict on each row, as its lines that start with 'row '."""
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    if not rows:
        raise StudyError("the signoff sim output holds no row lines")
    return rows


def summary(point_dir):
    point_dir = Path(point_dir)
    base, wired = figures(point_dir / "base"), figures(point_dir / "wired")
    low = read_runs(point_dir / "low", "delay", EDGES + ("ibias_ua", "vibias_v"))
    held = read_runs(point_dir / "held", "delay", EDGES + ("ibias_ua", "vibias_v"))
    lines = [f"delay, worst over the corners (ns): {_ns(base.delay)}",
             f"delay with {CWIRE}F on each inner node (ns): {_ns(wired.delay)}"]
    wiring = read_runs(point_dir / "wiring", "delay", EDGES)
    for cwire in (1e-15, 1.5e-15, 3e-15):
        chosen = [run for run in wiring if run.param("cwire") is not None and math.isclose(run.param("cwire"), cwire)]
        if not chosen:
            raise StudyError(f"{point_dir / 'wiring'}: no run with cwire = {cwire:g}")
        lines.append(f"delay with {cwire * 1e15:g}fF on each inner node (ns): {_ns(worst_delay(chosen))}")
    for group, nodes in (("cwirep", "P1 and P2"), ("cwirexy", "X and Y"), ("cwirem", "M"), ("cwirez", "Z and ZB")):
        lines.append(f"delay with {CWIRE}F on {nodes} alone (ns): "
                     f"{_ns(worst_delay(read_runs(point_dir / group, 'delay', EDGES)))}")
    for case, worst in base.currents.items():
        lines.append(f"active current, {case} (uA): {worst.value:.2f} ({worst.where})")
    lines.append(f"disabled current (nA): {base.disabled.value:.2f} ({base.disabled.where})")
    lines.append(f"wake-up (ns): {_ns(base.wakeup)}; highest OUT after re-enable {base.false_fire.value * 1e6:.0f} uV")
    low_h, high_h = base.hysteresis
    lines.append(f"hysteresis over the corners (mV): {low_h.value:.2f} ({low_h.where}) to {high_h.value:.2f} ({high_h.where})")
    for name, data in (("1.8 V", base), (f"1.8 V with {CWIRE}F", wired)):
        for corner, m in data.mismatch.items():
            lines.append(f"{corner}, {m.samples} samples, {name}: offset abs(mean) + 3 sigma {m.offset_3sigma:.2f} mV; "
                         f"VH mean {m.vh_mean:.2f}, sigma {m.vh_sigma:.2f}, least {m.vh_least:.2f}, greatest {m.vh_greatest:.2f} mV")
    cold, hot = base.mismatch["tt_cold"], base.mismatch["tt_hot"]
    lines.append(f"VH - 3.5 sigma at tt_cold {cold.vh_mean - 3.5 * cold.vh_sigma:.2f} mV; "
                 f"VH + 3.5 sigma at tt_hot {hot.vh_mean + 3.5 * hot.vh_sigma:.2f} mV")
    at_162 = at_supply(low, 1.62)
    source = least((value, run.corner) for run in at_162 for value in run.figures["ibias_ua"])
    lines.append(f"delay at 1.62 V (ns): {_ns(worst_delay(at_162))}; least IBIAS {source.value:.3f} uA ({source.where})")
    held_162 = at_supply(held, 1.62)
    source = least((value, run.corner) for run in held_162 for value in run.figures["ibias_ua"])
    lines.append(f"delay at 1.62 V, bias source at 1.8 V (ns): {_ns(worst_delay(held_162))}; "
                 f"least IBIAS {source.value:.3f} uA ({source.where})")
    lines.append(f"lowest supply switching within {SWITCH_WITHIN_NS:g} ns at every corner: {_lowest(low)}")
    lines.append(f"the same with the bias source at 1.8 V: {_lowest(held)}")
    for name in ("base", "wired"):
        output = point_dir / f"{name}.txt"
        if not output.is_file():
            raise StudyError(f"{output}: no such file")
        rows = row_lines(output.read_text())
        missed = [row for row in rows if ", met on the schematic" not in row]
        lines.append(f"signoff rows, {name}: {len(rows) - len(missed)} of {len(rows)} met" +
                     "".join(f"; {row}" for row in missed))
    return lines


def netlist(point, out=OUT):
    folder = Path(out) / point
    schematic = FiringComparator(point=point).write_schematic(folder / "firing_comparator.sch")
    return run_xschem(schematic, folder / "netlist")


def _sim(folder, name, benches, extra, cores):
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "-D", f"netlist={folder / 'netlist'}",
               "-j", str(cores), "--out", str(folder / name), *extra]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.txt").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # 1 is a row missed at some corner or supply, which the summary reads from the logs
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}; see {folder / name}.txt")


def run(point, cores, out=OUT):
    folder = Path(out) / point
    netlist(point, out)
    for name, (benches, extra) in RUNS.items():
        _sim(folder, name, benches, extra, cores)


def draws(point, seeds, cores, out=OUT):
    folder = Path(out) / point
    if not (folder / "netlist" / "firing_comparator.spice").is_file():
        raise StudyError(f"{folder / 'netlist'}: no netlist; run the point first")
    lines = []
    pooled = [run for run in read_runs(folder / "base", "ramp", ("offset_mv", "hyst_mv")) if run.sample]
    for seed in seeds:
        _sim(folder, f"seed{seed}", ("ramp",), ("--seed", str(seed)), cores)
        ramp = read_runs(folder / f"seed{seed}", "ramp", ("offset_mv", "hyst_mv"))
        pooled += [run for run in ramp if run.sample]
        lines += _mismatch_lines(f"seed {seed}", ramp)
    return lines + _mismatch_lines(f"pooled with the base run's draw", pooled)


def _mismatch_lines(name, runs):
    lines = []
    for corner in ("tt_cold", "tt_hot"):
        m = mismatch(runs, corner)
        lines.append(f"{name}, {corner}, {m.samples} samples: offset abs(mean) + 3 sigma {m.offset_3sigma:.2f} mV; "
                     f"VH mean {m.vh_mean:.2f}, sigma {m.vh_sigma:.2f}, least {m.vh_least:.2f}, greatest {m.vh_greatest:.2f} mV; "
                     f"VH {'-' if corner == 'tt_cold' else '+'} 3.5 sigma "
                     f"{m.vh_mean + (-3.5 if corner == 'tt_cold' else 3.5) * m.vh_sigma:.2f} mV")
    return lines


def _seeds(text):
    try:
        return [int(seed) for seed in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of whole numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.study.trade")
    parser.add_argument("action", choices=("run", "summary", "draws"))
    parser.add_argument("points", nargs="+", help=f"named points: {', '.join(sizes.POINTS)}")
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--seeds", default="2,3,4", type=_seeds, help="draws for the draws action, with commas")
    args = parser.parse_args(argv)
    try:
        for point in args.points:
            sizes.point_named(point)
        if args.action == "draws":
            for point in args.points:
                for line in draws(point, args.seeds, args.j, args.out):
                    print(f"{point} {line}")
            return 0
        for point in args.points:
            if args.action == "run":
                run(point, args.j, args.out)
            print(f"point {point}")
            for line in summary(Path(args.out) / point):
                print(f"  {line}")
    except (StudyError, sizes.SizingError) as error:
        print(f"trade: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
