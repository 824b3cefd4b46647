#!/usr/bin/env python3
# cedwake datasheet
import argparse
import csv
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/cedwake.toml"
CORE_CONFIG = "signoff/cw_core.toml"
CELLS = "spice/cedwake.cells.toml"
QUALIFIER = "rtl/cedwake_qual.sv"
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 80_000
STARTUP_WINDOW_US = 50.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# Short names of the rows, in the order of the table
LABELS = {
    "startup": "start-up, enable to within 5% of settled, high range",
    "function": "clean cycles after start-up",
    "function_freq": "settled frequency after start-up, high range",
    "f_high": "frequency, high range",
    "f_low": "frequency, low range",
    "ratio": "range ratio, high over low frequency",
    "power": "supply power, high range",
    "powerdown": "power-down current, en low",
    "drift_high": "drift from 0 to 70 C, high range",
    "drift_low": "drift from 0 to 70 C, low range",
    "supply_high": "change from 1.6 to 2.0 V, high range",
    "supply_low": "change from 1.6 to 2.0 V, low range",
    "mismatch": "mismatch sigma over mean, high range, 30 samples",
    "refstart": "reference start-up",
    "refstart_overshoot": "peak of the reference current at start-up, over its final value",
    "refstart_collapse": "reference restart after a forced 2 us collapse",
    "refstart_copies": "current of the start-up comparison copies, reference settled",
    "powerup": "clean cycles after a 1 ms supply ramp with en tied high",
    "settle_edges": "osc edges before settling",
    "handover": "hand-over margin, Q past 90% of the supply to the fired d's peak, both ranges",
    "handover_first": "hand-over margin of the first hand-over each way in each range after enable",
    "lowrun": "clean cycles in a 2 ms low-range run from enable",
    "slowramp": "clean cycles after a 3 ms supply ramp with en tied high",
    "decision": "decision level Vtrig + dV of the drawn core, high-range slew",
    "area": "area of the drawn core",
    "trim_point": "trimmed error from the target at 25 C and 1.8 V, high range",
    "trim_corner": "trimmed error from 140 kHz at the corner's own supply and temperature, high range",
    "trim_corner_low": "trimmed error from 17.5 kHz at the corner's own supply and temperature, low range",
    "trim_gap": "largest gap between reachable copy ratios, 30 mismatch samples",
    "trim_step": "largest rise of the copy ratio from one code to the next, 30 mismatch samples",
    "model": "model period error against the transistors",
    "model_codes": "model period error, worst of trim codes 0, 26 and 63",
    "qualifier_bench": "failed checks of the qualifier bench",
    "qualifier_reset": "unknown qualifier outputs after reset",
    "qualifier_route": "routing violations of the qualifier",
    "qualifier_setup": "qualifier setup slack, slow and fast corners",
    "qualifier_hold": "qualifier hold slack, slow and fast corners",
    "system_qualified": "settled osc cycles before the first clk_out pulse, with cedwake_qual in the loop",
    "system_pulses": "bad clk_out pulses or periods, with cedwake_qual in the loop",
    "system_stop": "stop request under an osc pulse to en falling, in settled periods, with cedwake_qual in the loop",
    "jitter_resistors": "share of the charge-current noise from the poly resistors, at 1 kHz",
}
# Rows that repeat another row's figure at typical alone
REPEATS = {"function_tt": "function", "function_freq_tt": "function_freq"}


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3g}"


# ---- configuration ----

def read_toml(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{path}: no such configuration")
    with open(full, "rb") as handle:
        return tomllib.load(handle)


def configuration(path):
    """A configuration with its included files, as {'spec': [...], 'corner': [...], 'bench': [...], 'cell': [...]}."""
    top = read_toml(path)
    included = top.get("include", [])
    parts = [top] + [read_toml(name) for name in ([included] if isinstance(included, str) else included)]
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    for part in parts:
        for key in merged:
            merged[key] += part.get(key, [])
    return merged


# ---- report ----

def read_report(folder, config):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no report; run signoff run {config} first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable report: {error}") from None
    if report.get("verdict") == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path}: a partial run (verdict {report.get('verdict')}, not run: "
                             f"{', '.join(report.get('not_run', []))}); the datasheet needs a whole run")
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path}: the report holds no spec check")
    return report


