#!/usr/bin/env python3
# Oscillator waveform measurements
import argparse
import math
import os
import re
import sys

SETTLE_TOLERANCE = 0.05
SETTLED_PERIODS = 5
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9
# Time the ramp between 50 and 200 mV. The lower level clears the step that the reset's falling gate couples
# onto vck, and the upper one stays below the ramp's bend, which starts near 250 mV in the low range at ff_hot.
RAMP_LEVELS = (0.05, 0.2)
RAMP_STRAIGHTNESS = 0.02


class MeasureError(Exception):
    pass


def print_figures(figures):
    """Print each figure as one 'name = value' line, the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_wave(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    scale names the first column: time for a transient, v-sweep for a DC sweep of a voltage source.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform")
    names = lines[0]
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header must start with '{scale}' and name each column once")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[scale]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"waveform has no column {name}")
    return wave[name]


def zero_crossing(time, index, before, after):
    """Time at which a quantity going from before to after, between samples index-1 and index, is zero."""
    t0, t1 = time[index - 1], time[index]
    if after == before:
        return t1
    return t0 + (0.0 - before) * (t1 - t0) / (after - before)


def full_swing_edges(wave, signal="v(osc)"):
    """Mid-supply crossing times of the rising transitions that go rail to rail.

    A transition counts only where the signal left the bottom tenth of the supply and
    then reached the top tenth; its time is the last upward mid-supply crossing.
    """
    time = wave["time"]
    values = column(wave, signal)
    supply = column(wave, "v(vdd)")
    rising = []
    was_low = False
    last_up = None
    for index in range(len(time)):
        level, value = supply[index], values[index]
        if index > 0:
            before = values[index - 1] - 0.5 * supply[index - 1]
            after = value - 0.5 * level
            if before < 0 <= after:
                last_up = zero_crossing(time, index, before, after)
        if value <= LOW_FRACTION * level:
            was_low = True
            last_up = None
        elif value >= HIGH_FRACTION * level and was_low and last_up is not None:
            rising.append(last_up)
            was_low = False
    return rising


def first_crossing(wave, signal, fraction=None, falling=False, after=0.0, volts=None):
    """First crossing at or after a time of a fraction of the supply, or of a level in volts, upward unless falling."""
    time = wave["time"]
    values = column(wave, signal)
    supply = column(wave, "v(vdd)")
    sign = -1.0 if falling else 1.0
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        level_before = volts if volts is not None else fraction * supply[index - 1]
        level_now = volts if volts is not None else fraction * supply[index]
        before = sign * (values[index - 1] - level_before)
        now = sign * (values[index] - level_now)
        if before < 0 <= now:
            crossing = zero_crossing(time, index, before, now)
            if crossing >= after:
                return crossing
    way = "falls" if falling else "rises"
    level = f"{volts:g} V" if volts is not None else f"{fraction:g} of the supply"
    raise MeasureError(f"{signal} never {way} through {level}")


def supply_up_time(wave):
    """Time at which vdd first reaches its final value (within 0.1%)."""
    time = wave["time"]
    supply = column(wave, "v(vdd)")
    final = supply[-1]
    if final <= 0:
        raise MeasureError("supply never comes up")
    for index, value in enumerate(supply):
        if value >= final * (1 - 1e-3):
            return time[index]
    raise MeasureError("supply never reaches its final value")


def settle(edges, start, end):
    """Settling of a series of rising edges after start, up to the end of the window."""
    edges = [edge for edge in edges if start < edge <= end]
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < SETTLED_PERIODS:
        raise MeasureError(f"only {len(periods)} full-swing periods, {SETTLED_PERIODS} needed")
    settled = sum(periods[-SETTLED_PERIODS:]) / SETTLED_PERIODS
    if edges[-1] < end - 2 * settled:
        raise MeasureError("oscillation stops before the end of the run")
    first = len(periods)
    for index in range(len(periods) - 1, -1, -1):
        if abs(periods[index] - settled) > SETTLE_TOLERANCE * settled:
            break
        first = index
    if first == len(periods):
        raise MeasureError("the last period is off the settled period")
    return {
        "period": settled,
        "t_settle": max(edges[first] - start, 0.0),
        "clean_cycles": len(periods) - first,
        "settle_edges": first,
    }


def mean_between(time, values, start, end):
    """Time-weighted mean of a sampled signal over [start, end]."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], end)
        if t1 <= t0:
            continue
        v0 = interpolate(time, values, index, t0)
        v1 = interpolate(time, values, index, t1)
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (end - start)


