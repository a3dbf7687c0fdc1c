import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from cumulatecells.checks.crossing import CrossingError, deck_figures, read_post

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/firing_comparator.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MC_CORNERS = ("tt_cold", "tt_hot")
MC_FIGURES = {"offset_mv": "offset", "hyst_mv": "hysteresis"}
DECK = ("offset_mv", "hyst_mv")
POST = ("xf_trip_up_diff_mv", "xf_trip_dn_diff_mv")
# signoff's 3-sigma row and this script's must agree to this, in mV
AGREE = 0.01


class CharacteriseError(Exception):
    pass


def specification(root=ROOT):
    # the corners, the rows and the benches that the rows read
    config = tomllib.loads((Path(root) / CONFIG).read_text())
    limits = tomllib.loads((Path(root) / config["include"]).read_text())
    rows = limits["spec"] + config.get("spec", [])
    read = {row["figure"].split(".")[0] for row in rows}
    return {"corners": limits["corner"] + config.get("corner", []),
            "benches": [bench["name"] for bench in config["bench"] if bench["name"] in read], "rows": rows}


def processes(text):
    chosen = list(dict.fromkeys(re.split(r"[\s,]+", str(text).strip())))
    if chosen == [""]:
        raise CharacteriseError(f"CORNERS is empty; give processes from {' '.join(PROCESSES)}")
    unknown = [name for name in chosen if name not in PROCESSES]
    if unknown:
        raise CharacteriseError(f"CORNERS names {' '.join(unknown)}, which is no process; "
                                f"the processes are {' '.join(PROCESSES)}")
    return chosen


def corners_of(chosen, spec):
    return [corner["name"] for name in chosen for corner in spec["corners"] if corner["process"] == name]


def sample_count(text):
    if not re.fullmatch(r"\s*[0-9]+\s*", str(text)) or int(text) < 1:
        raise CharacteriseError(f"N = {text!r} is not a positive whole number")
    return int(text)


def provenance(root, command):
    # the commit that made a run, marked where the tree held changes beyond it
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None
    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        commit = "no git commit"
    elif git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return {"commit": commit, "command": command}


def _signoff(words, root, log):
    result = subprocess.run(["signoff", *words], cwd=root, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    return result


# make sim

def sim(chosen, schematic, jobs, out, command, root=ROOT):
    spec = specification(root)
    corners = corners_of(chosen, spec)
    runs = [(bench, corner) for bench in spec["benches"] for corner in corners]
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    record = dict(provenance(root, command), netlist="schematic" if schematic else "layout", corners=corners,
                  benches=spec["benches"])
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")

    def one(bench, corner):
        folder = out / f"{bench}_{corner}"
        words = ["sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
        result = _signoff(words + (["--schematic"] if schematic else []), root, out / f"{bench}_{corner}.log")
        line = next((text for text in result.stdout.splitlines() if text.startswith(f"{bench} {corner}:")), None)
        # signoff sim exits 1 where a binding row misses, which is a figure of the run, not a failure
        missed = result.returncode == 1 and ", missed:" in result.stdout
        if (result.returncode and not missed) or line is None or not (folder / "spec" / "values.csv").is_file():
            return False, f"{bench} {corner}: failed, see {out / f'{bench}_{corner}.log'}"
        return True, line + (" (a binding row missed)" if missed else "")

    failed = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, bench, corner) for bench, corner in runs]
        for done, future in enumerate(as_completed(futures), 1):
            passed, line = future.result()
            failed += not passed
            print(f"[{done} done, {len(runs) - done} left] {line}", flush=True)
    print(f"{len(runs) - failed} of {len(runs)} runs in {out}")
    return failed == 0


# make mc

def read_samples(base, count):
    found = {}
    for corner in MC_CORNERS:
        found[corner] = []
        for index in range(1, count + 1):
            folder = Path(base) / f"{corner}_sample_{index}"
            try:
                figures = deck_figures(folder / "run.log", DECK)
                figures.update(read_post(folder / "post.log", POST))
            except CrossingError as error:
                raise CharacteriseError(str(error)) from None
            found[corner].append(figures)
    return found


def _gamma_p(a, x):
    # the regularised lower incomplete gamma function: a series below a + 1, a continued fraction above
    if x <= 0:
        return 0.0
    lead = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for step in range(1, 1000):
            term *= x / (a + step)
            total += term
            if term < total * 1e-15:
                break
        return total * lead
    b, c, d = x + 1 - a, 1e300, 1 / (x + 1 - a)
    h = d
    for step in range(1, 1000):
        an = -step * (step - a)
        b += 2
        d = 1 / (an * d + b)
        c = b + an / c
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - lead * h


def chi2_quantile(p, freedom):
    # the point below which a chi-square variable of that freedom falls with probability p, by bisection
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 50
    for _ in range(200):
        middle = (low + high) / 2
        if _gamma_p(freedom / 2, middle / 2) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CharacteriseError("the samples hold no figure or one that is not finite")
    found = {"count": int(values.size), "mean": float(values.mean()), "least": float(values.min()),
             "greatest": float(values.max()), "sigma": None, "sigma_95": None}
    if values.size > 1:
        sigma = float(values.std(ddof=1))
        freedom = values.size - 1
        found["sigma"] = sigma
        found["sigma_95"] = [sigma * math.sqrt(freedom / chi2_quantile(0.975, freedom)),
                             sigma * math.sqrt(freedom / chi2_quantile(0.025, freedom))]
        found["mean_3sigma"] = abs(found["mean"]) + 3 * sigma
    return found