def read_values(folder, specs=None):
    """Row values of a run, {row: {corner: (value, unit)}}, from the table that signoff leaves for datasheets.

    specs maps row names to their rows of the configuration, which say whether a sampled row's worst is its
    largest or its smallest sample.
    """
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such table")
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unparsed row {row}") from None
        corner = row["where"].split(",")[0].strip()
        sample = re.fullmatch(r"(\w+) sample \d+", corner)
        if sample:
            # Keep the worst sample of a row that every sample must hold
            corner = sample.group(1)
            bound = (specs or {}).get(row["row"], {})
            if "max" not in bound and "min" not in bound:
                raise DatasheetError(f"{path}: samples of row {row['row']}, which has no bound in the configuration")
            held = values.get(row["row"], {}).get(corner)
            if held is not None and (held[0] >= value if "max" in bound else held[0] <= value):
                continue
        values.setdefault(row["row"], {})[corner] = (value, row.get("unit", ""))
    return values


def read_log_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(folder, bench):
    """Figures a bench printed in a run, {corner: {name: value}}, from its post or command log."""
    found = {}
    for corner_folder in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        corner = os.path.basename(corner_folder)
        figures = {}
        for log in ("post.log", "command.log"):
            path = os.path.join(corner_folder, log)
            if os.path.isfile(path):
                figures.update(read_log_figures(path))
        if figures:
            found[corner] = figures
    return found


def stale_inputs(report):
    """Source inputs of the run whose files have changed since. Files under build/ are remade by every run."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = os.path.normpath(os.path.join(ROOT, name))
        if os.path.relpath(path, ROOT).startswith("build" + os.sep):
            continue
        if not os.path.isfile(path):
            changed.append(os.path.relpath(path, ROOT))
            continue
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(os.path.relpath(path, ROOT))
    return changed


def qualifier_parameters():
    """Discarded edges and counted cycles of cedwake_qual, from the defaults of its parameters."""
    path = os.path.join(ROOT, QUALIFIER)
    if not os.path.isfile(path):
        raise DatasheetError(f"{QUALIFIER}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name in ("DISCARD_EDGES", "COUNT_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*([0-9]+)", text)
        if not match:
            raise DatasheetError(f"{QUALIFIER}: no default for {name}")
        found[name] = int(match.group(1))
    return found["DISCARD_EDGES"], found["COUNT_CYCLES"]


# ---- characteristics table ----

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}{unit}"
    else:
        text = f"at least {number(spec['min'])}{unit}"
    if spec.get("corners") == ["tt"] and not spec["figure"].startswith(("qual.", "flow.")):
        text += " at tt"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def source_of(bench, core_drawn):
    if bench == "model":
        return "model"
    if bench == "qual":
        return "RTL around the model"
    if bench == "flow":
        return "routed qualifier"
    if bench == "system":
        return "extracted core with the qualifier's RTL"
    if bench in ("refstart", "trimgap") or not core_drawn:
        return "schematic"
    return "extracted core"


def status_of(report, name, stretch):
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    if stretch:
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if match:
                return f"{match.group(1)} (stretch)"
        return "stretch, not judged"
    item = items.get(name)
    if item is None:
        return "not judged in this run"
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "not met, pending"
    return "not met"


class Row:
    """One figure of the results: its value at each corner where it was run, and where it comes from."""

    def __init__(self, label, values, single, unit, limit, source, run, status):
        self.label, self.values, self.single, self.unit = label, values, single, unit
        self.limit, self.source, self.run, self.status = limit, source, run, status

    def spread(self):
        """Min, typical and max cells over the corners."""
        typical = number(self.values["tt"])
        if len(self.values) == 1:
            return self.single, typical, self.single
        return number(min(self.values.values())), typical, number(max(self.values.values()))

    def at(self, corner):
        if corner not in self.values:
            return self.single
        return f"{number(self.values[corner])} {self.unit}".strip()


def characteristics(report, values, core_values, core_report, specs, core_drawn, freq):
    """The rows of the results, in the order of the tables."""
    rows = []
    by_name = {spec["name"]: spec for spec in specs}
    for name, target in REPEATS.items():
        if name in by_name and target not in by_name:
            raise DatasheetError(f"row {name} repeats {target}, which is missing")
    ordered = [name for name in LABELS if name in by_name] + \
        [spec["name"] for spec in specs if spec["name"] not in LABELS and spec["name"] not in REPEATS]

    for name in ordered:
        spec = by_name[name]
        bench = spec["figure"].split(".")[0]
        once = bench in ("qual", "flow")
        row_values = values.get(name)
        if row_values is None:
            raise DatasheetError(f"the report has no value of row {name} ({spec['figure']})")
        missing = set(spec.get("corners", CORNERS)) - set(row_values)
        if missing and not once:
            raise DatasheetError(f"the report has no value of row {name} at {', '.join(sorted(missing))}")
        rows.append(Row(LABELS.get(name, spec.get("about", name)),
                        {corner: value for corner, (value, _) in row_values.items()},
                        "(run once)" if once else "(tt only)", spec.get("unit", ""), limit_text(spec),
                        source_of(bench, core_drawn), f"{bench}, {CONFIG}",
                        status_of(report, name, spec.get("stretch"))))

        # Put the low-range frequency, which no row holds, beside the high-range one
        if name == "f_high":
            low = {corner: figures["f_low_khz"] for corner, figures in freq.items() if "f_low_khz" in figures}
            if set(low) != set(CORNERS):
                raise DatasheetError("the freq bench gives no f_low_khz at some corner")
            rows.append(Row(LABELS["f_low"], low, "(tt only)", "kHz", "none (17.5 nominal)",
                            source_of("freq", core_drawn), f"freq, {CONFIG}", "no row"))

    decision = core_values.get("decision")
    if decision is None or set(decision) != set(CORNERS):
        raise DatasheetError("the drawn core's report lacks the decision value at some corner")
    core_spec = next((spec for spec in configuration(CORE_CONFIG)["spec"] if spec["name"] == "decision"), None)
    if core_spec is None:
        raise DatasheetError(f"{CORE_CONFIG} has no decision row")
    rows.append(Row(LABELS["decision"], {corner: value for corner, (value, _) in decision.items()}, "(tt only)",
                    core_spec.get("unit", "mV"), limit_text(core_spec), "extracted core", f"decision, {CORE_CONFIG}",
                    status_of(core_report, "decision", False)))
    area = core_report.get("figures", {}).get("cw_core.area_um2")
    if area is None:
        raise DatasheetError("the drawn core's report has no cw_core.area_um2")
    rows.append(Row(LABELS["area"], {"tt": area}, "(one layout)", "um2", "none", "layout", f"lvs, {CORE_CONFIG}",
                    "no row"))
    return rows


def datasheet_lines(rows):
    return [f"| {row.label} | {' | '.join(row.spread())} | {row.unit} | {row.limit} | {row.source} | {row.run} | "
            f"{row.status} |" for row in rows]


def readme_lines(rows):
    return [f"| {row.label} | {row.run} | {row.source} | {' | '.join(row.at(corner) for corner in CORNERS)} | "
            f"{row.limit} | {row.status} |" for row in rows]


# ---- standby and jitter ----

def standby(values, flow, corners):
    """Macro power-down current and the qualifier's simulated leakage at each corner, with their total."""
    powerdown = values.get("powerdown", {})
    figures = next(iter(flow.values()), {}) if flow else {}
    lines = []
    totals = {}
    for corner in corners:
        name = corner["name"]
        if name not in powerdown:
            raise DatasheetError(f"the report has no power-down current at {name}")
        key = f"standby_{name}_na"
        if key not in figures:
            raise DatasheetError(f"the flow bench gives no {key}")
        macro = powerdown[name][0]
        totals[name] = macro + figures[key]
        condition = f"{name} ({corner['vdd']} V, {corner['temp']} C)"
        lines.append(f"| {condition} | {number(macro)} | {number(figures[key])} | {number(totals[name])} |")
    return lines, totals