def interpolate(time, values, index, at):
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def supply_current(wave):
    """Current delivered by the supplies: the sum of every i() column, sign turned."""
    names = [name for name in wave if name.startswith("i(")]
    if not names:
        raise MeasureError("waveform has no supply current column")
    return names, [-sum(wave[name][index] for name in names) for index in range(len(wave["time"]))]


# ---- measurements ----

def measure_startup(wave, origin="en"):
    time = wave["time"]
    if origin == "en":
        start = first_crossing(wave, "v(en)", 0.5)
    else:
        start = supply_up_time(wave)
    rising = full_swing_edges(wave)
    result = settle(rising, start, time[-1])
    return {
        "t_settle_us": result["t_settle"] * 1e6,
        "clean_cycles": result["clean_cycles"],
        "f_khz": 1e-3 / result["period"],
        "settle_edges": result["settle_edges"],
    }


def range_windows(wave):
    """High-range window up to the range change, low-range window after it."""
    time = wave["time"]
    change = first_crossing(wave, "v(range)", 0.5)
    start = first_crossing(wave, "v(en)", 0.5)
    return (start, change), (change, time[-1])


def measure_freq(wave):
    rising = full_swing_edges(wave)
    high, low = range_windows(wave)
    period_high = settle(rising, *high)["period"]
    period_low = settle(rising, *low)["period"]
    return {
        "f_high_khz": 1e-3 / period_high,
        "f_low_khz": 1e-3 / period_low,
        "ratio": period_low / period_high,
    }


def measure_sweep(points, reference):
    """Peak-to-peak frequency over a sweep, as a share of the reference point."""
    if reference not in points:
        raise MeasureError(f"no sweep point at the reference {reference:g}")
    result = {}
    for key in ("high", "low"):
        values = {point: figures[f"f_{key}_khz"] for point, figures in points.items()}
        spread = max(values.values()) - min(values.values())
        result[f"{key}_pct"] = 100.0 * spread / values[reference]
    return result


def measure_power(wave, periods=10):
    time = wave["time"]
    rising = full_swing_edges(wave)
    start = first_crossing(wave, "v(en)", 0.5)
    settle(rising, start, time[-1])
    edges = [edge for edge in rising if edge > start]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {len(edges) - 1} periods to average, {periods} needed")
    window = (edges[-periods - 1], edges[-1])
    names, current = supply_current(wave)
    mean = mean_between(time, current, *window)
    if mean <= 0:
        raise MeasureError("mean supply current is not positive: the supply sinks current")
    supply = mean_between(time, column(wave, "v(vdd)"), *window)
    result = {"p_uw": mean * supply * 1e6, "i_na": mean * 1e9}
    if len(names) > 1:
        for name in names:
            result[f"i_{name[2:-1]}_na"] = -mean_between(time, wave[name], *window) * 1e9
    return result


def measure_powerdown(wave, begin=60e-6, end=100e-6):
    time = wave["time"]
    fall = first_crossing(wave, "v(en)", 0.5, falling=True)
    _, current = supply_current(wave)
    mean = mean_between(time, current, fall + begin, fall + end)
    if mean <= 0:
        raise MeasureError("mean supply current is not positive: the supply sinks current")
    return {"i_na": mean * 1e9}


def reference_settle(wave, start, final, signal):
    """Time after start from which the current stays within 5% of final."""
    time = wave["time"]
    current = column(wave, signal)
    band = SETTLE_TOLERANCE * abs(final)
    if abs(current[-1] - final) > band:
        raise MeasureError("the reference current never settles within 5%")
    for index in range(len(time) - 1, -1, -1):
        excess = abs(current[index] - final) - band
        if excess > 0:
            after = abs(current[index + 1] - final) - band
            entry = zero_crossing(time, index + 1, excess, after)
            return max(entry - start, 0.0)
    return 0.0


def tail_mean(wave, signal, share=0.1):
    time = wave["time"]
    start = time[-1] - share * (time[-1] - time[0])
    return mean_between(time, column(wave, signal), start, time[-1])


def window_of(wave, end):
    """The samples of a waveform up to a time."""
    count = sum(1 for moment in wave["time"] if moment <= end)
    if count < 2:
        raise MeasureError(f"fewer than two samples before {end:g} s")
    return {name: values[:count] for name, values in wave.items()}


