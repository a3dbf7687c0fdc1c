import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from cumulatecells.checks.crossing import CrossingError, crossings, first_crossing, read_raw

NODES = ("spike", "vmem", "en", "vdd", "isupply")
IDLE = (0.9e-6, 1.1e-6)
RATES = ("10n", "100n", "1u")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"FAIL spikes: {message}\n")


def label(node):
    return node if node == "isupply" else f"v({node})"


def load(folder, name):
    """The five vectors of a raw file, checked for a time axis that rises and a supply that is up."""
    path = Path(folder) / name
    waves = read_raw(path)

    # ngspice writes a let vector of current type as i(name)
    if "i(isupply)" in waves and "isupply" not in waves:
        waves["isupply"] = waves.pop("i(isupply)")

    missing = [label(node) for node in NODES if node not in waves]
    if missing:
        raise CrossingError(f"{path}: no vector {', '.join(missing)}")
    stalled = np.flatnonzero(np.diff(waves["time"]) <= 0)
    if len(stalled):
        raise CrossingError(f"{path}: time does not increase at point {stalled[0] + 1}")
    if waves["vdd"][-1] <= 0:
        raise CrossingError(f"{path}: v(vdd) is {waves['vdd'][-1]:g} V at the last point")
    return waves


def half(waves):
    # the supply at the end of the run, as a deck may ramp VDD up from 0 V at its start
    return waves["vdd"][-1] / 2


def rising_edges(waves, skip, guard=0.0):
    # an edge in the last guard seconds is left out, so a spike that the run's end cuts is not read
    rises = crossings(waves["time"], waves["spike"], half(waves), "rise")
    return rises[(rises >= skip) & (rises <= waves["time"][-1] - guard)]


def falling_edge(waves, rise):
    return first_crossing(waves["time"], waves["spike"], half(waves), "fall", after=rise)


