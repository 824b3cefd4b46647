#!/usr/bin/env python3
# Model parameters from block runs, and the model's period error
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (HIGH_FRACTION, LOW_FRACTION, MeasureError, column, first_crossing,  # noqa: E402
                     full_swing_edges, settle, value_at)

RANGES = ("high", "low")
QUANTITIES = ("slope", "decision", "delay")
# Levels of the first ramp after en that fix the reference's start-up. Both lie below the lowest decision level.
START_LEVELS = (0.05, 0.25)
# Ramp levels from which the slope is taken
LEVEL_START = 0.05
LEVEL_STEP = 0.025
LEAST_STEPS = 4


def local_slopes(wave, vc, after, before):
    """Slopes (V/s) of vc over each step of the ramp levels that it passes between two times."""
    slopes = []
    level = LEVEL_START
    try:
        last = first_crossing(wave, vc, volts=level, after=after)
    except MeasureError:
        return slopes
    while True:
        try:
            now = first_crossing(wave, vc, volts=level + LEVEL_STEP, after=last)
        except MeasureError:
            break
        if now > before:
            break
        slopes.append(LEVEL_STEP / (now - last))
        level += LEVEL_STEP
        last = now
    return slopes


def ramp(wave, vc, release_signal, fire_signal, after):
    """Ramp slope of vc and the time from the release of its reset to firing.

    The slope is the least over steps of LEVEL_STEP, because the charge that the mirror's output node
    dumps at the switch steepens the start of the ramp and regeneration steepens its end.
    """
    release = first_crossing(wave, release_signal, 0.5, falling=True, after=after)
    time = wave["time"]
    if value_at(time, column(wave, vc), release) >= LEVEL_START:
        raise MeasureError(f"{vc} is not reset at the release at {release:g} s")
    try:
        fire = first_crossing(wave, fire_signal, 0.5, after=release)
    except MeasureError:
        raise MeasureError(f"{fire_signal} never fires after the release at {release:g} s") from None
    slopes = local_slopes(wave, vc, release, fire)
    if len(slopes) < LEAST_STEPS:
        raise MeasureError(f"{vc} passes only {len(slopes)} steps of {LEVEL_STEP:g} V before firing")
    return min(slopes), fire - release


def control_delay(wave, select_signal, release_signal, after):
    """Time from a latch input's rising edge to the release of the other phase's reset."""
    select = first_crossing(wave, select_signal, 0.5, after=after)
    release = first_crossing(wave, release_signal, 0.5, falling=True, after=select)
    return release - select


def block_parameters(wave, selects, ranges=RANGES):
    """Slope (V/us), decision level (V) and control delay (ns) of each of the given ranges.

    selects maps each range to the times at which the latch input d0 (to phase 1) and d1 (to phase 0) rise.
    vc0 ramps after the d1 pulse.
    """
    parameters = {}
    for name in ranges:
        to_phase1, to_phase0 = selects[name]
        slope, fire = ramp(wave, "v(vc0)", "v(r0)", "v(d0)", to_phase0)
        delay1 = control_delay(wave, "v(ctl_d0)", "v(r1)", to_phase1)
        delay0 = control_delay(wave, "v(ctl_d1)", "v(r0)", to_phase0)
        parameters[name] = {
            "slope": slope * 1e-6,
            "decision": slope * fire,
            "delay": 0.5 * (delay0 + delay1) * 1e9,
        }
    return parameters


def held_code(wave, bits):
    """Code that trim0 to trim<bits - 1> held through a run, each input within a tenth of the supply of a rail."""
    supply = column(wave, "v(vdd)")
    if min(supply) <= 0:
        raise MeasureError("the supply is not up throughout the run, so the trim levels cannot be read")
    code = 0
    for bit in range(bits):
        levels = [value / rail for value, rail in zip(column(wave, f"v(trim{bit})"), supply)]
        if min(levels) >= HIGH_FRACTION:
            code |= 1 << bit
        elif max(levels) > LOW_FRACTION:
            raise MeasureError(f"trim{bit} spans {min(levels):.3f} to {max(levels):.3f} of the supply")
    return code


def trim_terms(nominal, lowest, highest):
    """Slope, decision level and control delay of the lowest and highest codes over the nominal code's.

    Each argument holds block_parameters of one code's block run in both ranges. The slope's share is the copy
    ratio. Names carry the range for the low range only: trim_ratio_min is the high range's copy ratio at the
    lowest code and trim_delay_low_max the low range's delay share at the highest code.
    """
    terms = {}
    for name in RANGES:
        suffix = "" if name == "high" else f"_{name}"
        for quantity, label in (("slope", "ratio"), ("decision", "decision"), ("delay", "delay")):
            try:
                values = [run[name][quantity] for run in (nominal, lowest, highest)]
            except KeyError:
                raise MeasureError(f"a trim run gives no {name}-range {quantity}") from None
            if min(values) <= 0:
                raise MeasureError(f"a {name}-range {quantity} of the trim runs is not positive")
            terms[f"trim_{label}{suffix}_min"] = values[1] / values[0]
            terms[f"trim_{label}{suffix}_max"] = values[2] / values[0]
        low, high = terms[f"trim_ratio{suffix}_min"], terms[f"trim_ratio{suffix}_max"]
        if not low < 1.0 < high:
            raise MeasureError(f"the {name}-range copy ratios {low:.4f} and {high:.4f} do not bracket the "
                               "nominal code")
    return terms


def worst_code(errors):
    """Code with the largest period error magnitude (%) and that magnitude, from {code: error}."""
    if not errors:
        raise MeasureError("no code's period error to compare")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def ramp_voltage(elapsed, delay, tau):
    """Ramp, in units of the settled slope times 1 s, on a current that rises as 1 - exp(-(t - delay) / tau)."""
    late = elapsed - delay
    if late <= 0:
        return 0.0
    return late - tau * (1.0 - math.exp(-late / tau))