def standby_verdict(totals, specs):
    """One sentence on the total standby at ff_hot against the macro's power-down limit."""
    limit = next((spec.get("max") for spec in specs if spec["name"] == "powerdown"), None)
    if limit is None:
        raise DatasheetError("the configuration has no powerdown row with a maximum")
    total = totals["ff_hot"]
    if total > limit:
        return (f"At ff_hot the total is {number(total)} nA, over the macro's own power-down limit of "
                f"{number(limit)} nA. The qualifier's leakage dominates it, and its rail is not switched off yet.")
    return f"At ff_hot the total is {number(total)} nA, within the macro's own power-down limit of {number(limit)} nA."


def jitter(noise, corners):
    names = ("jitter_high_ns", "jitter_high_ppm", "jitter_low_ns", "jitter_low_ppm", "current_noise_share_resistors")
    return figure_lines(noise, "noise", names, corners, percent=("current_noise_share_resistors",))


def figure_lines(figures, bench, names, corners, percent=()):
    """One table line a corner with the named figures of a bench, failing where one is missing."""
    lines = []
    for corner in corners:
        found = figures.get(corner["name"], {})
        cells = []
        for name in names:
            if name not in found:
                raise DatasheetError(f"the {bench} bench gives no {name} at {corner['name']}")
            cells.append(f"{100 * found[name]:.1f}%" if name in percent else number(found[name]))
        lines.append(f"| {corner['name']} | {' | '.join(cells)} |")
    return lines


TRIM_FIGURES = ("code", "codes_simulated", "f_trim_khz", "err_trim_pct", "f_corner_high_khz", "err_corner_pct",
                "f_corner_low_khz", "err_corner_low_pct")
MODEL_TRIM_FIGURES = ("trim_ratio_min", "trim_ratio_max", "trim_decision_min", "trim_decision_max",
                      "trim_decision_low_min", "trim_decision_low_max", "period_err_code_00_pct", "period_err_pct",
                      "period_err_code_63_pct", "period_err_codes_pct")
