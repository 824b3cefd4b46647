#!/usr/bin/env python3
# cedwake production trim: the search at the trim point, then both ranges at the corner's own conditions
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_decks, run_ngspice  # noqa: E402
import trim_code  # noqa: E402

# Transient step of every run (ns)
STEP_NS = 5

# The trim point of production test: 25 C and 1.8 V, with the corner's process and passives
TRIM_SUPPLY = 1.8
TRIM_TEMP = 25.0

# Trim target (kHz). A part trimmed at 25 C and 1.8 V runs slower hot at the high supply and faster cold at the
# low supply. Trimmed to about 141 kHz, ff_hot's code 5 ran at 141.40 kHz at the trim point and 137.69 kHz at
# 70 C and 2.0 V (a factor of 0.9738), and ss_cold's code 51 at 140.47 kHz and 142.79 kHz at 0 C and 1.6 V
# (1.0165). The target that centres those two factors on 140 kHz is 2 x 140 / (0.9738 + 1.0165) = 140.7 kHz.
TARGET_KHZ = 140.7
NOMINAL_KHZ = {"high": 140.0, "low": 17.5}

# Code runs: en at 5 us in the high range with the code held from the start; the frequency is taken over the
# CODE_SPAN from CODE_START, as the sweep of every code took it over each code's span. The span holds at least
# one whole period after the one that holds its start at the lowest code of the slowest process (about 80 kHz),
# and the period settles to 0.1% about 80 us after en at tt, against the 5% of the refstart row.
ENABLE = 5e-6
CODE_START = 120e-6
CODE_SPAN = 40e-6
CODE_END = CODE_START + CODE_SPAN
CODE_NODES = "v(vdd) v(osc)"

# Sweep of every code in one run, outside CI: from CODE_START the code counts up, one every CODE_SPAN
SWEEP_END = CODE_START + trim_code.CODES * CODE_SPAN
SWEEP_NODES = "v(vdd) v(osc) " + " ".join(f"v(trim{bit})" for bit in range(trim_code.BITS))

# Run at the corner's own conditions with the chosen code: the both_ranges stimulus, high range to 150 us
CORNER_END = 700e-6
CORNER_NODES = "v(vdd) v(en) v(range) v(osc)"