def fit_reference(first, second, slope):
    """Delay and time constant (s) of the reference's start that put the first ramp through both levels."""
    low, high = START_LEVELS
    if not 0 < first < second or slope <= 0:
        raise MeasureError("the first ramp does not rise through both start-up levels in order")

    def delay_for(tau):
        # The ramp falls as the delay grows, so bisect for the delay that puts it through the first level
        lower, upper = -first, first
        for _ in range(200):
            middle = 0.5 * (lower + upper)
            if slope * ramp_voltage(first, middle, tau) > low:
                lower = middle
            else:
                upper = middle
        return 0.5 * (lower + upper)

    def miss(tau):
        return slope * ramp_voltage(second, delay_for(tau), tau) - high

    # A ramp as fast as the settled slope or faster, as an overshooting start gives, is taken as a current
    # that steps to its settled value after the delay
    if miss(1e-12) <= 0:
        return first - low / slope, 0.0
    lower, upper = 1e-12, 10 * second
    if miss(upper) > 0:
        raise MeasureError("the first ramp is too straight for the start-up fit")
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if miss(middle) > 0:
            lower = middle
        else:
            upper = middle
    tau = math.sqrt(lower * upper)
    return delay_for(tau), tau


def reference_start(wave, slope_high, reset):
    """Start-up of the reference from the first ramp after en, against the settled high-range slope (V/us).

    The ramp must pass both levels before the first reset at reset (s), or a later ramp would be fitted.
    """
    enable = first_crossing(wave, "v(en)", 0.5)
    low, high = START_LEVELS
    first = first_crossing(wave, "v(vc0)", volts=low, after=enable) - enable
    second = first_crossing(wave, "v(vc0)", volts=high, after=enable) - enable
    if enable + second >= reset:
        raise MeasureError(f"the first ramp does not reach {high:g} V before the first reset at {reset:g} s")
    delay, tau = fit_reference(first, second, slope_high * 1e6)
    return {"reference_delay": delay * 1e6, "reference_tau": tau * 1e6}


def coefficients(points):
    """Relative change per volt and per degree of each quantity, from three operating points.

    points holds (supply, temperature, parameters) at the reference point first, then at another supply,
    then at another temperature.
    """
    (supply0, temp0, base), (supply1, temp1, by_supply), (supply2, temp2, by_temp) = points
    if supply1 == supply0 or temp1 != temp0 or temp2 == temp0 or supply2 != supply0:
        raise MeasureError("the second point must move only the supply and the third only the temperature")
    result = {}
    for name in RANGES:
        for quantity in QUANTITIES:
            value = base[name][quantity]
            if value <= 0:
                raise MeasureError(f"{quantity} of the {name} range is not positive")
            key = f"{quantity}_{name}"
            result[f"{key}_per_v"] = (by_supply[name][quantity] / value - 1.0) / (supply1 - supply0)
            result[f"{key}_per_c"] = (by_temp[name][quantity] / value - 1.0) / (temp2 - temp0)
    return result


def range_periods(edges, enable, change, end):
    """Settled periods (s) of the high range before the range change and of the low range after it."""
    high = settle(edges, enable, change)["period"]
    low = settle(edges, change, end)["period"]
    return {"high": high, "low": low}


def transistor_run(wave):
    """Settled periods (s) and mean settled slope (V/us) of vc0 of the whole circuit in each range, and the
    high range's settling from en (us) and edges before settling, as the startup bench takes them."""
    enable = first_crossing(wave, "v(en)", 0.5)
    change = first_crossing(wave, "v(range)", 0.5)
    end = wave["time"][-1]
    edges = full_swing_edges(wave)
    periods = range_periods(edges, enable, change, end)
    slopes = {}
    for name, (start, stop) in (("high", (enable, change)), ("low", (change, end))):
        window = stop - start
        slopes[name] = settled_slope(wave, "v(xdut.xblocks.vc0)", start + 0.5 * window, stop)
    high = settle(edges, enable, change)
    return {"periods": periods, "slopes": slopes, "t_settle_us": high["t_settle"] * 1e6,
            "settle_edges": high["settle_edges"]}


def settled_slope(wave, vc, start, stop):
    """Mean over the ramps that start in a window of each ramp's least slope (V/us)."""
    slopes = []
    now = start
    while True:
        try:
            rise = first_crossing(wave, vc, volts=LEVEL_START, after=now)
            fall = first_crossing(wave, vc, volts=LEVEL_START, falling=True, after=rise)
        except MeasureError:
            break
        if fall > stop:
            break
        steps = local_slopes(wave, vc, rise - 1e-12, fall)
        if len(steps) >= LEAST_STEPS:
            slopes.append(min(steps))
        now = fall
    if not slopes:
        raise MeasureError(f"no ramp of {vc} between {start:g} and {stop:g} s")
    return 1e-6 * sum(slopes) / len(slopes)


def read_edges(path):
    """Rising osc edges (s) that the model's testbench printed as 'edge NS' lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    edges = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] != "edge":
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: unparsed line")
            try:
                edges.append(float(fields[1]) * 1e-9)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if not edges:
        raise MeasureError(f"{path}: the model gave no edge")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"{path}: edges out of order")
    return edges


def period_error(model, transistor):
    """Error of the model's period in each range (%), and the larger magnitude of the two."""
    errors = {}
    for name in RANGES:
        if transistor[name] <= 0:
            raise MeasureError(f"the transistors' {name}-range period is not positive")
        errors[name] = 100.0 * (model[name] - transistor[name]) / transistor[name]
    return errors, max(abs(value) for value in errors.values())
