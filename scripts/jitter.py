#!/usr/bin/env python3
# Period jitter estimate from .noise
import argparse
import bisect
import collections
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (RAMP_LEVELS, MeasureError, column, first_crossing, full_swing_edges, print_figures,  # noqa: E402
                     read_wave)

BOLTZMANN = 1.380649e-23
LOG_POINTS_PER_DECADE = 200
WINDOW_SAMPLES = 16
WINDOW_CAP = 1000
PERIOD_AGREEMENT = 0.01
SHARE_FREQUENCY = 1e3
# A res_high_po segment of about 1 Mohm adds several percent of the charge-current noise at 1 kHz. A share
# below a tenth of a percent means that ngspice has left the resistors silent, and every figure would read low.
RESISTOR_SHARE_FLOOR = 1e-3

RESISTOR_CONTRIBUTION = re.compile(r"^onoise_r\..*\.(rbody|rhead)$")
TRIGGER_FILE = re.compile(r"_([0-9]+\.[0-9]+)\.raw$")

RAMP = "v(xdut.xblocks.vc0)"
RESET = "v(xdut.xblocks.r0)"
THYRISTOR = "v(xdut.xblocks.xcore.x0)"


def progress(text):
    print(f"jitter: {text}", file=sys.stderr, flush=True)


# ---- input files ----