MODEL_START_FIGURES = ("t_settle_code_00_us", "settle_edges_code_00", "t_settle_code_26_us", "settle_edges_code_26",
                       "t_settle_code_63_us", "settle_edges_code_63")
HANDOVER_FIGURES = ("margin_high_ns", "margin_low_ns", "d_peak_high_share", "d_peak_low_share",
                    "reset_to_close_ns", "close_to_open_ns", "open_to_release_ns")
REFSTART_FIGURES = ("en_us", "ramp_us", "overshoot_en", "overshoot_ramp")
MODEL_START_HEADER = [
    "| corner | settling, code 0 (us) | edges before settling, code 0 | settling, code 26 (us) | "
    "edges before settling, code 26 | settling, code 63 (us) | edges before settling, code 63 |",
    "|---|---|---|---|---|---|---|",
]


# ---- plots ----

def sweep_points(figures, quantity, decode):
    """{point: (f_high, f_low)} from figures named f_high_<point>_khz and f_low_<point>_khz."""
    points = {}
    for name, value in figures.items():
        match = re.fullmatch(rf"f_(high|low)_(m?[0-9]+(?:p[0-9]+)?)_khz", name)
        if match:
            points.setdefault(decode(match.group(2)), {})[match.group(1)] = value
    points = {point: pair for point, pair in points.items() if len(pair) == 2}
    if len(points) < 2:
        raise DatasheetError(f"fewer than two {quantity} points with both ranges")
    return dict(sorted(points.items()))


def decode_point(tag):
    return float(tag.replace("p", ".").replace("m", "-"))


def plot_sweep(plt, points, xlabel, path, title):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    xs = list(points)
    upper.plot(xs, [points[x]["high"] for x in xs], "o-", color="tab:blue")
    lower.plot(xs, [points[x]["low"] for x in xs], "s-", color="tab:red")
    upper.set_ylabel("high range (kHz)")
    lower.set_ylabel("low range (kHz)")
    lower.set_xlabel(xlabel)
    upper.set_title(title, fontsize=10)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(plt, figure, path)


TRIM_SWEEP = "doc/trim_sweep.csv"
TRIM_SWEEP_COLUMNS = ["corner", "code", "units", "f_sweep_khz", "f_search_khz", "sweep_pick", "search_pick"]


def code_points(path=TRIM_SWEEP):
    """{corner: {code: frequency (kHz)}} of every code from the recorded trim sweep."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{path}: no such file; run make trim-sweep")
    with open(full, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != TRIM_SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
    points = {}
    for record in reader:
        try:
            code, value = int(record["code"]), float(record["f_sweep_khz"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: code {record['code']!r} at {record['corner']} has no sweep "
                                 f"frequency") from None
        points.setdefault(record["corner"], {})[code] = value
    for corner, values in points.items():
        if sorted(values) != list(range(len(values))) or len(values) < 2:
            raise DatasheetError(f"{path}: the sweep at {corner} does not give the frequency of every code")
    return points


def plot_trim(plt, sweep, corners, target, nominal, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, style in zip(corners, ("o-", "s-", "^-")):
        name = corner["name"]
        if name not in sweep:
            raise DatasheetError(f"{TRIM_SWEEP} gives no frequencies at {name}")
        points = sweep[name]
        axis.plot(list(points), list(points.values()), style, markersize=3, linewidth=0.8, label=name)
    axis.axhline(target, color="black", linewidth=0.8, linestyle="--", label=f"target {number(target)} kHz")
    axis.axvline(nominal, color="grey", linewidth=0.8, linestyle=":", label=f"nominal code {nominal}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("high range (kHz)")
    axis.set_title("frequency against trim code at 25 C and 1.8 V", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, path)


def trim_parameters():
    """Trim target (kHz) and nominal code, as the trim bench and the benches' drive set them."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    try:
        import trim
        import trim_code
    except ImportError as error:
        raise DatasheetError(f"cannot read the trim bench: {error}") from None
    return trim.TARGET_KHZ, trim_code.NOMINAL


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, path), dpi=PLOT_DPI)
    plt.close(figure)
    size = os.path.getsize(os.path.join(ROOT, path))
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")
    progress(f"wrote {path} ({size // 1000} kB)")


