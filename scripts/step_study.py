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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import read_log_figures as read_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/cedwake.toml"
# Crossings of process, passives, supply and temperature, run outside CI; a step that a bench takes must agree at
# any of them where it was run as well
CROSSINGS = "crossings/crossings.toml"
REFERENCE_NS = 5
CORNERS = ("tt", "ss_cold", "ff_hot")
DECK_STEP = re.compile(r"^(\s*tran\s+)([0-9.]+)n(\s)", re.MULTILINE)
SCRIPT_STEP = re.compile(r"^STEP_NS = [0-9.]+$", re.MULTILINE)
SHARE = 0.002
MARGIN_SHARE = 0.1
# Figures that count events, which must agree within one count
COUNTS = ("clean_cycles", "settle_edges", "qualified_cycles", "bad_pulses", "code")
# Tree parts that a run needs, copied into each run's own folder
PARTS = ("benches", "scripts", "spice", "signoff", "crossings", "model", "rtl", "layout", "Makefile")
TABLE_START = "<!-- The step table is written by scripts/step_study.py (make step-study). Do not edit it by hand. -->"
TABLE_END = "<!-- End of the step table. -->"


class StudyError(Exception):
    pass


def progress(text):
    print(f"step-study: {text}", file=sys.stderr, flush=True)


def load_config(path):
    """Benches and rows of a configuration with its included files."""
    benches, rows, _ = load_config_corners(path)
    return benches, rows