def hold_window(wave, signal="v(hold)"):
    """Start and end of the forced collapse, at half the supply on its switches' gate drive."""
    start = first_crossing(wave, signal, 0.5)
    end = first_crossing(wave, signal, 0.5, falling=True, after=start)
    return start, end


def measure_collapse(wave, start, end, final, signal="i(vout)"):
    """Restart after a forced collapse: time from its end until the current stays within 5% of final."""
    time = wave["time"]
    current = column(wave, signal)
    held = [value for moment, value in zip(time, current) if start <= moment <= end]
    if not held or min(held) > 0.1 * final:
        raise MeasureError("the forced collapse does not take the reference current below 10%")
    # Judge the restart against the current before the collapse
    restarted = tail_mean(wave, signal)
    if abs(restarted - final) > SETTLE_TOLERANCE * final:
        raise MeasureError("the reference does not restart after the forced collapse")
    return reference_settle(wave, end, restarted, signal), peak(wave, signal, end)[1] / restarted


def measure_refstart(en_wave, ramp_wave, signal="i(vout)"):
    # Judge the start from en on the samples before the forced collapse
    collapse_start, collapse_end = hold_window(en_wave)
    start_wave = window_of(en_wave, collapse_start)
    start_en = first_crossing(start_wave, "v(en)", 0.5)
    if collapse_start <= start_en:
        raise MeasureError("the forced collapse begins before en rises")
    final = tail_mean(start_wave, signal)
    # Judge the current off over the second half of the wait, after the supply's own transient
    before = mean_between(start_wave["time"], column(start_wave, signal), 0.5 * start_en, start_en)
    if final <= 0 or abs(before) > SETTLE_TOLERANCE * final:
        raise MeasureError("en does not start the reference current")
    start_ramp = supply_up_time(ramp_wave)
    final_ramp = tail_mean(ramp_wave, signal)
    if abs(final_ramp - final) > SETTLE_TOLERANCE * final:
        raise MeasureError("the supply ramp leaves the reference at another current")
    en_time = reference_settle(start_wave, start_en, final, signal)
    ramp_time = reference_settle(ramp_wave, start_ramp, final_ramp, signal)
    collapse_time, overshoot_collapse = measure_collapse(en_wave, collapse_start, collapse_end, final, signal)
    # Peak of the current over its final value: after en in the first case, over the whole run in the second
    overshoot_en = peak(start_wave, signal, start_en)[1] / final
    overshoot_ramp = peak(ramp_wave, signal, 0.0)[1] / final_ramp
    return {
        "en_us": en_time * 1e6,
        "ramp_us": ramp_time * 1e6,
        "t_us": max(en_time, ramp_time) * 1e6,
        "i_na": final * 1e9,
        "overshoot_en": overshoot_en,
        "overshoot_ramp": overshoot_ramp,
        "overshoot": max(overshoot_en, overshoot_ramp),
        "collapse_us": collapse_time * 1e6,
        "overshoot_collapse": overshoot_collapse,
    }


def peak(wave, signal, start, end=float("inf")):
    """Time and value of the largest sample of a signal in [start, end]."""
    samples = [(moment, value) for moment, value in zip(wave["time"], column(wave, signal)) if start <= moment <= end]
    if not samples:
        raise MeasureError(f"{signal} has no samples between {start:g} and {end:g} s")
    # The earliest of equal samples
    return max(samples, key=lambda sample: sample[1])