def trim_point_deck(title, header, netlist, drive, end, output, nodes):
    """A high-range run at the trim point with the given trim drive lines, run to end (s) into output."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'cedwake.spice')}",
        "vdd vdd 0 {vdd}",
        f"ven en_drive 0 pwl(0 0 {ENABLE:.9g} 0 {ENABLE + 10e-9:.9g} {{vdd}})",
        "ren en_drive en 10k",
        "rrange 0 range 10k",
    ] + drive + [
        f"xdut vdd 0 en range osc {trim_code.NETS} cedwake",
        "cload osc 0 20f",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam vdd={TRIM_SUPPLY:g}",
        "reset",
        f"option temp={TRIM_TEMP:g}",
        f"save {nodes}",
        f"tran {STEP_NS:g}n {end:.9g}",
        f"wrdata {output} {nodes}",
        ".endc",
        ".end",
        "",
    ])


def code_deck(header, netlist, code):
    return trim_point_deck(f"cedwake trim search: code {code} at the trim point", header, netlist,
                           trim_code.ties(code), CODE_END, f"code_{code:02d}.txt", CODE_NODES)


def sweep_deck(header, netlist):
    return trim_point_deck("cedwake trim sweep: every code in one high-range run at the trim point", header,
                           netlist, trim_code.counter(CODE_START, CODE_SPAN), SWEEP_END, "sweep.txt", SWEEP_NODES)


def corner_deck(header, netlist, code):
    try:
        return trim_code.both_ranges_deck(
            f"cedwake both ranges at the corner's own supply and temperature, trim code {code}", header, netlist,
            code, CORNER_END, "corner.txt", CORNER_NODES, STEP_NS)
    except ValueError as error:
        raise RunError(str(error)) from None


def simulate(folder, name, text, stop):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    print(f"trim: running {name} to {stop * 1e6:g} us", file=sys.stderr, flush=True)
    run_ngspice(f"{name}.sp", folder, f"{name}.log")
    wave = measure.read_wave(os.path.join(folder, f"{name}.txt"))
    check_end(wave, stop, name)
    return wave


def code_runs(folder, header, netlist, codes):
    """Frequency (Hz) of each code from its own run at the trim point, the runs of one round side by side."""
    names = {code: f"code_{code:02d}" for code in codes}
    print(f"trim: running codes {', '.join(str(code) for code in codes)} to {CODE_END * 1e6:g} us",
          file=sys.stderr, flush=True)
    folders = run_decks(folder, {names[code]: code_deck(header, netlist, code) for code in codes})
    frequencies = {}
    for code, name in names.items():
        wave = measure.read_wave(os.path.join(folders[name], f"{name}.txt"))
        check_end(wave, CODE_END, name)
        rising = measure.full_swing_edges(wave)
        frequencies[code] = measure.window_frequency(rising, CODE_START, CODE_END, f"trim code {code}")
        print(f"trim: code {code} ({trim_code.units(code)} units) runs at {frequencies[code] * 1e-3:.3f} kHz",
              file=sys.stderr, flush=True)
    return frequencies


def sweep(folder, header, netlist):
    """Every code's frequency from one counting run, and the code nearest the target."""
    wave = simulate(folder, "sweep", sweep_deck(header, netlist), SWEEP_END)
    frequencies = {code: value * 1e-3 for code, value in measure.code_frequencies(wave).items()}
    code = min(frequencies, key=lambda each: abs(frequencies[each] - TARGET_KHZ))
    figures = {
        "code": code,
        "units": trim_code.units(code),
        "f_trim_khz": frequencies[code],
        "err_trim_pct": 100 * abs(frequencies[code] / TARGET_KHZ - 1),
        "f_nominal_khz": frequencies[trim_code.NOMINAL],
    }
    figures.update(measure.trim_steps(frequencies, trim_code.NOMINAL))
    for each in sorted(frequencies):
        figures[f"f_code_{each:02d}_khz"] = frequencies[each]
    return figures


def search(folder, header, netlist):
    """The search at the trim point, then both ranges with its code at the corner's own conditions."""
    code, found = measure.trim_search(trim_code.code_units(), TARGET_KHZ * 1e3, trim_code.NOMINAL,
                                      lambda codes: code_runs(folder, header, netlist, codes))
    frequencies = {each: value * 1e-3 for each, value in found.items()}
    corner = measure.measure_freq(simulate(folder, "corner", corner_deck(header, netlist, code), CORNER_END))
    figures = {
        "code": code,
        "units": trim_code.units(code),
        "codes_simulated": len(frequencies),
        "f_trim_khz": frequencies[code],
        "err_trim_pct": 100 * abs(frequencies[code] / TARGET_KHZ - 1),
        "f_corner_high_khz": corner["f_high_khz"],
        "err_corner_pct": 100 * abs(corner["f_high_khz"] / NOMINAL_KHZ["high"] - 1),
        "f_corner_low_khz": corner["f_low_khz"],
        "err_corner_low_pct": 100 * abs(corner["f_low_khz"] / NOMINAL_KHZ["low"] - 1),
        "ratio": corner["ratio"],
        "f_nominal_khz": frequencies[trim_code.NOMINAL],
    }
    for each in sorted(frequencies):
        figures[f"f_code_{each:02d}_khz"] = frequencies[each]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="cedwake trim search at one corner, run through signoff.")
    parser.add_argument("--sweep", action="store_true", help="run every code in one run instead of the search")
    arguments = parser.parse_args(argv)
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    figures = sweep(folder, header, netlist) if arguments.sweep else search(folder, header, netlist)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RunError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