def load_config_corners(path):
    """Benches, rows and corner names of a configuration with its included files."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = [corner["name"] for corner in config.get("corner", [])]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        with open(os.path.join(ROOT, name), "rb") as handle:
            part = tomllib.load(handle)
        rows += part.get("spec", [])
        corners += [corner["name"] for corner in part.get("corner", [])]
    return benches, rows, corners


def judged(rows, bench, default_corners=CORNERS):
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
        entry["corners"].update(row.get("corners", default_corners))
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
        path = os.path.join(folder, script)
        # A script that serves several benches names each bench's step (STEP_NS_DRIFT); others have one STEP_NS
        own = f"STEP_NS_{bench['name'].upper()}"
        with open(path) as handle:
            named = re.search(rf"^{own} = [0-9.]+$", handle.read(), re.MULTILINE)
        pattern = re.compile(rf"^{own} = [0-9.]+$", re.MULTILINE) if named else SCRIPT_STEP
        name = own if named else "STEP_NS"
        replace = lambda match: f"{name} = {step:g}"  # noqa: E731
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


def run_one(out, bench, step, corner, config=CONFIG):
    """One bench at one corner and one step, in its own copied tree. Returns figures and wall seconds."""
    folder = os.path.join(out, f"{bench['name']}_{step:g}ns_{corner}")
    copy_tree(folder)
    set_step(folder, bench, step)
    progress(f"{bench['name']} at {corner}, {step:g} ns")
    started = time.monotonic()
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        status = subprocess.run(["signoff", "sim", config, bench["name"], "--corner", corner, "--samples", "0"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - started
    name = os.path.splitext(os.path.basename(config))[0]
    run = os.path.join(folder, "build", "signoff", f"{name}.sim.{bench['name']}", "spec", bench["name"], corner)
    # A deck prints figures of its own (meas, print) into ngspice's log, and its post script the rest
    logs = ("run.log", "post.log") if "deck" in bench else ("command.log",)
    figures = {}
    for log in logs:
        if os.path.isfile(os.path.join(run, log)):
            figures.update(read_figures(os.path.join(run, log)))
    if not figures:
        progress(f"{bench['name']} at {corner}, {step:g} ns: no figures (exit {status}), see {folder}/sim.log")
    else:
        # signoff sim exits 1 where a row is missed, which is a result like any other here
        progress(f"{bench['name']} at {corner}, {step:g} ns: done in {seconds:.0f} s (exit {status})")
    return {"bench": bench["name"], "step": step, "corner": corner, "seconds": seconds, "figures": figures}


def read_results(path):
    """Results of every study run from the results file, the last run of a bench, corner and step winning."""
    if not os.path.isfile(path):
        raise StudyError(f"{path}: no results yet")
    results = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            key = (row["bench"], row["corner"], float(row["step_ns"]))
            if row["figure"] == "(started)":
                results[key] = {"bench": key[0], "corner": key[1], "step": key[2],
                                "seconds": float(row["seconds"]), "figures": {}}
            elif key in results and row["figure"] != "(none)":
                results[key]["figures"][row["figure"]] = float(row["value"])
    return list(results.values())


def share_of_tolerance(result, reference, limits):
    """Worst change of a judged figure over its tolerance, with that figure; None where no row judges here."""
    worst, worst_figure = None, ""
    for figure, entry in sorted(limits.items()):
        # A crossing is judged on every figure that a row judges at some corner
        if result["corner"] in CORNERS and result["corner"] not in entry["corners"]:
            continue
        if figure not in reference or figure not in result["figures"]:
            return float("inf"), f"{figure} (no value)"
        share = abs(result["figures"][figure] - reference[figure]) / tolerance(figure, reference[figure], entry)
        if worst is None or share > worst:
            worst, worst_figure = share, figure
    return worst, worst_figure


def chosen_steps(results, rows):
    """Each bench's largest step that agrees with the 5 ns run at every judged corner and at every crossing where it
    was run, below the first step that disagreed at a judged corner."""
    by_bench = {}
    for result in results:
        by_bench.setdefault(result["bench"], []).append(result)
    verdicts = {}
    for bench, runs in by_bench.items():
        limits = judged(rows, bench)
        reference = {run["corner"]: run["figures"] for run in runs if run["step"] == REFERENCE_NS}
        steps = sorted({run["step"] for run in runs})
        chosen, failed = REFERENCE_NS, False
        cells, missing = {}, set()
        corners = set().union(*(entry["corners"] for entry in limits.values())) or {"tt"}
        for step in steps:
            # A step agrees only where it was run at every corner where a row judges the bench
            agree = corners <= {run["corner"] for run in runs if run["step"] == step}
            if not agree:
                missing.add(step)
            judged_agree = True
            for run in (run for run in runs if run["step"] == step):
                if step == REFERENCE_NS:
                    cells[(step, run["corner"])] = ("reference", run["seconds"])
                    continue
                if run["corner"] not in reference:
                    share, figure = float("inf"), "(no 5 ns run)"
                else:
                    share, figure = share_of_tolerance(run, reference[run["corner"]], limits)
                cells[(step, run["corner"])] = (share, figure, run["seconds"])
                if share is not None and share > 1.0:
                    agree = False
                    if run["corner"] in corners:
                        judged_agree = False
            if step == REFERENCE_NS:
                continue
            # A step is taken where it was run at every judged corner and agrees there and at every crossing where
            # it was run; a disagreement at a judged corner stops every larger step
            if not judged_agree:
                failed = True
            elif agree and not failed:
                chosen = step
        verdicts[bench] = {"chosen": chosen, "cells": cells, "steps": steps, "missing": missing}
    return verdicts


def table(verdicts):
    """A table a bench and step: at each corner the worst figure's change over its tolerance and the run's seconds."""
    crossings = sorted({corner for verdict in verdicts.values() for (_, corner) in verdict["cells"]} - set(CORNERS))
    columns = list(CORNERS) + crossings
    lines = [TABLE_START, "",
             "| bench | step | " + " | ".join(columns) + " | agrees |",
             "|---|---|" + "---|" * len(columns) + "---|"]
    for bench in sorted(verdicts):
        verdict = verdicts[bench]
        for step in verdict["steps"]:
            cells, agree = [], True
            for corner in columns:
                cell = verdict["cells"].get((step, corner))
                if cell is None:
                    cells.append("")
                elif cell[0] == "reference":
                    cells.append(f"5 ns run, {cell[1]:.0f} s")
                elif cell[0] is None:
                    cells.append(f"no row, {cell[2]:.0f} s")
                else:
                    share, figure, seconds = cell
                    agree = agree and share <= 1.0
                    value = "no value" if share == float("inf") else f"{share:.2f}"
                    cells.append(f"{figure} {value}, {seconds:.0f} s")
            if step == REFERENCE_NS:
                mark = ""
            elif step in verdict["missing"]:
                mark = "not run at every corner" if agree else "no"
            else:
                mark = "yes" if agree else "no"
            if step == verdict["chosen"]:
                mark += " (chosen)"
            lines.append(f"| {bench} | {step:g} ns | " + " | ".join(cells) + f" | {mark.strip()} |")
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
    parser.add_argument("--bench", action="append", default=[], help="bench to run; repeat for more")
    parser.add_argument("--steps", default="10,20,50", help="steps (ns) to try beside the 5 ns reference")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--config", default=CONFIG,
                        help=f"configuration whose benches and corners to run ({CONFIG} or {CROSSINGS})")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/steps")
    parser.add_argument("--results", default="doc/step_study.csv", help="results file, appended to by each run")
    parser.add_argument("--table", help="write the table of every result between the markers of this file")
    parser.add_argument("--rerun-reference", action="store_true",
                        help="run the 5 ns reference again where the results file holds one already")
    args = parser.parse_args()
    benches, rows, config_corners = load_config_corners(args.config)
    _, main_rows = load_config(CONFIG)
    path = os.path.join(ROOT, args.results)
    recorded = set()
    if os.path.isfile(path) and not args.rerun_reference:
        recorded = {(run["bench"], run["corner"]) for run in read_results(path)
                    if run["step"] == REFERENCE_NS and run["figures"]}

    # Run each bench at each step and corner where a row judges it
    steps = [REFERENCE_NS] + [float(each) for each in args.steps.split(",") if float(each) != REFERENCE_NS]
    jobs = []
    for name in args.bench:
        if name not in benches:
            raise StudyError(f"{name}: no such bench in {args.config}")
        corners = set().union(*(entry["corners"] for entry in judged(rows, name, config_corners).values())) or {"tt"}
        for corner in args.corners.split(","):
            if corner in corners:
                jobs += [(benches[name], step, corner) for step in steps
                         if step != REFERENCE_NS or (name, corner) not in recorded]
    if jobs:
        out = os.path.join(ROOT, args.out)
        os.makedirs(out, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: run_one(out, *job, config=args.config), jobs))
        new = not os.path.isfile(path)
        with open(path, "a", newline="") as handle:
            writer = csv.writer(handle)
            if new:
                handle.write("# Written by scripts/step_study.py (make step-study); each run appends its results.\n")
                writer.writerow(["bench", "corner", "step_ns", "seconds", "figure", "value"])
            for each in results:
                writer.writerow([each["bench"], each["corner"], each["step"], f"{each['seconds']:.1f}", "(started)",
                                 ""])
                for figure, value in (each["figures"] or {"(none)": float("nan")}).items():
                    writer.writerow([each["bench"], each["corner"], each["step"], f"{each['seconds']:.1f}", figure,
                                     repr(value)])

    # Tabulate every result on record
    verdicts = chosen_steps(read_results(path), main_rows)
    text = table(verdicts)
    print(text)
    for bench, verdict in sorted(verdicts.items()):
        print(f"{bench}: largest step that agrees at every corner {verdict['chosen']:g} ns")
    if args.table:
        write_table(args.table, text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"step-study: {error}", file=sys.stderr)
        sys.exit(1)
