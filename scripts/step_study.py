#!/usr/bin/env python3
# cedwake transient step study
import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/cedwake.toml"
REFERENCE_NS = 5
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
DECK_STEP = re.compile(r"^(\s*tran\s+)([0-9.]+)n(\s)", re.MULTILINE)
SCRIPT_STEP = re.compile(r"^STEP_NS = [0-9.]+$", re.MULTILINE)
SHARE = 0.002
MARGIN_SHARE = 0.1
# Figures that count events, which must agree within one count
COUNTS = ("clean_cycles", "settle_edges", "qualified_cycles", "bad_pulses", "code")
# Tree parts that a run needs, copied into each run's own folder
PARTS = ("benches", "scripts", "spice", "signoff", "model", "rtl", "layout", "Makefile")
TABLE_START = "<!-- The step table is written by scripts/step_study.py (make step-study). Do not edit it by hand. -->"
TABLE_END = "<!-- End of the step table. -->"


class StudyError(Exception):
    pass


def progress(text):
    print(f"step-study: {text}", file=sys.stderr, flush=True)


def load_config(path):
    """Benches and rows of a configuration with its included files."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for included in config.get("include", []):
        with open(os.path.join(ROOT, included), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return benches, rows


def judged(rows, bench):
    """Figures of a bench that rows judge, each with its limits and the corners where it is judged."""
    figures = {}
    for row in rows:
        name, _, figure = row["figure"].partition(".")
        if name != bench or row.get("stretch"):
            continue
        entry = figures.setdefault(figure, {"min": None, "max": None, "corners": set()})
        for bound in ("min", "max"):
            if bound in row:
                value = row[bound]
                old = entry[bound]
                entry[bound] = value if old is None else (max(old, value) if bound == "min" else min(old, value))
        entry["corners"].update(row.get("corners", CORNERS))
    return figures


def tolerance(figure, value, limits):
    """Smaller of a tenth of the margin and 0.2% of the value; one count for a count."""
    if figure in COUNTS:
        return 1.0
    margins = [abs(value - limits[bound]) for bound in ("min", "max") if limits[bound] is not None]
    allowed = SHARE * abs(value)
    if margins:
        allowed = min(allowed, MARGIN_SHARE * min(margins))
    return allowed


def set_step(folder, bench, step):
    """Write a step (ns) into the bench's own deck or script in a copied tree."""
    if "deck" in bench:
        path, pattern = os.path.join(folder, bench["deck"]), DECK_STEP
        replace = lambda match: f"{match.group(1)}{step:g}n{match.group(3)}"  # noqa: E731
    else:
        script = next((word for word in bench["command"].split() if word.endswith(".py")), None)
        if script is None:
            raise StudyError(f"{bench['name']}: no Python script in its command")
        path, pattern = os.path.join(folder, script), SCRIPT_STEP
        replace = lambda match: f"STEP_NS = {step:g}"  # noqa: E731
    with open(path) as handle:
        text = handle.read()
    text, count = pattern.subn(replace, text)
    if count == 0:
        raise StudyError(f"{path}: no transient step to set")
    with open(path, "w") as handle:
        handle.write(text)


