#!/usr/bin/env python3
# cedwake phase hand-over at a fine time step
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from handover_margin import RESOLUTION, measure_handover  # noqa: E402
from measure import MeasureError, level_crossings, print_figures, read_wave  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_ngspice  # noqa: E402
import trim_code  # noqa: E402

# Runs from en at 5 us (s), with the range level and the hand-overs resolved in each. The first hand-overs
# run on the starting reference, and the coarse runs are long enough for them at ss_cold, where the reference
# delivers its current about 30 us after en.
ENABLE = 5e-6
RANGES = {"high": ("0", 70e-6, 6), "low": ("{vdd}", 215e-6, 4)}
# The first hand-over each way in each range alone, for a short run
FIRST_RANGES = {"high": ("0", 50e-6, 2), "low": ("{vdd}", 140e-6, 2)}

# Fine window around each hand-over of the coarse run (s): the release of the other phase comes within 40 ns of Q
# at ss_cold.
BEFORE = 60e-9
AFTER = 150e-9
CORNER_STEP = RESOLUTION
# Step outside the fine windows (ns)
STEP_NS = 5

# The first window holds en and the reference's first 150 ns, and stepping that start finely moves the later
# hand-overs by up to about 140 ns from the coarse run's (ff at 1.6 V). Where a fine run's Q swing lands more than
# DRIFT from the swing that placed its window, the windows are placed again on the fine run's own swings and the
# fine run repeated, FINE_RUNS runs at most; the second run lands within a nanosecond of the first.
DRIFT = 20e-9
FINE_RUNS = 3

CONTROL = "xdut.xblocks"
NODES = {
    "v(vdd)": "v(vdd)", "v(en)": "v(en)", "v(q)": f"v({CONTROL}.xctl.q)",
    **{f"v({net})": f"v({CONTROL}.{net})" for net in ("d0", "d1", "r0", "r0n", "r1", "r1n", "s0n", "s1n")},
}


def stimulus(range_level):
    return "\n".join([
        f".include {os.path.join(ROOT, 'spice', 'cedwake.spice')}",
        "vdd vdd 0 {vdd}",
        f"ven en_drive 0 pwl(0 0 {ENABLE:.9g} 0 {ENABLE + 10e-9:.9g} {{vdd}})",
        "ren en_drive en 10k",
        f"vrange range_drive 0 {range_level}",
        "rrange range_drive range 10k",
        f".include {trim_code.NOMINAL_INCLUDE}",
        f"xdut vdd 0 en range osc {trim_code.NETS} cedwake",
        "cload osc 0 20f",
    ])


def forcing(windows):
    """A PWL source whose corners, every CORNER_STEP inside each window, hold the time step there."""
    points = ["0 0"]
    level = 0
    for start, end in windows:
        at = start
        while at <= end:
            points.append(f"{at:.12g} {level}")
            level = 1 - level
            at += CORNER_STEP
    return "\n".join([f"vforce force 0 pwl({' '.join(points)})", "rforce force 0 1meg"])


def deck(header, netlist, range_level, stop, output, windows=None):
    saved = " ".join(NODES.values())
    return "\n".join([
        "* cedwake phase hand-over",
        f".include {header}",
        f".include {netlist}",
        stimulus(range_level),
        forcing(windows) if windows else "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {STEP_NS}n {stop:.9g}",
        f"wrdata {output} {saved}",
        ".endc",
        ".end",
        "",
    ])


def renamed(wave):
    """A waveform with the control's nets under their short names."""
    names = {saved: short for short, saved in NODES.items()}
    return {names.get(name, name): values for name, values in wave.items()}


def simulate(folder, name, text, stop):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    print(f"handover: running {name}", file=sys.stderr, flush=True)
    run_ngspice(f"{name}.sp", folder, f"{name}.log")
    wave = read_wave(os.path.join(folder, f"{name}.txt"))
    check_end(wave, stop, name)
    return renamed(wave)


def main():
    first = sys.argv[1:] == ["--first"]
    if sys.argv[1:] and not first:
        raise MeasureError("usage: handover.py [--first]")
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    waves = {}
    for tag, (range_level, stop, count) in (FIRST_RANGES if first else RANGES).items():
        # Find the hand-overs at the usual step
        coarse = simulate(folder, f"coarse_{tag}", deck(header, netlist, range_level, stop, f"coarse_{tag}.txt"),
                          stop)
        swings = [at for at, _ in level_crossings(coarse, "v(q)") if ENABLE < at < stop - AFTER]
        if len(swings) < count:
            raise MeasureError(f"{tag} range: Q switches {len(swings)} times in the coarse run, {count} needed")

        # Run again with the step held fine around each of them, up to one window past the last
        centres = swings[:count]
        for run in range(1, FINE_RUNS + 1):
            windows = [(at - BEFORE, at + AFTER) for at in centres]
            end = windows[-1][1] + AFTER
            name = f"fine_{tag}" if run == 1 else f"fine_{tag}_{run}"
            fine = simulate(folder, name, deck(header, netlist, range_level, end, f"{name}.txt", windows), end)
            moved = [at for at, _ in level_crossings(fine, "v(q)") if ENABLE < at < end][:count]
            if len(moved) < count:
                raise MeasureError(f"{tag} range: Q switches {len(moved)} times in {name}, {count} needed")
            drift = max(abs(new - old) for new, old in zip(moved, centres))
            if drift <= DRIFT:
                break
            print(f"handover: {name}: a Q swing lies {drift * 1e9:.1f} ns from the swing that placed its window",
                  file=sys.stderr, flush=True)
            centres = moved
        else:
            raise MeasureError(f"{tag} range: the fine runs still move Q by {drift * 1e9:.1f} ns after {FINE_RUNS}")
        waves[tag] = fine
    print_figures(measure_handover(waves, minimum=1 if first else 2))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError) as error:
        print(f"handover: {error}", file=sys.stderr)
        sys.exit(1)