def value_at(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            return interpolate(time, values, index, at)
    return values[-1]


def measure_decision(wave, range_high):
    """Ramp slope on vc0, time from the release of the reset to firing, and their product."""
    time = wave["time"]
    supply = column(wave, "v(vdd)")
    ramp = column(wave, "v(vc0)")
    output = column(wave, "v(d0)")

    # Find the release and check the state at it
    release = first_crossing(wave, "v(r0)", 0.5, falling=True)
    mid = 0.5 * value_at(time, supply, release)
    if (value_at(time, column(wave, "v(range)"), release) > mid) != range_high:
        wanted = "high" if range_high else "low"
        raise MeasureError(f"range is not {wanted} at the release")
    if value_at(time, output, release) > mid:
        raise MeasureError("d0 is already high at the release")
    if value_at(time, ramp, release) >= RAMP_LEVELS[0]:
        raise MeasureError("vc0 is not reset at the release")

    # Find the firing
    try:
        fire = first_crossing(wave, "v(d0)", 0.5, after=release)
    except MeasureError:
        raise MeasureError("d0 never fires after the release") from None

    # Time the ramp between its two levels and check that both halves agree
    low, high = RAMP_LEVELS
    levels = (low, 0.5 * (low + high), high)
    try:
        crossings = [first_crossing(wave, "v(vc0)", volts=level, after=release) for level in levels]
    except MeasureError:
        crossings = None
    if crossings is None or crossings[-1] > fire:
        raise MeasureError(f"vc0 does not rise through {low:g} and {high:g} V between the release and firing")
    slope = (high - low) / (crossings[2] - crossings[0])
    lower = (levels[1] - low) / (crossings[1] - crossings[0])
    upper = (high - levels[1]) / (crossings[2] - crossings[1])
    if abs(upper - lower) > RAMP_STRAIGHTNESS * slope:
        raise MeasureError(f"vc0 is not a straight ramp from {low:g} to {high:g} V: its halves differ by "
                           f"{100 * abs(upper - lower) / slope:.1f}%")
    tag = "low" if range_high else "high"
    return {f"vdec_{tag}_mv": 1e3 * slope * (fire - release), f"slope_{tag}_v_per_us": 1e-6 * slope,
            f"t_fire_{tag}_us": 1e6 * (fire - release)}


# ---- qualifier in the loop ----

MIN_CLOCK_PULSES = 3


def level_crossings(wave, signal, fraction=0.5):
    """Every crossing of a fraction of the supply, as (time, rising)."""
    time = wave["time"]
    values = column(wave, signal)
    supply = column(wave, "v(vdd)")
    crossings = []
    for index in range(1, len(time)):
        before = values[index - 1] - fraction * supply[index - 1]
        after = values[index] - fraction * supply[index]
        if (before < 0 <= after) or (before >= 0 > after):
            crossings.append((zero_crossing(time, index, before, after), after >= 0))
    return crossings


def pulses(wave, signal):
    """High pulses of a clock, one for each excursion above the bottom tenth of the supply.

    Each pulse holds its first upward and last downward mid-supply crossings (None where the
    excursion never crosses, or is still high at the end of the run), its start and whether it
    reached the top tenth.
    """
    time = wave["time"]
    values = column(wave, signal)
    supply = column(wave, "v(vdd)")
    found = []
    current = None
    for index in range(len(time)):
        level, value = supply[index], values[index]
        if current is None and value > LOW_FRACTION * level:
            current = {"start": time[index], "rise": None, "fall": None, "full": False, "closed": False}
            if index == 0 and value >= 0.5 * level:
                current["rise"] = time[0]
        if current is not None:
            if index > 0:
                before = values[index - 1] - 0.5 * supply[index - 1]
                after = value - 0.5 * level
                if before < 0 <= after and current["rise"] is None:
                    current["rise"] = zero_crossing(time, index, before, after)
                if before >= 0 > after:
                    current["fall"] = zero_crossing(time, index, before, after)
            if value >= HIGH_FRACTION * level:
                current["full"] = True
            if value <= LOW_FRACTION * level:
                current["closed"] = True
                found.append(current)
                current = None
    if current is not None:
        found.append(current)
    return found


def segment_name(rising):
    """Name of the part that a range edge starts: range high selects the low range."""
    return "to_low" if rising else "to_high"


def qualified_cycles(periods, first_pulse, settled):
    """Settled periods that end by first_pulse, counted back to the last unsettled one."""
    count = 0
    for begin, end in reversed([period for period in periods if period[1] <= first_pulse]):
        if abs((end - begin) - settled) > SETTLE_TOLERANCE * settled:
            break
        count += 1
    return count


def stop_times(wave, start):
    """Time of the stop request (en_req falling) and of the macro's en falling after it."""
    request = first_crossing(wave, "v(en_req)", 0.5, falling=True, after=start)
    time = wave["time"]
    if value_at(time, column(wave, "v(osc)"), request) < 0.5 * value_at(time, column(wave, "v(vdd)"), request):
        raise MeasureError("the stop request falls while osc is low, not under a pulse")
    return request, first_crossing(wave, "v(en)", 0.5, falling=True, after=request)


def measure_system(wave, changes=0, stop=False):
    """Qualified cycles before clk_out opens, bad clk_out pulses and the timing of range changes.

    The run is split at every range change, and each part is judged against its own settled
    osc period and high time (the means of its last five). With stop, the run ends in a stop
    request under an osc pulse: the judged run ends where en falls, and every clk_out pulse
    after that is bad.
    """
    time = wave["time"]
    supply = column(wave, "v(vdd)")
    for name in ("v(en)", "v(por_n)", "v(osc)", "v(clk_out)", "v(ready)", "v(range)"):
        column(wave, name)

    # Find the release of the clear, the stop and the range changes
    start = max(first_crossing(wave, "v(en)", 0.5), first_crossing(wave, "v(por_n)", 0.5))
    end = time[-1]
    if stop:
        request, end = stop_times(wave, start)
    moves = [(at, rising) for at, rising in level_crossings(wave, "v(range)") if start < at <= end]
    if len(moves) != changes:
        raise MeasureError(f"range changes {len(moves)} times after the clear is released, {changes} expected")
    bounds = [start] + [at for at, _ in moves] + [end]
    names = ["startup"] + [segment_name(rising) for _, rising in moves]

    # Split osc and clk_out into the parts
    osc_rising = full_swing_edges(wave)
    osc_pulses = [pulse for pulse in pulses(wave, "v(osc)") if pulse["full"] and pulse["closed"]]
    clock = pulses(wave, "v(clk_out)")
    clock_rising = [pulse["rise"] for pulse in clock if pulse["full"] and pulse["rise"] is not None]
    ready_falls = [at for at, rising in level_crossings(wave, "v(ready)") if not rising]

    def part_of(at):
        if at <= start:
            return None
        for index in range(len(names)):
            if bounds[index] < at <= bounds[index + 1]:
                return index
        return len(names) - 1

    parts = []
    for index, name in enumerate(names):
        lower, upper = bounds[index], bounds[index + 1]
        try:
            settled_run = settle(osc_rising, lower, upper)
        except MeasureError as error:
            raise MeasureError(f"osc in the {name} part: {error}") from None
        highs = [pulse["fall"] - pulse["rise"] for pulse in osc_pulses
                 if pulse["rise"] is not None and pulse["fall"] is not None
                 and lower < pulse["rise"] and pulse["fall"] <= upper]
        if len(highs) < SETTLED_PERIODS:
            raise MeasureError(f"osc in the {name} part: only {len(highs)} high times, {SETTLED_PERIODS} needed")
        edges = [edge for edge in osc_rising if lower < edge <= upper]
        opened = [at for at in clock_rising if lower < at <= upper]
        if len(opened) < MIN_CLOCK_PULSES:
            raise MeasureError(f"clk_out gives {len(opened)} pulses in the {name} part, "
                               f"{MIN_CLOCK_PULSES} needed to judge it")
        period = settled_run["period"]
        parts.append({
            "name": name,
            "period": period,
            "high": sum(highs[-SETTLED_PERIODS:]) / SETTLED_PERIODS,
            "qualified": qualified_cycles(list(zip(edges, edges[1:])), opened[0], period),
            "pulses": len(opened),
            "bad": 0,
        })

    # Judge every clk_out high time and runt
    for pulse in clock:
        index = part_of(pulse["start"])
        if index is None:
            raise MeasureError("clk_out rises before the clear is released")
        part = parts[index]
        if pulse["start"] > end:
            part["bad"] += 1
            continue
        if not pulse["closed"]:
            continue
        if not pulse["full"] or pulse["rise"] is None or pulse["fall"] is None:
            part["bad"] += 1
        elif abs((pulse["fall"] - pulse["rise"]) - part["high"]) > SETTLE_TOLERANCE * part["high"]:
            part["bad"] += 1

    # Judge every clk_out period, skipping the gaps while the gate is closed
    for earlier, later in zip(clock_rising, clock_rising[1:]):
        if later > end:
            continue
        part = parts[part_of(later)]
        length = later - earlier
        if length < 0.5 * part["period"]:
            part["bad"] += 1
        elif any(earlier < at < later for at in ready_falls):
            continue
        elif abs(length - part["period"]) > SETTLE_TOLERANCE * part["period"]:
            part["bad"] += 1

    figures = {
        "qualified_cycles": min(part["qualified"] for part in parts),
        "bad_pulses": sum(part["bad"] for part in parts),
        "clk_pulses": min(part["pulses"] for part in parts),
        "f_khz": 1e-3 / parts[0]["period"],
    }
    if stop:
        figures["stop_periods"] = (end - request) / parts[-1]["period"]
    if changes:
        clock_values = column(wave, "v(clk_out)")
        while_high = 0
        for at, _ in moves:
            index = next(index for index in range(1, len(time)) if time[index] >= at)
            if interpolate(time, clock_values, index, at) > 0.5 * interpolate(time, supply, index, at):
                while_high += 1
        figures["range_edges_clk_high"] = while_high
        figures["range_changes_clean"] = int(while_high == 0)
        for part in parts:
            figures[f"qualified_cycles_{part['name']}"] = part["qualified"]
            figures[f"bad_pulses_{part['name']}"] = part["bad"]
            figures[f"clk_pulses_{part['name']}"] = part["pulses"]
            figures[f"f_{part['name']}_khz"] = 1e-3 / part["period"]
    return figures


# ---- command line ----

# A span of one trim code shorter than this share of the median span is a passing code, where the inputs of a
# count cross mid-supply a few nanoseconds apart, and is left out
TRIM_PASSING = 0.1


def held_codes(wave, what):
    """Bits and the trim code at each sample, from the columns v(trim0), v(trim1), ..., each high above half the
    supply."""
    bits = sorted(int(match.group(1)) for match in (re.fullmatch(r"v\(trim(\d+)\)", name) for name in wave) if match)
    if not bits or bits != list(range(len(bits))):
        raise MeasureError(f"{what} must hold v(trim0) to v(trimN) with no bit missing")
    supply = column(wave, "v(vdd)")
    levels = [column(wave, f"v(trim{bit})") for bit in bits]
    return bits, [sum(1 << bit for bit in bits if levels[bit][index] > 0.5 * supply[index])
                  for index in range(len(supply))]


def trim_spans(wave):
    """Spans of constant trim code in a run whose trim inputs count through every code once: {code: (start, end)}.

    The bits are the columns v(trim0), v(trim1), ..., each high above half the supply.
    """
    bits, held = held_codes(wave, "waveform")
    spans = []
    for moment, code in zip(wave["time"], held):
        if spans and spans[-1][0] == code:
            spans[-1][2] = moment
        else:
            start = spans[-1][2] if spans else moment
            spans.append([code, start, moment])
    lengths = sorted(end - start for _, start, end in spans)
    shortest = TRIM_PASSING * lengths[len(lengths) // 2]
    found = {}
    for code, start, end in spans:
        if end - start < shortest:
            continue
        if code in found:
            raise MeasureError(f"trim code {code} is held twice")
        found[code] = (start, end)
    missing = sorted(set(range(2 ** len(bits))) - set(found))
    if missing:
        raise MeasureError(f"the run never holds trim codes {missing[:8]}")
    return found


def trim_steps(values, nominal):
    """Steps of a quantity over the trim codes, in percent of its value at the nominal code.

    The largest gap is taken between the values sorted, so it is the widest stretch that no code reaches; the
    smallest and largest step are taken from one code to the next.
    """
    reference = values[nominal]
    ordered = sorted(values.values())
    steps = [values[code + 1] - values[code] for code in range(len(values) - 1)]
    return {
        "gap_pct": 100 * max(later - earlier for earlier, later in zip(ordered, ordered[1:])) / reference,
        "step_min_pct": 100 * min(steps) / reference,
        "step_max_pct": 100 * max(steps) / reference,
        "ratio_min": ordered[0] / reference,
        "ratio_max": ordered[-1] / reference,
    }


def sweep_codes(wave):
    """Trim code of each point of a DC sweep of the code, read from the bits v(trim0), v(trim1), ...

    Each bit is high above half the supply. Every code must appear once, at the sweep value equal to it.
    """
    bits, codes = held_codes(wave, "sweep")
    for value, code in zip(wave["v-sweep"], codes):
        if abs(value - code) > 1e-6:
            raise MeasureError(f"sweep point {value:g} drives trim code {code}")
    if sorted(codes) != list(range(2 ** len(bits))):
        missing = sorted(set(range(2 ** len(bits))) - set(codes))
        raise MeasureError(f"the sweep must hold every trim code once; missing {missing[:8]}")
    return codes


def measure_trimgap(wave, nominal, signal="i(vout)"):
    """Copy ratio of every trim code: the mirror's output current at each point of a DC sweep of the code."""
    codes = sweep_codes(wave)
    currents = dict(zip(codes, column(wave, signal)))
    if min(currents.values()) <= 0:
        raise MeasureError("the mirror delivers no current at some trim code")
    figures = trim_steps(currents, nominal)
    figures["i_nominal_na"] = currents[nominal] * 1e9
    return figures


def window_frequency(rising, start, end, label):
    """Frequency over the whole periods of a window (Hz).

    The first rising edge after start ends a period that holds the window's start, so it only starts the count;
    the frequency is taken over the whole periods that follow up to end, of which there must be at least one.
    """
    edges = [edge for edge in rising if start < edge <= end][1:]
    if len(edges) < 2:
        raise MeasureError(f"{label}: {len(edges)} edges after the first, at least 2 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def code_frequencies(wave, signal="v(osc)"):
    """Frequency of every trim code in a run that steps the code while it oscillates (Hz), each over its span."""
    spans = trim_spans(wave)
    rising = full_swing_edges(wave, signal)
    return {code: window_frequency(rising, start, end, f"trim code {code}") for code, (start, end) in spans.items()}


# A search that has not found its code after this many rounds fails
TRIM_ROUNDS = 6


def trim_best(points, target):
    """Unit count whose frequency lies nearest the target; of two equally near, the lower."""
    return min(sorted(points), key=lambda count: abs(points[count] - target))


def trim_bracket(points, target):
    """Lower unit count of the simulated pairs one unit apart whose frequencies bracket the target."""
    return [count for count in sorted(points)
            if count + 1 in points and (points[count] - target) * (points[count + 1] - target) <= 0]


def trim_next(points, target, low, high):
    """Unit counts to simulate next, at most two, or none once the search is done.

    points maps each simulated unit count to its frequency. Once a pair one unit apart brackets the target, only
    the best count's missing neighbours are left. Before that, the estimate moves from the best count along the
    local slope to its nearest simulated count, and the two unsimulated counts nearest the estimate are taken.
    A slope that does not rise (a neighbour that steps backwards) gives no estimate, so the search steps one
    unit on from the best count towards the target instead, as frequency rises with units over the whole range.
    With one count simulated, its two neighbours are taken.
    """
    best = trim_best(points, target)
    if trim_bracket(points, target):
        return [count for count in (best - 1, best + 1) if low <= count <= high and count not in points]

    # estimate from the local slope
    others = [count for count in points if count != best]
    toward = 1 if points[best] < target else -1
    if others:
        nearest = min(others, key=lambda count: (abs(count - best), abs(points[count] - target)))
        slope = (points[best] - points[nearest]) / (best - nearest)
        estimate = best + (target - points[best]) / slope if slope > 0 else best + toward
    else:
        estimate = best
    if (best == high and estimate > high) or (best == low and estimate < low):
        raise MeasureError(f"the target lies beyond the reach of the trim: {points[best] * 1e-3:.3f} kHz at "
                           f"{best} units, the {'highest' if best == high else 'lowest'} count")
    estimate = min(max(estimate, low), high)

    return trim_nearest(points, estimate, low, high)


def trim_nearest(points, estimate, low, high):
    """The two unsimulated unit counts nearest an estimate, of two equally near the lower."""
    free = [count for count in range(low, high + 1) if count not in points]
    return sorted(sorted(free, key=lambda count: (abs(count - estimate), count))[:2])


def trim_search(units, target, nominal, simulate, rounds=TRIM_ROUNDS):
    """Code whose frequency lies nearest the target, found from few simulated codes.

    units maps every code to its copy units; codes of equal count are taken as one, the lowest code standing
    for its count and the nominal code for its own. simulate(codes) returns {code: frequency (Hz)} for a round of
    codes. The nominal code comes first, then the two counts nearest the count that its frequency predicts by
    units alone, then trim_next's counts until a pair one unit apart brackets the target and the best count has
    both neighbours.
    Returns the picked code and {code: frequency} of every simulated code, and fails where the pick lies at the
    edge of the counts simulated or the search runs out of rounds.
    """
    codes = {}
    for code in sorted(units, reverse=True):
        codes[units[code]] = code
    codes[units[nominal]] = nominal
    low, high = min(codes), max(codes)
    points = {}

    def run(counts):
        wanted = [codes[count] for count in counts]
        found = simulate(wanted)
        for count, code in zip(counts, wanted):
            value = found.get(code)
            if value is None or not value > 0:
                raise MeasureError(f"the search has no frequency for trim code {code}")
            points[count] = value

    # nominal code, then the two counts nearest the one that its frequency predicts
    run([units[nominal]])
    predicted = min(max(units[nominal] * target / points[units[nominal]], low), high)
    run(trim_nearest(points, predicted, low, high))

    # local slope and neighbours
    for _ in range(rounds):
        counts = trim_next(points, target, low, high)
        if not counts:
            break
        run(counts)
    else:
        raise MeasureError(f"the search found no pair of codes one unit apart around {target * 1e-3:.3f} kHz "
                           f"in {rounds} rounds")
    if not trim_bracket(points, target):
        raise MeasureError(f"no pair of simulated codes one unit apart brackets {target * 1e-3:.3f} kHz")

    best = trim_best(points, target)
    if best in (min(points), max(points)):
        raise MeasureError(f"the pick, code {codes[best]} ({best} units), lies at the edge of the codes simulated "
                           f"({min(points)} to {max(points)} units)")
    return codes[best], {codes[count]: value for count, value in points.items()}


def sweep_points(paths):
    points = {}
    for path in paths:
        match = re.search(r"_([-+0-9.]+)\.txt$", os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: name must end in _VALUE.txt")
        points[float(match.group(1))] = measure_freq(read_wave(path))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure cedwake waveforms written by wrdata.")
    kinds = ["startup", "powerup", "high", "freq", "sweep", "power", "powerdown", "refstart", "decision", "system",
             "trimgap"]
    parser.add_argument("kind", choices=kinds)
    parser.add_argument("waves", nargs="+", help="waveform files, relative to --dir")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--reference", type=float, help="sweep point that the spread is taken of")
    parser.add_argument("--changes", type=int, default=0, help="range changes that a system run holds")
    parser.add_argument("--stop", action="store_true", help="the system run ends in a stop request")
    parser.add_argument("--nominal", type=int, help="trim code whose copy ratio is 1.0")
    arguments = parser.parse_args(argv)
    paths = [os.path.join(arguments.dir, wave) for wave in arguments.waves]
    try:
        if arguments.kind in ("startup", "powerup"):
            origin = "en" if arguments.kind == "startup" else "supply"
            figures = measure_startup(read_wave(paths[0]), origin)
        elif arguments.kind == "high":
            figures = {"f_high_khz": measure_startup(read_wave(paths[0]))["f_khz"]}
        elif arguments.kind == "freq":
            figures = measure_freq(read_wave(paths[0]))
        elif arguments.kind == "sweep":
            if arguments.reference is None:
                raise MeasureError("sweep needs --reference")
            points = sweep_points(paths)
            figures = measure_sweep(points, arguments.reference)
            for point, values in sorted(points.items()):
                tag = f"{point:g}".replace(".", "p").replace("-", "m")
                figures[f"f_high_{tag}_khz"] = values["f_high_khz"]
                figures[f"f_low_{tag}_khz"] = values["f_low_khz"]
        elif arguments.kind == "power":
            figures = measure_power(read_wave(paths[0]))
        elif arguments.kind == "powerdown":
            figures = measure_powerdown(read_wave(paths[0]))
        elif arguments.kind == "trimgap":
            if arguments.nominal is None:
                raise MeasureError("trimgap needs --nominal")
            figures = measure_trimgap(read_wave(paths[0], scale="v-sweep"), arguments.nominal)
        elif arguments.kind == "system":
            figures = measure_system(read_wave(paths[0]), arguments.changes, arguments.stop)
        elif arguments.kind == "decision":
            if len(paths) != 2:
                raise MeasureError("decision needs the high-range waveform and the low-range waveform")
            figures = measure_decision(read_wave(paths[0]), range_high=False)
            figures.update(measure_decision(read_wave(paths[1]), range_high=True))
        else:
            if len(paths) != 2:
                raise MeasureError("refstart needs the en and collapse waveform and the supply-ramp waveform")
            figures = measure_refstart(read_wave(paths[0]), read_wave(paths[1]))
    except MeasureError as error:
        print(f"measure {arguments.kind}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