def copy_tree(folder):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(os.path.join(folder, "build", "gds"))
    for part in PARTS:
        source = os.path.join(ROOT, part)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(folder, part), ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder)
    gds = os.path.join(ROOT, "build", "gds", "cw_core.gds")
    if not os.path.isfile(gds):
        raise StudyError("build/gds/cw_core.gds is missing: run make layout first")
    shutil.copy2(gds, os.path.join(folder, "build", "gds"))


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_one(out, bench, step, corner):
    """One bench at one corner and one step, in its own copied tree. Returns figures and wall seconds."""
    folder = os.path.join(out, f"{bench['name']}_{step:g}ns_{corner}")
    copy_tree(folder)
    set_step(folder, bench, step)
    progress(f"{bench['name']} at {corner}, {step:g} ns")
    started = time.monotonic()
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        status = subprocess.run(["signoff", "sim", CONFIG, bench["name"], "--corner", corner, "--samples", "0"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - started
    run = os.path.join(folder, "build", "signoff", f"cedwake.sim.{bench['name']}", "spec", bench["name"], corner)
    log = os.path.join(run, "post.log" if "deck" in bench else "run.log")
    figures = read_figures(log) if os.path.isfile(log) else {}
    if status != 0 or not figures:
        progress(f"{bench['name']} at {corner}, {step:g} ns: no figures (exit {status}), see {folder}/sim.log")
    return {"bench": bench["name"], "step": step, "corner": corner, "seconds": seconds, "figures": figures}


def compare(results, rows):
    """Each bench's worst share of its tolerance at each step, and the largest step whose figures all agree."""
    reference = {(each["bench"], each["corner"]): each["figures"] for each in results if each["step"] == REFERENCE_NS}
    verdicts = []
    for each in results:
        if each["step"] == REFERENCE_NS:
            continue
        limits = judged(rows, each["bench"])
        base = reference.get((each["bench"], each["corner"]))
        worst, figure_at = None, ""
        for figure, entry in limits.items():
            if each["corner"] not in entry["corners"]:
                continue
            if not base or figure not in base or figure not in each["figures"]:
                worst, figure_at = float("inf"), f"{figure} missing"
                break
            share = abs(each["figures"][figure] - base[figure]) / tolerance(figure, base[figure], entry)
            if worst is None or share > worst:
                worst, figure_at = share, figure
        verdicts.append({**each, "share": worst, "worst_figure": figure_at})
    return verdicts


def table(results, verdicts, rows):
    lines = [TABLE_START, "",
             "| bench | corner | step | seconds | worst figure | its change over its tolerance | agrees |",
             "|---|---|---|---|---|---|---|"]
    for each in sorted(results, key=lambda item: (item["bench"], CORNERS.index(item["corner"]), item["step"])):
        verdict = next((v for v in verdicts if v["bench"] == each["bench"] and v["corner"] == each["corner"]
                        and v["step"] == each["step"]), None)
        if verdict is None:
            cells = ["(reference)", "", ""]
        elif verdict["share"] is None:
            cells = ["(no row here)", "", ""]
        else:
            share = verdict["share"]
            cells = [verdict["worst_figure"], "inf" if share == float("inf") else f"{share:.2f}",
                     "yes" if share <= 1.0 else "no"]
        lines.append(f"| {each['bench']} | {each['corner']} | {each['step']:g} ns | {each['seconds']:.0f} | "
                     + " | ".join(cells) + " |")
    lines += ["", TABLE_END]
    return "\n".join(lines)


def write_table(path, text):
    full = os.path.join(ROOT, path)
    with open(full) as handle:
        old = handle.read()
    if old.count(TABLE_START) != 1 or old.count(TABLE_END) != 1:
        raise StudyError(f"{path} needs one pair of step-table markers")
    new = old[:old.index(TABLE_START)] + text + old[old.index(TABLE_END) + len(TABLE_END):]
    with open(full, "w") as handle:
        handle.write(new)


def main():
    parser = argparse.ArgumentParser(description="Run benches at several transient steps against the 5 ns run")
    parser.add_argument("--bench", action="append", required=True, help="bench name; repeat for more")
    parser.add_argument("--steps", default="10,20,50", help="steps (ns) to try beside the 5 ns reference")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/steps")
    parser.add_argument("--csv", default="build/steps/steps.csv", help="results, appended to across runs")
    args = parser.parse_args()

    benches, rows = load_config(CONFIG)
    steps = [REFERENCE_NS] + [float(each) for each in args.steps.split(",") if float(each) != REFERENCE_NS]
    jobs = []
    for name in args.bench:
        if name not in benches:
            raise StudyError(f"{name}: no such bench in {CONFIG}")
        corners = set().union(*(entry["corners"] for entry in judged(rows, name).values())) or {"tt"}
        for corner in args.corners.split(","):
            if corner in corners:
                jobs += [(benches[name], step, corner) for step in steps]
    out = os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(out, *job), jobs))

    # Append to the results file, one line a figure
    path = os.path.join(ROOT, args.csv)
    new = not os.path.isfile(path)
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(["bench", "corner", "step_ns", "seconds", "figure", "value"])
        for each in results:
            for figure, value in (each["figures"] or {"(none)": float("nan")}).items():
                writer.writerow([each["bench"], each["corner"], each["step"], f"{each['seconds']:.1f}", figure,
                                 repr(value)])
    for line in table(results, compare(results, rows), rows).splitlines()[2:-2]:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"step-study: {error}", file=sys.stderr)
        sys.exit(1)