def read_raw(path):
    """Read an ASCII rawfile of one real plot into {name: [values]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such rawfile")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: not a real ASCII plot (flags '{header.get('Flags')}')")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    if len(names) != count or lines[index + 1 + count] != "Values:":
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers, {points * (count + 1)} expected")
    data = {name: [] for name in names}
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise MeasureError(f"{path}: point {point} is out of order")
            position += 1
            for name in names:
                data[name].append(float(tokens[position]))
                position += 1
    except ValueError:
        raise MeasureError(f"{path}: unparsed number near point {point}") from None
    if not all(math.isfinite(value) for values in data.values() for value in values):
        raise MeasureError(f"{path}: value is not finite")
    frequency = data.get("frequency")
    if not frequency or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: no rising frequency column")
    return data


def read_columns(path):
    """Read a wrdata table of any scale into {name: [values]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
    return columns


# ---- spectra ----

def log_interpolate(xs, ys, x):
    """Power-law interpolation of a positive quantity, clamped to the end points."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    x0, x1, y0, y1 = xs[low], xs[high], ys[low], ys[high]
    if y0 <= 0 or y1 <= 0:
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    share = math.log(x / x0) / math.log(x1 / x0)
    return math.exp(math.log(y0) + share * math.log(y1 / y0))


def sinc(x):
    if x == 0:
        return 1.0
    return math.sin(math.pi * x) / (math.pi * x)


Window = collections.namedtuple("Window", "exact average length")


def integrate(frequency, density, window):
    """Integral of a one-sided power density times a window, from the first frequency to the last.

    The window oscillates in frequency with a period of 1/length. It is sampled 16 times a period up to
    1000/length, and its mean over a period is taken beyond, where the remainder is below 0.1%.
    """
    start, stop = frequency[0], frequency[-1]
    steps = max(int(LOG_POINTS_PER_DECADE * math.log10(stop / start)), 1)
    grid = {start * (stop / start) ** (step / steps) for step in range(steps + 1)}
    cap = min(WINDOW_CAP / window.length, stop)
    spacing = 1 / (WINDOW_SAMPLES * window.length)
    grid.update(start + spacing * step for step in range(int((cap - start) / spacing) + 1))
    total = 0.0
    previous = None
    for f in sorted(grid):
        weight = window.exact(f) if f <= cap else window.average(f)
        value = log_interpolate(frequency, density, f) * weight
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (f - previous[0])
        previous = (f, value)
    return total


def charge_window(ramp, spacing):
    """Two ramps of one current source, each ramp long, their starts spacing apart."""
    return Window(exact=lambda f: (ramp * sinc(f * ramp)) ** 2 * 4 * math.cos(math.pi * f * spacing) ** 2,
                  average=lambda f: 1 / (math.pi * f) ** 2,
                  length=max(ramp, spacing))


def trigger_window(averaging):
    return Window(exact=lambda f: sinc(f * averaging) ** 2,
                  average=lambda f: 0.5 / (math.pi * f * averaging) ** 2,
                  length=averaging)


def resistor_share(spectra, at=SHARE_FREQUENCY):
    """Share of the output noise power at one frequency that comes from res_high_po segments."""
    names = [name for name in spectra if RESISTOR_CONTRIBUTION.match(name)]
    if not names:
        raise MeasureError("the charge-current spectrum lists no res_high_po contribution")
    if "onoise_spectrum" not in spectra:
        raise MeasureError("the charge-current spectrum has no onoise_spectrum")
    frequency = spectra["frequency"]
    total = log_interpolate(frequency, spectra["onoise_spectrum"], at) ** 2
    if total <= 0:
        raise MeasureError("the charge current has no noise")
    return sum(log_interpolate(frequency, spectra[name], at) ** 2 for name in names) / total


def trigger_spectrum(files, level):
    """Input-referred noise density of the thyristor NMOS at a gate level, between the trial levels."""
    trials = sorted(files.items())
    levels = [trial for trial, _ in trials]
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"trigger level {level:.3f} V lies outside the trial levels "
                           f"{levels[0]:g} to {levels[-1]:g} V")
    for (below, lower), (above, upper) in zip(trials, trials[1:]):
        if below <= level <= above:
            break
    if lower["frequency"] != upper["frequency"]:
        raise MeasureError("the trial spectra have different frequency points")
    share = (level - below) / (above - below)
    density = [math.exp((1 - share) * math.log(a * a) + share * math.log(b * b))
               for a, b in zip(lower["inoise_spectrum"], upper["inoise_spectrum"])]
    return lower["frequency"], density


def slope_factor(sweep, level):
    """n*UT of the thyristor NMOS at a gate level, as Id over gm, from its DC sweep."""
    gate, current = sweep
    for index in range(1, len(gate)):
        if gate[index - 1] <= level <= gate[index]:
            if current[index - 1] <= 0 or current[index] <= 0:
                raise MeasureError(f"thyristor NMOS current is not positive near {level:.3f} V")
            return (gate[index] - gate[index - 1]) / math.log(current[index] / current[index - 1])
    raise MeasureError(f"trigger level {level:.3f} V lies outside the DC sweep")


# ---- ramp timing ----

def sample(time, values, at):
    index = min(max(bisect.bisect_left(time, at), 1), len(time) - 1)
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def ramp_timing(wave):
    """Settled period, the last ramp of vc0 (r0 low), its slope and the trigger level on vc0.

    The ramp ends where r0 rises again, a few nanoseconds after the thyristor fires. d0 itself is cut short by
    that reset and can stay below mid-supply in the low range.
    """
    time = wave["time"]
    edges = full_swing_edges(wave)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < 2:
        raise MeasureError(f"only {len(periods)} full-swing periods, 2 needed")
    last, before = periods[-1], periods[-2]
    if abs(last - before) > PERIOD_AGREEMENT * last:
        raise MeasureError(f"the last two periods differ by {100 * abs(last - before) / last:.2f}%: not settled")
    period = 0.5 * (last + before)

    # Find the last complete ramp of phase 0
    release = None
    search = edges[-2] - period
    while True:
        try:
            candidate = first_crossing(wave, RESET, 0.5, falling=True, after=search)
            fire = first_crossing(wave, RESET, 0.5, after=candidate)
        except MeasureError:
            break
        release, firing = candidate, fire
        search = fire
    if release is None:
        raise MeasureError("no ramp of vc0 from reset to firing in the settled part")

    # Time the straight part of the ramp
    low, high = RAMP_LEVELS
    start = first_crossing(wave, RAMP, volts=low, after=release)
    end = first_crossing(wave, RAMP, volts=high, after=release)
    if end > firing:
        raise MeasureError(f"vc0 fires before it reaches {high:g} V")
    slope = (high - low) / (end - start)

    # Take the trigger level where x0 falls through mid-supply, which is where the output inverter switches
    try:
        switch = first_crossing(wave, THYRISTOR, 0.5, falling=True, after=end)
    except MeasureError:
        raise MeasureError("x0 never falls through mid-supply during the ramp") from None
    if switch > firing:
        raise MeasureError("x0 falls through mid-supply only after r0 ends the ramp")
    ramp = column(wave, RAMP)
    return {"period": period, "ramp": firing - release, "slope": slope, "trigger": sample(time, ramp, switch)}


# ---- estimate ----

def estimate(current, charge, trigger_files, sweep, timing, temperature):
    """Variances of the period from the charge current, the two triggers and the two resets."""
    ramp, half, slope = timing["ramp"], 0.5 * timing["period"], timing["slope"]
    frequency = charge["frequency"]
    density = [value * value for value in charge["onoise_spectrum"]]
    charge_variance = integrate(frequency, density, charge_window(ramp, half)) / current ** 2

    level = timing["trigger"]
    averaging = slope_factor(sweep, level) / slope
    trigger_frequency, trigger_density = trigger_spectrum(trigger_files, level)
    trigger_variance = 2 * integrate(trigger_frequency, trigger_density, trigger_window(averaging)) / slope ** 2

    capacitance = current / slope
    reset_variance = 2 * BOLTZMANN * temperature / capacitance / slope ** 2
    return {"charge": charge_variance, "trigger": trigger_variance, "reset": reset_variance,
            "averaging": averaging, "capacitance": capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the period jitter of cedwake from .noise spectra.")
    parser.add_argument("operating_point", help="wrdata of the charge path's operating point, with i(vcharge)")
    parser.add_argument("charge", help="ASCII rawfile of the charge-current spectrum, one device a column")
    parser.add_argument("sweep", help="wrdata of the thyristor NMOS current against its gate")
    parser.add_argument("high", help="waveform of the high range")
    parser.add_argument("low", help="waveform of the low range")
    parser.add_argument("triggers", nargs="+", help="rawfiles of the trigger spectra, named ..._LEVEL.raw")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default: $SIGNOFF_TEMP)")
    arguments = parser.parse_args(argv)

    def path(name):
        return os.path.join(arguments.dir, name)

    try:
        temperature = arguments.temp
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise MeasureError("no temperature: give --temp or set SIGNOFF_TEMP")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        kelvin = temperature + 273.15

        progress("reading the operating point")
        point = read_columns(path(arguments.operating_point))
        if "i(vcharge)" not in point:
            raise MeasureError(f"{arguments.operating_point}: no i(vcharge) column")
        current = point["i(vcharge)"][0]
        if current <= 0:
            raise MeasureError(f"charge current {current:g} A is not positive")
        progress(f"charge current {current * 1e9:.2f} nA")

        progress("reading the charge-current spectrum")
        charge = read_raw(path(arguments.charge))
        share = resistor_share(charge)
        progress(f"res_high_po share of the charge-current noise at 1 kHz {100 * share:.2f}%")
        if share < RESISTOR_SHARE_FLOOR:
            raise MeasureError(f"the res_high_po segments give {100 * share:.3g}% of the charge-current noise at "
                               f"1 kHz: ngspice has left the resistors silent, so the estimate would read low")

        progress("reading the trigger spectra")
        trigger_files = {}
        for name in arguments.triggers:
            match = TRIGGER_FILE.search(name)
            if not match:
                raise MeasureError(f"{name}: name must end in _LEVEL.raw")
            trigger_files[float(match.group(1))] = read_raw(path(name))
        if len(trigger_files) < 2:
            raise MeasureError("at least two trigger levels are needed")
        table = read_columns(path(arguments.sweep))
        if "i(vcore_t)" not in table or len(table) != 2:
            raise MeasureError(f"{arguments.sweep}: needs the gate sweep and i(vcore_t)")
        gate = next(values for name, values in table.items() if name != "i(vcore_t)")
        sweep = (gate, table["i(vcore_t)"])

        figures = {"charge_na": current * 1e9, "current_noise_share_resistors": share}
        for tag, name in (("high", arguments.high), ("low", arguments.low)):
            progress(f"timing the {tag} range")
            timing = ramp_timing(read_wave(path(name)))
            parts = estimate(current, charge, trigger_files, sweep, timing, kelvin)
            total = math.sqrt(parts["charge"] + parts["trigger"] + parts["reset"])
            progress(f"{tag} range: period {timing['period'] * 1e6:.3f} us, ramp {timing['ramp'] * 1e6:.3f} us, "
                     f"trigger {timing['trigger'] * 1e3:.0f} mV, averaging {parts['averaging'] * 1e9:.0f} ns")
            figures.update({
                f"jitter_{tag}_ns": total * 1e9,
                f"jitter_{tag}_ppm": total / timing["period"] * 1e6,
                f"jitter_{tag}_charge_ns": math.sqrt(parts["charge"]) * 1e9,
                f"jitter_{tag}_trigger_ns": math.sqrt(parts["trigger"]) * 1e9,
                f"jitter_{tag}_reset_ns": math.sqrt(parts["reset"]) * 1e9,
                f"period_{tag}_us": timing["period"] * 1e6,
                f"ramp_{tag}_us": timing["ramp"] * 1e6,
                f"trigger_{tag}_mv": timing["trigger"] * 1e3,
                f"capacitance_{tag}_ff": parts["capacitance"] * 1e15,
            })
    except MeasureError as error:
        print(f"jitter: ERROR: {error}", file=sys.stderr)
        return 1
    progress("estimate from .noise and kT/C only: ngspice devices are silent in transient")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
