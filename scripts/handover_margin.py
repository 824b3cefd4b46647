#!/usr/bin/env python3
# Phase hand-over margins
import argparse
import bisect
import os
import sys

from measure import MeasureError, column, first_crossing, level_crossings, peak, print_figures, read_wave

# Longest sample interval that counts as resolved around an edge or a peak (s)
RESOLUTION = 50e-12

# Driver edges of each hand-over, in the order that they must come. Q rising hands the current from phase 0 to
# phase 1: the reset of T0 (r0 up, r0n down), then s1n down, then s0n up, then the release of T1 (r1 down,
# r1n up). Q falling is the mirror image.
ORDER = {
    True: {"fired": "d0", "reset": (("r0", False), ("r0n", True)), "close": ("s1n", True),
           "open": ("s0n", False), "release": (("r1", True), ("r1n", False))},
    False: {"fired": "d1", "reset": (("r1", False), ("r1n", True)), "close": ("s0n", True),
            "open": ("s1n", False), "release": (("r0", True), ("r0n", False))},
}


def resolved(time, at):
    """Whether the sample interval that holds a time is at most RESOLUTION long."""
    index = bisect.bisect_left(time, at)
    if index < 1 or index >= len(time):
        return False
    return time[index] - time[index - 1] <= RESOLUTION * (1 + 1e-6)


def edge(wave, signal, falling, after):
    """Mid-supply crossing of a driver after a time; falling names the edge's direction."""
    try:
        return first_crossing(wave, signal, 0.5, falling=falling, after=after)
    except MeasureError:
        way = "fall" if falling else "rise"
        raise MeasureError(f"{signal} does not {way} after the hand-over at {after * 1e6:.4f} us") from None


def window(wave, start, end):
    """The samples of a waveform in [start, end]."""
    time = wave["time"]
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, end)
    return {name: values[first:last] for name, values in wave.items()}


def handovers(wave, start):
    """Margins of every complete hand-over after start.

    The margin runs from Q crossing 90% of the supply (10% for a falling Q) to the peak of the fired
    thyristor's output, where its reset turns it down. The peak is searched from the previous hand-over to
    the next, because the fired output rises over up to a microsecond in the low range.
    """
    swings = [(at, rising) for at, rising in level_crossings(wave, "v(q)") if at > start]
    results = []
    for index, (at, rising) in enumerate(swings):
        order = ORDER[rising]
        previous = swings[index - 1][0] if index > 0 else start
        following = swings[index + 1][0] if index + 1 < len(swings) else wave["time"][-1]
        part = window(wave, previous, following)
        time = part["time"]

        # Time Q past 90% (10%) and the fired output's peak
        settled = first_crossing(part, "v(q)", 0.9 if rising else 0.1, falling=not rising, after=at)
        fired = f"v({order['fired']})"
        top, top_value = peak(part, fired, previous, following)
        for label, moment in (("Q", settled), (order["fired"], top)):
            if not resolved(time, moment):
                raise MeasureError(f"{label} at {moment * 1e6:.4f} us lies outside a resolved window")

        # Time the drivers in their order. Each edge is the first of its sense since the previous hand-over,
        # because a reset taken too early can come before Q's own crossing.
        resets = [edge(part, f"v({name})", falling, previous) for name, falling in order["reset"]]
        closed = edge(part, f"v({order['close'][0]})", order["close"][1], previous)
        opened = edge(part, f"v({order['open'][0]})", order["open"][1], previous)
        releases = [edge(part, f"v({name})", falling, previous) for name, falling in order["release"]]
        for moment in resets + [closed, opened] + releases:
            if not resolved(time, moment):
                raise MeasureError(f"a driver edge at {moment * 1e6:.4f} us lies outside a resolved window")
        level = column(part, "v(vdd)")[bisect.bisect_left(time, top)]
        results.append({
            "time": at,
            "rising": rising,
            "margin": top - settled,
            "peak": top_value,
            "peak_share": top_value / level,
            "reset_to_close": closed - max(resets),
            "close_to_open": opened - closed,
            "open_to_release": min(releases) - opened,
        })
    return results


def summarise(results, tag, minimum=2):
    """Worst figures of one range's hand-overs, each way."""
    for rising in (True, False):
        count = sum(1 for result in results if result["rising"] == rising)
        if count < minimum:
            way = "rising" if rising else "falling"
            raise MeasureError(f"{tag} range: {count} complete hand-overs with Q {way}, {minimum} needed")
    return {
        f"margin_{tag}_ns": 1e9 * min(result["margin"] for result in results),
        f"d_peak_{tag}_v": min(result["peak"] for result in results),
        f"d_peak_{tag}_share": min(result["peak_share"] for result in results),
        f"reset_to_close_{tag}_ns": 1e9 * min(result["reset_to_close"] for result in results),
        f"close_to_open_{tag}_ns": 1e9 * min(result["close_to_open"] for result in results),
        f"open_to_release_{tag}_ns": 1e9 * min(result["open_to_release"] for result in results),
        f"handovers_{tag}": len(results),
    }


def measure_handover(waves, minimum=2):
    """Figures of both ranges, and the worst of each over both, with at least minimum hand-overs each way."""
    figures = {}
    for tag, wave in waves.items():
        start = first_crossing(wave, "v(en)", 0.5)
        figures.update(summarise(handovers(wave, start), tag, minimum))
    tags = list(waves)
    for name in ("margin", "reset_to_close", "close_to_open", "open_to_release"):
        figures[f"{name}_ns"] = min(figures[f"{name}_{tag}_ns"] for tag in tags)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the phase hand-over of cedwake from fine waveforms.")
    parser.add_argument("high", help="waveform of the high range")
    parser.add_argument("low", help="waveform of the low range")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        waves = {tag: read_wave(os.path.join(arguments.dir, path))
                 for tag, path in (("high", arguments.high), ("low", arguments.low))}
        figures = measure_handover(waves)
    except MeasureError as error:
        print(f"handover: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
