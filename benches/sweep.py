#!/usr/bin/env python3
# cedwake frequency against temperature or supply, one run a point
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_decks  # noqa: E402
import trim_code  # noqa: E402

# Points of each sweep and the one that the spread is taken of. A temperature point reruns at the corner's own
# supply, and a supply point at the corner's own temperature, as the single deck of each sweep did.
SWEEPS = {
    "drift": {"points": (0, 14, 25, 42, 56, 70), "reference": 25},
    "supply": {"points": (1.6, 1.7, 1.8, 1.9, 2.0), "reference": 1.8},
}
END = 700e-6
# Transient step of each sweep (ns), from the step study (design notes, "CI time"): drift's spreads agreed with a
# 5 ns run at 10 ns; supply's did not, its last high-range period at 2.0 V running 1.3% long
STEP_NS_DRIFT = 10
STEP_NS_SUPPLY = 5
NODES = "v(vdd) v(en) v(range) v(osc)"


def step_ns(sweep):
    return {"drift": STEP_NS_DRIFT, "supply": STEP_NS_SUPPLY}[sweep]


def point_commands(sweep, point):
    if sweep == "drift":
        return [f"option temp={point:g}"]
    return [f"alterparam vdd={point:g}", "reset"]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SWEEPS:
        print(f"usage: sweep.py {{{'|'.join(SWEEPS)}}}", file=sys.stderr)
        return 2
    sweep = sys.argv[1]
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    points = SWEEPS[sweep]["points"]

    # Run every point side by side
    decks = {}
    for point in points:
        name = f"{sweep}_{point:g}"
        decks[name] = trim_code.both_ranges_deck(
            f"cedwake both ranges, {sweep} point {point:g}", header, netlist, trim_code.NOMINAL, END,
            f"{name}.txt", NODES, step_ns(sweep), point_commands(sweep, point))
    print(f"{sweep}: running {len(decks)} points to {END * 1e6:g} us", file=sys.stderr, flush=True)
    folders = run_decks(folder, decks)

    # Measure each point, then the spread
    paths = []
    for name, path in folders.items():
        wave_path = os.path.join(path, f"{name}.txt")
        check_end(measure.read_wave(wave_path), END, name)
        paths.append(wave_path)
    measured = measure.sweep_points(paths)
    figures = measure.measure_sweep(measured, SWEEPS[sweep]["reference"])
    for point, values in sorted(measured.items()):
        tag = f"{point:g}".replace(".", "p").replace("-", "m")
        figures[f"f_high_{tag}_khz"] = values["f_high_khz"]
        figures[f"f_low_{tag}_khz"] = values["f_low_khz"]
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RunError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'sweep'}: {error}", file=sys.stderr)
        sys.exit(1)