def sample_rows(spec):
    # rows that every ramp sample must hold on its own
    return [row for row in spec["rows"] if row.get("samples") and not row.get("statistic")
            and row["figure"].startswith("ramp.")]


def misses(samples, rows):
    found = []
    for corner, runs in samples.items():
        for index, figures in enumerate(runs, 1):
            for row in rows:
                name = row["figure"].split(".", 1)[1]
                if name not in figures:
                    raise CharacteriseError(f"row {row['name']} reads {name}, which no sample log prints")
                value = figures[name]
                if value is None or value < row.get("min", -math.inf) or value > row.get("max", math.inf):
                    found.append({"corner": corner, "sample": index, "row": row["name"], "figure": name,
                                  "value": value, "min": row.get("min"), "max": row.get("max")})
    return found


def signoff_offset(values_csv, corner, count):
    # signoff's offset row prints mean - 3 sigma and mean + 3 sigma
    where = f"{corner}, 3sigma of {count} samples"
    with open(values_csv, newline="") as handle:
        bounds = sorted(float(row["value"]) for row in csv.DictReader(handle)
                        if row["row"] == "offset" and row["where"] == where)
    if len(bounds) != 2:
        raise CharacteriseError(f"{values_csv}: {len(bounds)} offset values at {where!r}, not two")
    return bounds


def mc(count, jobs, out, command, root=ROOT):
    out = Path(out).resolve()
    words = ["sim", CONFIG, "ramp", "--samples", str(count), "--corner", ",".join(MC_CORNERS), "-j", str(jobs),
             "--out", str(out)]
    result = _signoff(words, root, out.parent / f"{out.name}.log")
    if result.returncode:
        raise CharacteriseError(f"signoff sim failed, see {out.parent / f'{out.name}.log'}")
    spec = specification(root)
    samples = read_samples(out / "spec" / "ramp", count)
    report = dict(provenance(root, command), samples=count, corners={}, misses=misses(samples, sample_rows(spec)))
    for corner, runs in samples.items():
        report["corners"][corner] = {figure: dict(statistics([run[figure] for run in runs]),
                                                  values=[run[figure] for run in runs]) for figure in MC_FIGURES}
        if count > 1:
            offset = report["corners"][corner]["offset_mv"]
            low, high = signoff_offset(out / "spec" / "values.csv", corner, count)
            own = (offset["mean"] - 3 * offset["sigma"], offset["mean"] + 3 * offset["sigma"])
            if abs(own[0] - low) > AGREE or abs(own[1] - high) > AGREE:
                raise CharacteriseError(f"{corner}: mean -/+ 3 sigma of the offset is {own[0]:.4f} / {own[1]:.4f} mV "
                                        f"here and {low:.4f} / {high:.4f} mV in signoff's row")
            offset["signoff_3sigma"] = [low, high]
    (out / "mc.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def _mv(value):
    return "none" if value is None else f"{value:.3f}"


def report_lines(report):
    lines = [f"{report['samples']} samples at {', '.join(report['corners'])}, commit {report['commit']}"]
    for corner, figures in report["corners"].items():
        lines.append(f"{corner}:")
        for figure, label in MC_FIGURES.items():
            found = figures[figure]
            interval = found["sigma_95"]
            line = (f"  {label:10} mean {_mv(found['mean'])} mV, sigma {_mv(found['sigma'])} mV"
                    + (f" (95%: {interval[0]:.3f} to {interval[1]:.3f})" if interval else " (one sample)")
                    + f", least {_mv(found['least'])}, greatest {_mv(found['greatest'])}")
            if figure == "offset_mv" and found["sigma"] is not None:
                line += f", abs(mean) + 3 sigma {found['mean_3sigma']:.3f} mV"
            lines.append(line)
    lines.append("samples that miss a row: " + ("none" if not report["misses"] else ""))
    for miss in report["misses"]:
        bounds = " to ".join(_mv(bound) if bound is not None else "any" for bound in (miss["min"], miss["max"]))
        lines.append(f"  {miss['corner']} sample {miss['sample']}: {miss['row']} {miss['figure']} = "
                     f"{_mv(miss['value'])} ({bounds})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.firing_comparator.characterise")
    verbs = parser.add_subparsers(dest="verb", required=True)
    check = verbs.add_parser("check", help="refuse a bad CORNERS or N before anything runs")
    check.add_argument("--corners")
    check.add_argument("--samples")
    run = verbs.add_parser("sim", help="every bench at the corners of the processes given")
    run.add_argument("--corners", default=" ".join(PROCESSES))
    run.add_argument("--schematic", action="store_true")
    run.add_argument("-j", "--jobs", type=int, default=1)
    run.add_argument("--out", required=True)
    draw = verbs.add_parser("mc", help="the ramp bench with N mismatch samples at tt_cold and tt_hot")
    draw.add_argument("--samples", required=True)
    draw.add_argument("-j", "--jobs", type=int, default=1)
    draw.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    command = "python -m cumulatecells.blocks.firing_comparator.characterise " + " ".join(
        sys.argv[1:] if argv is None else argv)
    try:
        if args.verb == "check":
            if args.corners is not None:
                processes(args.corners)
            if args.samples is not None:
                sample_count(args.samples)
            return 0
        if args.jobs < 1:
            raise CharacteriseError(f"JOBS = {args.jobs} is not a positive whole number")
        if args.verb == "sim":
            return 0 if sim(processes(args.corners), args.schematic, args.jobs, args.out, command) else 1
        report = mc(sample_count(args.samples), args.jobs, args.out, command)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    print("\n".join(report_lines(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
