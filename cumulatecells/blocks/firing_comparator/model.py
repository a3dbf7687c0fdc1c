import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from cumulatecells.blocks.firing_comparator.characterise import CONFIG, ROOT
from cumulatecells.checks.crossing import CrossingError, crossings, read_raw

TRIP_MV = 1.0
DELAY_SHARE = 0.10
CORNER = "tt_cold"
# an input that moves faster than this, in V/s, steps; between the two it ramps; slower, it holds
STEP_SLOPE = 1e6
RAMP_SLOPE = 1.0
SOURCES = ("views/firing_comparator.sv", "views/firing_comparator_tb.sv")


class ModelError(Exception):
    pass


def read_waves(path):
    try:
        waves = read_raw(path, ("inp", "inn", "en", "out", "vdd"))
    except CrossingError as error:
        raise ModelError(str(error)) from None
    if len(waves["time"]) < 2:
        raise ModelError(f"{path}: fewer than two points")
    return waves


def stimulus(waves):
    # every point of the run, so that the model sees the input that the transistors saw
    rows = zip(waves["time"] * 1e9, waves["inp"], waves["inn"], waves["en"])
    return "".join(f"{at:.6f} {inp:.9f} {inn:.9f} {en:.6f}\n" for at, inp, inn, en in rows)


def events(waves):
    """Each fast change of the input, in time order: (time, kind), kind one of en_rise, en_fall, step."""
    time, half = waves["time"], waves["vdd"][0] / 2
    found = [(float(at), "en_" + sense) for sense in ("rise", "fall") for at in crossings(time, waves["en"], half, sense)]
    difference = waves["inp"] - waves["inn"]
    slope = np.gradient(difference, time)
    for sense in ("rise", "fall"):
        for at in crossings(time, difference, 0.0, sense):
            if abs(np.interp(at, time, slope)) > STEP_SLOPE:
                found.append((float(at), "step"))
    return sorted(found)


def on_ramp(at, waves):
    # the input moves, but slowly, where an edge follows a ramp
    slope = abs(np.interp(at, waves["time"], np.gradient(waves["inp"] - waves["inn"], waves["time"])))
    return RAMP_SLOPE < slope < STEP_SLOPE


def transistor_edges(waves):
    half = waves["vdd"][0] / 2
    found = [(float(at), sense) for sense in ("rise", "fall") for at in crossings(waves["time"], waves["out"], half, sense)]
    return sorted(found)


def read_edges(path):
    """The model's edges from lines "time_ns level", leaving out the first level it takes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    found, level = [], None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            at, now = float(fields[0]) * 1e-9, fields[1]
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: {line[:40]!r} is not a time and a level") from None
        if len(fields) != 2 or now not in ("0", "1", "x", "z"):
            raise ModelError(f"{path}:{number}: {line[:40]!r} is not a time and a level")
        if level in ("0", "1") and now in ("0", "1") and now != level:
            found.append((at, "rise" if now == "1" else "fall"))
        elif level in ("0", "1") and now not in ("0", "1"):
            raise ModelError(f"{path}:{number}: OUT goes to {now}")
        level = now
    return found


def cause(at, changes, waves):
    """What an edge follows: (time, kind), the ramp it lies on or the last fast change before it."""
    if on_ramp(at, waves):
        return at, "ramp"
    before = [change for change in changes if change[0] < at]
    return before[-1] if before else (None, "no change of the input")


def compare(waves, model):
    """Lines that compare each edge, and the failures among them."""
    ours = transistor_edges(waves)
    changes = events(waves)
    lines, failures = [], []
    if [sense for _, sense in ours] != [sense for _, sense in model]:
        failures.append(f"edges differ: the transistors give {' '.join(s for _, s in ours) or 'none'}, "
                        f"the model {' '.join(s for _, s in model) or 'none'}")
        return lines, failures
    for (t_ours, sense), (t_model, _) in zip(ours, model):
        (start, kind), (start_model, kind_model) = cause(t_ours, changes, waves), cause(t_model, changes, waves)
        where = f"{sense} at {t_ours * 1e6:.4f} us after {kind}"
        if kind != kind_model or start is None:
            failures.append(f"{where}: the model's edge at {t_model * 1e6:.4f} us follows {kind_model}")
        elif kind == "ramp":
            trip = [float(np.interp(at, waves["time"], waves["inp"] - waves["inn"])) * 1e3 for at in (t_ours, t_model)]
            gap = trip[1] - trip[0]
            lines.append(f"{where}: trip point {trip[0]:.3f} mV, model {trip[1]:.3f} mV, difference {gap:+.3f} mV")
            if abs(gap) > TRIP_MV:
                failures.append(f"{where}: trip point differs by {gap:+.3f} mV, past {TRIP_MV:g} mV")
        else:
            delay = [(t_ours - start) * 1e9, (t_model - start_model) * 1e9]
            share = delay[1] / delay[0] - 1
            lines.append(f"{where}: delay {delay[0]:.3f} ns, model {delay[1]:.3f} ns, difference {share * 100:+.1f}%")
            if abs(share) > DELAY_SHARE:
                failures.append(f"{where}: delay differs by {share * 100:+.1f}%, past {DELAY_SHARE * 100:g}%")
    return lines, failures


def run(out, root=ROOT):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "signoff.log"
    words = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(out / "run")]
    result = subprocess.run(words, cwd=root, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ModelError(f"signoff sim failed, see {log}")
    waves = read_waves(out / "run" / "spec" / "model" / CORNER / "model.raw")
    (out / "stimulus.txt").write_text(stimulus(waves))
    bench = out / "firing_comparator_tb"
    for command in (["iverilog", "-g2012", "-o", str(bench)] + [str(Path(root) / source) for source in SOURCES],
                    ["vvp", "-n", str(bench), f"+stimulus={out / 'stimulus.txt'}", f"+edges={out / 'edges.txt'}"]):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode:
            raise ModelError(f"{command[0]} failed: {(result.stderr or result.stdout).strip()[:400]}")
    return compare(waves, read_edges(out / "edges.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.firing_comparator.model")
    parser.add_argument("--out", default="build/views/compare")
    args = parser.parse_args(argv)
    try:
        lines, failures = run(args.out)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for failure in failures:
        print(f"model: {failure}")
    if failures:
        print(f"model: {len(failures)} failures at {CORNER}")
    else:
        print(f"model: every one of {len(lines)} edges within {TRIP_MV:g} mV and {DELAY_SHARE * 100:g}% at {CORNER}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