def at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def integral(waves, values, start, stop):
    """Trapezoidal integral of values over [start, stop] on the simulator's own points."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(span)) / 2)


def rate_khz(rises):
    if len(rises) < 2:
        return 0.0
    return (len(rises) - 1) / (rises[-1] - rises[0]) / 1e3


def widths_ns(waves, rises):
    widths = []
    for rise in rises:
        fall = falling_edge(waves, rise)
        widths.append(((waves["time"][-1] if fall is None else fall) - rise) * 1e9)
    return widths


def energy_pj(waves, rises):
    if len(rises) < 2:
        return None
    power = waves["vdd"] * waves["isupply"]
    return integral(waves, power, rises[0], rises[-1]) / (len(rises) - 1) * 1e12


def reset_levels_mv(waves, rises):
    levels = []
    for rise in rises:
        fall = falling_edge(waves, rise)
        levels.append(1e3 * (waves["vmem"][-1] if fall is None else at(waves, "vmem", fall)))
    return levels


def idle_current_na(waves, fall):
    """Time-weighted mean of isupply over the idle window after a spike, cut short where the data ends."""
    start, stop = fall + IDLE[0], min(fall + IDLE[1], waves["time"][-1])
    if stop <= start:
        return waves["isupply"][-1] * 1e9
    return integral(waves, waves["isupply"], start, stop) / (stop - start) * 1e9


# benches

def rate100(folder, skip, guard=0.0):
    waves = load(folder, "rate100.raw")
    rises = rising_edges(waves, skip, guard)
    figures = [("f_khz", rate_khz(rises))]
    figures += [("spike_ns", width) for width in widths_ns(waves, rises)]
    figures.append(("energy_pj", energy_pj(waves, rises)))
    return figures


def leak50(folder, skip, guard=0.0):
    return [("f_khz", rate_khz(rising_edges(load(folder, "leak50.raw"), skip, guard)))]


def rate(folder, skip, guard=0.0):
    runs = {current: load(folder, f"rate_{current}.raw") for current in RATES}
    edges = {current: rising_edges(waves, skip, guard) for current, waves in runs.items()}
    rates = {current: rate_khz(rises) for current, rises in edges.items()}
    figures = [(f"rate_{current}_khz", rates[current]) for current in RATES]

    for name, current in (("ratio_1u", "1u"), ("ratio_10n", "10n")):
        figures.append((name, rates[current] / rates["100n"] if rates["100n"] else None))

    levels = reset_levels_mv(runs["1u"], edges["1u"])
    # with no spike to read, VMEM at the end of the 1 uA run stands in, which a working reset never leaves high
    figures += [("vreset_mv", level) for level in levels] or [("vreset_mv", 1e3 * runs["1u"]["vmem"][-1])]
    return figures


def leak(folder, skip, guard=0.0):
    return [("spikes_below", len(rising_edges(load(folder, "leak.raw"), skip, guard)))]


def _unread(bench, guard):
    if guard:
        raise CrossingError(f"{bench} counts no spike train, so --guard means nothing to it")


def hold(folder, skip, guard=0.0):
    _unread("hold", guard)
    droop = load(folder, "hold_droop.raw")
    after = np.flatnonzero(droop["time"] >= skip)
    if not len(after):
        raise CrossingError(f"{Path(folder) / 'hold_droop.raw'}: no point at or after {skip:g} s")
    figures = [("droop_mv", 1e3 * abs(droop["vmem"][-1] - droop["vmem"][after[0]]))]

    cut = load(folder, "hold_cut.raw")
    rises = rising_edges(cut, -math.inf)
    if not len(rises):
        return figures + [(name, None) for name in
                          ("cut_spike_vreset_mv", "cut_spike_ns", "cut_idle_na")]
    fall = falling_edge(cut, rises[0])
    end = cut["time"][-1]
    figures.append(("cut_spike_vreset_mv", 1e3 * (cut["vmem"][-1] if fall is None else at(cut, "vmem", fall))))
    figures.append(("cut_spike_ns", ((end if fall is None else fall) - rises[0]) * 1e9))
    figures.append(("cut_idle_na", None if fall is None else idle_current_na(cut, fall)))
    return figures


def wakeup(folder, skip, guard=0.0):
    _unread("wakeup", guard)
    if skip:
        raise CrossingError("wakeup times the first spike after EN rises, so --skip means nothing to it")
    waves = load(folder, "wakeup.raw")
    enable = first_crossing(waves["time"], waves["en"], half(waves), "rise")
    if enable is None:
        raise CrossingError(f"{Path(folder) / 'wakeup.raw'}: v(en) never rises through half of v(vdd)")
    spike = first_crossing(waves["time"], waves["spike"], half(waves), "rise", after=enable)
    return [("twake_ns", ((waves["time"][-1] if spike is None else spike) - enable) * 1e9)]


BENCHES = {"rate100": rate100, "leak50": leak50, "rate": rate, "leak": leak, "hold": hold, "wakeup": wakeup}


def shown(value):
    if value is None:
        return "failed"
    if isinstance(value, int):
        return str(value)
    # adding 0.0 keeps a rounded -0.0 from printing as -0
    return f"{value + 0.0:.7g}"


def main(argv=None):
    parser = Parser(prog="python3 -m cumulatecells.checks.spikes")
    parser.add_argument("bench", metavar="BENCH", help=", ".join(BENCHES))
    parser.add_argument("--folder", metavar="DIR", help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--skip", type=float, default=0.0, metavar="SECONDS",
                        help="count rising edges from this time on (default 0)")
    parser.add_argument("--guard", type=float, default=0.0, metavar="SECONDS",
                        help="leave out rising edges in the last SECONDS of the run (default 0)")
    args = parser.parse_args(argv)
    try:
        if args.bench not in BENCHES:
            raise CrossingError(f"unknown bench {args.bench!r}, not one of {', '.join(BENCHES)}")
        if not math.isfinite(args.skip):
            raise CrossingError(f"--skip is {args.skip}")
        if not math.isfinite(args.guard) or args.guard < 0:
            raise CrossingError(f"--guard is {args.guard}")
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CrossingError("no --folder given and SIGNOFF_DIR is not set")
        figures = BENCHES[args.bench](folder, args.skip, args.guard)
        for name, value in figures:
            if value is not None and not math.isfinite(value):
                raise CrossingError(f"{name} came out as {value}")
    except CrossingError as error:
        print(f"FAIL spikes: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {shown(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