def startup_wave(folder, simulate, signoff):
    wave = os.path.join(ROOT, folder, "spec", "startup", "tt", "startup.txt")
    if simulate:
        command = [signoff, "sim", CONFIG, "startup", "--corner", "tt", "--out", folder]
        progress(f"running {' '.join(command)}")
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise DatasheetError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout[-400:]}")
    if not os.path.isfile(wave):
        raise DatasheetError(f"{os.path.relpath(wave, ROOT)}: no start-up waveform")
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import measure
    try:
        return measure.read_wave(wave)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def plot_startup(plt, wave, path):
    time = [1e6 * t for t in wave["time"]]
    keep = [index for index, t in enumerate(time) if t <= STARTUP_WINDOW_US]
    if not keep or time[keep[-1]] < 0.9 * STARTUP_WINDOW_US:
        raise DatasheetError(f"the start-up waveform ends before {STARTUP_WINDOW_US:g} us")
    figure, axis = plt.subplots(figsize=(6, 3))
    for name, offset, color in (("v(en)", 2.2, "tab:gray"), ("v(osc)", 0.0, "tab:blue")):
        if name not in wave:
            raise DatasheetError(f"the start-up waveform has no {name}")
        axis.plot([time[i] for i in keep], [wave[name][i] + offset for i in keep], color=color, linewidth=0.8)
        axis.text(STARTUP_WINDOW_US * 1.01, offset + 0.9, name[2:-1], va="center")
    axis.set_yticks([0, 1.8, 2.2, 4.0], ["0", "1.8 V", "0", "1.8 V"])
    axis.set_xlabel("time (us)")
    axis.set_xlim(0, STARTUP_WINDOW_US)
    axis.grid(True, alpha=0.3)
    save(plt, figure, path)


# ---- document ----

README = "README.md"
README_START = "<!-- The results table is written by scripts/datasheet.py (make datasheet). Do not edit it by hand. -->"
README_END = "<!-- End of the results table. -->"


def write_readme_table(rows, corners):
    """Put the results table, one column a corner, between its two markers in the README."""
    path = os.path.join(ROOT, README)
    with open(path) as handle:
        text = handle.read()
    if text.count(README_START) != 1 or text.count(README_END) != 1 or text.index(README_START) > text.index(README_END):
        raise DatasheetError(f"{README} needs one pair of results-table markers")
    heads = " | ".join(f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C)" for corner in corners)
    table = [f"| figure | run | source | {heads} | limit | status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"] + readme_lines(rows)
    before = text[:text.index(README_START) + len(README_START)]
    after = text[text.index(README_END):]
    with open(path, "w") as handle:
        handle.write(before + "\n" + "\n".join(table) + "\n" + after)


