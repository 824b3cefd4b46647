#!/usr/bin/env python3
# cedwake production trim: the search at the trim point, then both ranges at the corner's own conditions
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_ngspice  # noqa: E402
import trim_code  # noqa: E402

# The trim point of production test: 25 C and 1.8 V, with the corner's process and passives
TRIM_SUPPLY = 1.8
TRIM_TEMP = 25.0

# Trim target (kHz). A part trimmed at 25 C and 1.8 V runs slower hot at the high supply and faster cold at the
# low supply. Trimmed to about 141 kHz, ff_hot's code 5 ran at 141.40 kHz at the trim point and 137.69 kHz at
# 70 C and 2.0 V (a factor of 0.9738), and ss_cold's code 51 at 140.47 kHz and 142.79 kHz at 0 C and 1.6 V
# (1.0165). The target that centres those two factors on 140 kHz is 2 x 140 / (0.9738 + 1.0165) = 140.7 kHz.
TARGET_KHZ = 140.7
NOMINAL_KHZ = {"high": 140.0, "low": 17.5}

# Search run: en at 5 us in the high range; from SWEEP_START the code counts through all 64 codes, one every
# CODE_SPAN, which holds at least one whole period after the one that holds the change at the lowest code of
# the slowest process (about 80 kHz). The period of the first code settles to 0.1% about 80 us after en at
# tt, against the 5% of the refstart row, so the count starts well after that.
ENABLE = 5e-6
SWEEP_START = 120e-6
CODE_SPAN = 40e-6
SWEEP_END = SWEEP_START + trim_code.CODES * CODE_SPAN
SWEEP_NODES = "v(vdd) v(osc) " + " ".join(f"v(trim{bit})" for bit in range(trim_code.BITS))

# Run at the corner's own conditions with the chosen code: the both_ranges stimulus, high range to 150 us
CORNER_END = 700e-6
CORNER_NODES = "v(vdd) v(en) v(range) v(osc)"


def sweep_deck(header, netlist):
    return "\n".join([
        "* cedwake trim search: every code in one high-range run at the trim point",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'cedwake.spice')}",
        "vdd vdd 0 {vdd}",
        f"ven en_drive 0 pwl(0 0 {ENABLE:.9g} 0 {ENABLE + 10e-9:.9g} {{vdd}})",
        "ren en_drive en 10k",
        "rrange 0 range 10k",
    ] + trim_code.counter(SWEEP_START, CODE_SPAN) + [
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
        f"save {SWEEP_NODES}",
        f"tran 5n {SWEEP_END:.9g}",
        f"wrdata sweep.txt {SWEEP_NODES}",
        ".endc",
        ".end",
        "",
    ])


def corner_deck(header, netlist, code):
    try:
        return trim_code.both_ranges_deck(
            f"cedwake both ranges at the corner's own supply and temperature, trim code {code}", header, netlist,
            code, CORNER_END, "corner.txt", CORNER_NODES)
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


def main():
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))

    # Search: the code nearest the target at the trim point
    sweep = simulate(folder, "sweep", sweep_deck(header, netlist), SWEEP_END)
    frequencies = {code: value * 1e-3 for code, value in measure.code_frequencies(sweep).items()}
    code = min(frequencies, key=lambda each: abs(frequencies[each] - TARGET_KHZ))

    # Both ranges with that code at the corner's own supply and temperature
    corner = measure.measure_freq(simulate(folder, "corner", corner_deck(header, netlist, code), CORNER_END))

    figures = {
        "code": code,
        "f_trim_khz": frequencies[code],
        "err_trim_pct": 100 * abs(frequencies[code] / TARGET_KHZ - 1),
        "f_corner_high_khz": corner["f_high_khz"],
        "err_corner_pct": 100 * abs(corner["f_high_khz"] / NOMINAL_KHZ["high"] - 1),
        "f_corner_low_khz": corner["f_low_khz"],
        "err_corner_low_pct": 100 * abs(corner["f_low_khz"] / NOMINAL_KHZ["low"] - 1),
        "ratio": corner["ratio"],
        "f_nominal_khz": frequencies[trim_code.NOMINAL],
    }
    figures.update(measure.trim_steps(frequencies, trim_code.NOMINAL))
    for each in sorted(frequencies):
        figures[f"f_code_{each:02d}_khz"] = frequencies[each]
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RunError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