def write_document(path, parts):
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(parts)
    progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a whole sign-off run.")
    parser.add_argument("--run", default="build/signoff/cedwake", help="folder of the whole run of the macro")
    parser.add_argument("--core-run", default="build/signoff/cw_core", help="folder of the run of the drawn core")
    parser.add_argument("--startup", default="build/datasheet/startup", help="folder of the start-up run at tt")
    parser.add_argument("--no-startup-sim", action="store_true",
                        help="plot the start-up waveform already in --startup instead of simulating it again")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    arguments = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet: ERROR: matplotlib is missing; run make datasheet, which installs it in build/venv",
              file=sys.stderr)
        return 1

    try:
        run = os.path.join(ROOT, arguments.run)
        core_run = os.path.join(ROOT, arguments.core_run)

        progress(f"reading {arguments.run}/report.json")
        report = read_report(run, CONFIG)
        config = configuration(CONFIG)
        values = read_values(run, {spec["name"]: spec for spec in config["spec"]})
        progress(f"reading {arguments.core_run}/report.json")
        core_report = read_report(core_run, CORE_CONFIG)
        core_values = read_values(core_run)

        corners = [corner for name in CORNERS for corner in config["corner"] if corner["name"] == name]
        if len(corners) != len(CORNERS):
            raise DatasheetError(f"{CONFIG} lacks one of the corners {', '.join(CORNERS)}")
        cells = read_toml(CELLS)
        core_drawn = any(cell["name"] == "cw_core" and "layout" in cell for cell in cells.get("cell", []))

        progress("reading the bench figures")
        freq = bench_figures(run, "freq")
        drift = bench_figures(run, "drift").get("tt")
        supply = bench_figures(run, "supply").get("tt")
        if drift is None or supply is None:
            raise DatasheetError("the report has no drift or supply figures at tt")
        flow = bench_figures(run, "flow")
        noise = bench_figures(run, "noise")
        changed = sorted(set(stale_inputs(report) + stale_inputs(core_report)))

        rows = characteristics(report, values, core_values, core_report, config["spec"], core_drawn, freq)
        standby_lines, totals = standby(values, flow, corners)
        standby_lines.append("")
        standby_lines.append(standby_verdict(totals, config["spec"]))
        jitter_lines = jitter(noise, corners)
        handover_lines = figure_lines(bench_figures(run, "handover"), "handover", HANDOVER_FIGURES, corners)
        refstart_lines = figure_lines(bench_figures(run, "refstart"), "refstart", REFSTART_FIGURES, corners)
        trim = bench_figures(run, "trim")
        trim_lines = figure_lines(trim, "trim", TRIM_FIGURES, corners)
        target, nominal = trim_parameters()
        trim_rows = [row for row in rows if row.label in (LABELS["trim_gap"], LABELS["trim_step"])]
        if len(trim_rows) != 2:
            raise DatasheetError("the configuration lacks the trim_gap or trim_step row")
        mismatch_lines = [f"| {row.label} | {row.at('tt')} | {row.limit} | {row.status} |" for row in trim_rows]
        model = bench_figures(run, "model")
        model_lines = figure_lines(model, "model", MODEL_TRIM_FIGURES, corners)
        model_lines += [""] + MODEL_START_HEADER + figure_lines(model, "model", MODEL_START_FIGURES, corners)

        progress("drawing the plots")
        plot_startup(plt, startup_wave(arguments.startup, not arguments.no_startup_sim, arguments.signoff),
                     "doc/datasheet_startup.png")
        plot_sweep(plt, sweep_points(drift, "temperature", decode_point), "temperature (C)",
                   "doc/datasheet_drift.png", "frequency against temperature, tt process, 1.8 V")
        plot_sweep(plt, sweep_points(supply, "supply", decode_point), "supply (V)",
                   "doc/datasheet_supply.png", "frequency against supply, tt process, 25 C")
        plot_trim(plt, code_points(), corners, target, nominal, "doc/datasheet_trim.png")
        if not os.path.isfile(os.path.join(ROOT, "doc/cw_core_layout.png")):
            raise DatasheetError("doc/cw_core_layout.png is missing; run make picture")

        document = render(report, core_report, corners, datasheet_lines(rows), standby_lines, jitter_lines, changed,
                          qualifier_parameters(), handover_lines, refstart_lines,
                          (target, nominal, trim_lines, mismatch_lines, model_lines))
        write_document("doc/datasheet.md", document)
        write_readme_table(rows, corners)
    except DatasheetError as error:
        print(f"datasheet: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


def render(report, core_report, corners, table, standby_lines, jitter_lines, changed, qualifier, handover_lines,
           refstart_lines, trim):
    discard, count = qualifier
    target, nominal, trim_lines, mismatch_lines, model_lines = trim
    corner_rows = "\n".join(
        f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} | {corner['vdd']} V | "
        f"{corner['temp']} C |" for corner in corners)
    stale = ""
    if changed:
        stale = ("\nNote that these inputs have changed since that run, so the figures below may not describe "
                 f"them: {', '.join(f'`{name}`' for name in changed)}.\n")
    return f"""<!-- Generated by scripts/datasheet.py from the report of a whole signoff run. Do not edit by hand. -->
# cedwake datasheet

cedwake is a nanowatt wake-up clock for the always-on domain of an Ethernet PHY in low-power idle. It is a
relaxation oscillator on SKY130 in which two CMOS-thyristor decision elements take the place of comparators. A
threshold-referenced current charges one of two capacitors while the other is held at ground, and
when the charging node reaches the NMOS threshold, that phase's thyristor fires and an RS latch hands the current
to the other phase. The clock has a high range near 140 kHz and a low range near 17.5 kHz, draws well under 1 uW
and settles within tens of microseconds of enable. A six-bit production trim scales the charge current, and with
it both ranges, so that a code found once at test brings the high range to its target. The clock qualifier cedwake_qual, a small block of sky130hd standard cells, holds the clock back
until it has settled.

Every figure below comes from `signoff run {CONFIG}` (verdict {report.get('verdict')}) and
`signoff run {CORE_CONFIG}` (verdict {core_report.get('verdict')}), signoff {report.get('version')}.
{stale}
## Pins

| pin of cedwake | direction | function |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | |
| en | input | high runs the oscillator, low powers it down and holds osc low; driven by cedwake_qual |
| range | input | low selects the high range, high selects the low range |
| osc | output | rail-to-rail clock, characterised into 20 fF |
| trim[5:0] (trim0 to trim5) | input | static trim code, from fuses or a register; code {nominal} is the untrimmed macro |

| pin of cedwake_qual | direction | function |
|---|---|---|
| osc | input | the macro's osc |
| en_req | input | the system's request to run the clock; low asks for a stop |
| por_n | input | power-on reset of the always-on domain, low until both rails are valid; low clears the qualifier |
| range_req | input | requested range, synchronised to osc (low for the high range) |
| en | output | to the macro's en pin; en_req, held high until the gate has closed |
| range | output | range to the macro's range pin, changed only while clk_out is gated |
| clk_out | output | osc once qualified, low otherwise |
| ready | output | high while clk_out follows osc |

## Operating conditions

The macro runs from 1.6 to 2.0 V over 0 to 70 C. It is characterised at three corners, each a combination of
process, passives, supply and temperature.

| corner | process | resistors and capacitors | supply | temperature |
|---|---|---|---|---|
{corner_rows}

## Using the clock

Connect the macro's osc to cedwake_qual, and the qualifier's en and range outputs to the macro's en and range
pins. You start and stop the clock on en_req and request a range on range_req, never on the macro directly.
en_req high raises en at once. The reference starts within a few tens of microseconds and osc settles within 5%
of its final period soon after. While en or por_n is low the qualifier is cleared and clk_out and ready are low.
Once both are high, two osc edges release the clear, the qualifier discards {discard} more edges and counts
{count} cycles, and then asserts ready on a low phase of osc, after which clk_out follows osc. When range_req
changes, the qualifier closes the gate on a low phase of osc, moves range, discards one cycle and counts {count}
cycles again before ready returns. Use clk_out only while ready is high.

To stop the clock, drive en_req low. While osc is high the qualifier keeps en high until osc falls, closes the
gate on that edge and then lowers en, so the last clk_out pulse is whole. While osc is low, or while the gate is
closed during start-up or a range change, en falls at once. en therefore falls within one period of the request
while osc runs, and at once if osc has stopped low. If osc were stuck high with the gate open, the qualifier
could not time the pulse, and en would stay high until osc fell or por_n went low. A request taken back before
the gate closes leaves the clock running. With en low the macro holds osc low and draws only leakage. Note that
a request can still race a rising osc edge that comes within about a nanosecond of it, the delay from en_req to
the gate, and then clip that clk_out pulse. A falling por_n clears the qualifier at once, which can also cut a
pulse, and leaves en following en_req.

## Trim

The charge mirror's copy is built of one unit PMOS, as are the reference's diodes (64 units). A base of 45 units
always conducts, and trim0 to trim5 each switch a group of 1, 2, 3, 6, 11 and 21 units behind its own series
switch, so that the codes reach copy ratios of 0.70 to 1.39 in steps of one unit, 1.6% of the nominal current.
Code {nominal} conducts 64 units, a ratio of 1.0, and is the untrimmed macro that every other table describes.
The weights are below binary, so several codes reach nearly the same ratio and the frequency is not monotonic in
the code. Set the trim inputs before en rises and hold them static, because a change while the clock runs moves
the period in progress.

To trim a part, run it at 25 C and 1.8 V in the high range and keep the code whose frequency is nearest
{number(target)} kHz. That target centres the trimmed high range over supply and temperature: a
part trimmed there runs slower hot at the high supply and faster cold at the low supply, by about the same
share. One copy ratio scales both ranges, so the low range keeps the untrimmed range ratio and has its own wider
budget.

Because the frequency is not proportional to the unit count (the decision level rises with the slew), a pick
by count alone can land two codes away. The trim bench of `signoff run {CONFIG}` (extracted core) therefore
searches at each corner's process and passives: it runs the nominal code and the code that the nominal
frequency predicts, corrects the prediction from the measured slope, and adds neighbours until two codes one
unit apart bracket the target. It then runs both ranges with the chosen code at the corner's own supply and
temperature. Errors are magnitudes. `make trim-sweep`, outside CI, runs every code at each corner and checks
that the search picks a code of the same unit count as the whole sweep; doc/trim_sweep.md holds its record.

| corner | code | codes simulated | at 25 C, 1.8 V (kHz) | error from target (%) | high range at the corner (kHz) | error from 140 kHz (%) | low range at the corner (kHz) | error from 17.5 kHz (%) |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(trim_lines)}

Mismatch decides the gaps that are left, not the nominal step. The trimgap bench of the same run (schematic of
cw_iref and cw_mirror) holds vck at 0.3 V and reads the mirror's output current at every code, in a DC sweep of
the code, in 30 fixed-seed mismatch samples at tt. The worst sample sets each figure. Half the largest gap bounds the error at the trim point.

| figure | worst of 30 samples | limit | status |
|---|---|---|---|
{chr(10).join(mismatch_lines)}

The real-number model takes the trim code on its trim port. Its block runs measure the ramp slope, the decision
level and the control's delay of each range at codes 0, {nominal} and 63, and the model takes each of them linear
in the count of conducting units between those codes, so that the decision level's rise with the slew follows
the code. The model bench of the same run compares it with the whole circuit on the extracted core at those
three codes. The error at the nominal code and the worst error over the three codes are both rows. The errors
are the worse of the two ranges, in magnitude. The decision columns are the high range's and the low range's
decision level at the end codes over their own at code {nominal}.

| corner | copy ratio, code 0 | copy ratio, code 63 | decision, code 0 | decision, code 63 | decision low, code 0 | decision low, code 63 | error, code 0 (%) | error, code {nominal} (%) | error, code 63 (%) | worst error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(model_lines)}

## Characteristics

Every bench of the macro simulates cw_core as extracted from its drawn layout (capacitance only), while cw_iref,
cw_mirror and cw_ctl are their SPICE netlists with junction areas and estimated wire loads, so the source column
reads "extracted core". The refstart and trimgap benches hold no core, so their source is the schematic. The model row's figure
comes from the real-number model, which is compared with the transistors. Rows at typical alone show no minimum
or maximum, and the qualifier's rows run once.

| figure | min | typical | max | unit | limit | source | run | status |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(table)}

## Hand-over and start

When a thyristor fires, the latch switches and its regenerated copy resets the fired phase. The handover bench
of `signoff run {CONFIG}` (extracted core) resolves the first six hand-overs in the high range and four in the
low range at a step of 50 ps or less. The margin is the least time from Q crossing 90% of the supply (10% for a
falling Q) to the peak of the fired d, where its reset turns it down; d's peak is given as a share of the supply.
Beside it stand the least order margins of the drivers: from the reset's edge to the closing switch, from the
closing to the opening switch, and from the opening switch to the release of the other phase's reset.

| corner | margin, high range (ns) | margin, low range (ns) | d peak, high range | d peak, low range | reset to close (ns) | close to open (ns) | open to release (ns) |
|---|---|---|---|---|---|---|---|
{chr(10).join(handover_lines)}

The refstart bench of the same run (schematic of cw_iref and cw_mirror) starts the reference once from en and
once from a 1 ms supply ramp with en high, and gives each case's settling time and the peak of the reference's
output current over its final value. The row of that peak in the table above judges the larger of the two
cases.

| corner | from en (us) | after the ramp (us) | peak over final, en | peak over final, ramp |
|---|---|---|---|---|
{chr(10).join(refstart_lines)}

## Standby current

With en low, the macro draws the power-down current of the powerdown bench of `signoff run {CONFIG}` (extracted
core). The qualifier stays powered on the always-on rail and adds its own leakage. The flow bench of the same
run writes the stock flow's routed netlist with OpenROAD's write_cdl and simulates its supply current in
ngspice with the kit's sky130_fd_sc_hd cell netlists, at each corner's own process, supply and temperature,
with en_req, osc and range_req low and por_n high.

| corner | macro, en low (nA) | qualifier, en_req low (nA) | total (nA) |
|---|---|---|---|
{chr(10).join(standby_lines)}

## Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is an
estimate from .noise, not a simulation of the running oscillator. The noise bench holds the mirror output at
0.25 V with the macro's reference and mirror biased as in phase 0 and takes the spectrum of the charge current
from 1 Hz to 100 MHz. This spectrum is weighted by the two ramps of one period, which share the same mirror
device and therefore add their slow noise coherently. The thyristor NMOS is biased at the ramp level where its
drain falls through mid-supply, and its input-referred noise is averaged over the time in which the ramp rises by
n·UT. The kT/C noise that each reset leaves on the ramp capacitor is added, because .noise cannot show sampled
noise. The period, the ramp time and the slope come from a transient of the whole macro in the same bench.
Noise below 1 Hz is left out. The table gives the rms jitter of one period, from the noise bench of
`signoff run {CONFIG}`, in which every copy of cw_core is its extracted netlist. Its last column is the share of the
charge-current noise at 1 kHz that comes from the res_high_po segments, which shows that ngspice gives the
resistors their thermal noise.

| corner | high range (ns rms) | high range (ppm) | low range (ns rms) | low range (ppm) | resistor share at 1 kHz |
|---|---|---|---|---|---|
{chr(10).join(jitter_lines)}

## Plots

![start-up at tt](datasheet_startup.png)

osc and en against time for the first {STARTUP_WINDOW_US:g} us after start, at tt in the high range, from
`signoff sim {CONFIG} startup --corner tt` (extracted core).

![frequency against temperature](datasheet_drift.png)

Frequency against temperature in both ranges at tt, from the drift bench of `signoff run {CONFIG}` (extracted
core).

![frequency against supply](datasheet_supply.png)

Frequency against supply in both ranges at tt, from the supply bench of `signoff run {CONFIG}` (extracted core).

![frequency against trim code](datasheet_trim.png)

High-range frequency against trim code at 25 C and 1.8 V with each corner's process and passives, from the
sweep of every code that `make trim-sweep` runs and records in doc/trim_sweep.csv (extracted core).

![cw_core layout](cw_core_layout.png)

The drawn core, rendered by `make picture` from the layout that `layout/cw_core.py` writes.
"""


if __name__ == "__main__":
    sys.exit(main())
