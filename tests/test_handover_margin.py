# Tests of the hand-over margins
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import handover_margin  # noqa: E402
import measure  # noqa: E402
from waveforms import sample  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EN_AT = 1e-6
FIRST = 5e-6
HALF_PERIOD = 3e-6
FINE = 20e-12
EDGE = 0.2e-9
Q_EDGE = 1e-9


def edge(at, rising, low=0.0, high=VDD):
    """Corners of a level that crosses mid-supply at a time, with a short linear edge."""
    first, last = (low, high) if rising else (high, low)
    return [(at - EDGE / 2, first), (at + EDGE / 2, last)]


def handover_signals(margins, orders=None, peak=1.2):
    """Corner points of Q, the thyristor outputs and the drivers through one hand-over for each margin.

    Q crosses mid-supply at each hand-over's time, and its 90% (10%) point lies 0.4 * Q_EDGE later. The fired
    output peaks margin seconds after that point, and the drivers follow at the order gaps given.
    """
    orders = orders or [(2e-9, 2e-9, 2e-9)] * len(margins)
    signals = {name: [(0.0, 0.0)] for name in ("v(q)", "v(d0)", "v(d1)", "v(r0)", "v(s0n)", "v(r1n)")}
    signals.update({name: [(0.0, VDD)] for name in ("v(r0n)", "v(s1n)", "v(r1)")})
    times = []
    for index, (margin, (reset_gap, switch_gap, release_gap)) in enumerate(zip(margins, orders)):
        at = FIRST + index * HALF_PERIOD
        rising = index % 2 == 0
        times.append(at)
        settled = at + 0.4 * Q_EDGE
        top = settled + margin
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        signals["v(q)"] += [(at - Q_EDGE / 2, low), (at + Q_EDGE / 2, high)]
        fired = "v(d0)" if rising else "v(d1)"
        signals[fired] += [(top - 20e-9, 0.0), (top, peak), (top + 1e-9, 0.0)]

        # Drivers in their order, the reset half a nanosecond before the peak
        reset, other = ("r0", "r1") if rising else ("r1", "r0")
        close, open_ = ("v(s1n)", "v(s0n)") if rising else ("v(s0n)", "v(s1n)")
        reset_at = top - 0.5e-9
        signals[f"v({reset})"] += edge(reset_at, True)
        signals[f"v({reset}n)"] += edge(reset_at, False)
        signals[close] += edge(reset_at + reset_gap, False)
        signals[open_] += edge(reset_at + reset_gap + switch_gap, True)
        release_at = reset_at + reset_gap + switch_gap + release_gap
        signals[f"v({other})"] += edge(release_at, False)
        signals[f"v({other}n)"] += edge(release_at, True)
    signals["v(vdd)"] = [(0.0, VDD)]
    signals["v(en)"] = [(0.0, 0.0), (EN_AT, 0.0), (EN_AT + EDGE, VDD)]
    return signals, times


def write_fine(path, signals, times, end, step=FINE, coarse=100e-9):
    """A wrdata-style file sampled every step within 30 ns of each hand-over and coarsely elsewhere."""
    grid = set()
    now = 0.0
    while now < end:
        grid.add(round(now, 15))
        now += coarse
    for at in times:
        count = int(round(60e-9 / step))
        grid.update(round(at - 30e-9 + k * step, 15) for k in range(count + 1))
    grid.add(end)
    names = list(signals)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for time in sorted(grid):
            row = [time] + [sample(signals[name], time) for name in names]
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return str(path)


def wave(tmp_path, name, margins, orders=None, step=FINE, drop=None):
    signals, times = handover_signals(margins, orders)
    if drop:
        del signals[drop]
    path = write_fine(tmp_path / name, signals, times, times[-1] + HALF_PERIOD, step)
    return measure.read_wave(path)


# ---- margins ----

def test_margin_is_the_least_of_both_ranges(tmp_path):
    print("handover: margins of 3, 2.5, 4, 5 ns in the high range and 1.5, 6, 2, 3 ns in the low range")
    high = wave(tmp_path, "high.txt", [3e-9, 2.5e-9, 4e-9, 5e-9])
    low = wave(tmp_path, "low.txt", [1.5e-9, 6e-9, 2e-9, 3e-9])
    figures = handover_margin.measure_handover({"high": high, "low": low})
    assert figures["margin_high_ns"] == pytest.approx(2.5, abs=0.03)
    assert figures["margin_low_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["margin_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["handovers_high"] == 4
    assert figures["d_peak_low_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["d_peak_low_share"] == pytest.approx(1.2 / VDD, abs=1e-3)


def test_margin_worst_in_either_order(tmp_path):
    print("handover: the worst hand-over first, then last, and the worst range first, then last")
    first = wave(tmp_path, "first.txt", [1e-9, 3e-9, 3e-9, 3e-9])
    last = wave(tmp_path, "last.txt", [3e-9, 3e-9, 3e-9, 1.2e-9])
    for waves in ({"high": first, "low": last}, {"high": last, "low": first}):
        figures = handover_margin.measure_handover(waves)
        assert figures["margin_ns"] == pytest.approx(1.0, abs=0.03)
    figures = handover_margin.measure_handover({"high": last, "low": last})
    assert figures["margin_ns"] == pytest.approx(1.2, abs=0.03)


def test_early_peak_gives_a_negative_margin(tmp_path):
    print("handover: d peaking 1 ns before Q reaches 90% must read -1 ns, not 1 ns")
    early = wave(tmp_path, "early.txt", [-1e-9, 3e-9, 3e-9, 3e-9])
    good = wave(tmp_path, "good.txt", [3e-9] * 4)
    figures = handover_margin.measure_handover({"high": early, "low": good})
    assert figures["margin_ns"] == pytest.approx(-1.0, abs=0.03)


def test_order_margins(tmp_path):
    print("handover: order gaps of 2.5, 1.5 and 3 ns, and one hand-over that opens before it closes")
    orders = [(2.5e-9, 1.5e-9, 3e-9)] * 4
    figures = handover_margin.measure_handover({
        "high": wave(tmp_path, "high.txt", [3e-9] * 4, orders),
        "low": wave(tmp_path, "low.txt", [3e-9] * 4, orders)})
    assert figures["reset_to_close_ns"] == pytest.approx(2.5, abs=0.03)
    assert figures["close_to_open_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["open_to_release_ns"] == pytest.approx(3.0, abs=0.03)
    swapped = orders[:1] + [(2.5e-9, -1e-9, 3e-9)] + orders[2:]
    figures = handover_margin.measure_handover({
        "high": wave(tmp_path, "high.txt", [3e-9] * 4, orders),
        "low": wave(tmp_path, "swapped.txt", [3e-9] * 4, swapped)})
    assert figures["close_to_open_ns"] == pytest.approx(-1.0, abs=0.03)


# ---- inputs that must fail ----

def test_coarse_samples_fail(tmp_path):
    print("handover: samples 0.1 ns apart around the hand-overs are not resolved")
    coarse = wave(tmp_path, "coarse.txt", [3e-9] * 4, step=100e-12)
    good = wave(tmp_path, "good.txt", [3e-9] * 4)
    with pytest.raises(measure.MeasureError, match="resolved"):
        handover_margin.measure_handover({"high": good, "low": coarse})


def test_too_few_handovers_fail(tmp_path):
    print("handover: three hand-overs leave one falling Q, two are needed")
    short = wave(tmp_path, "short.txt", [3e-9] * 3)
    good = wave(tmp_path, "good.txt", [3e-9] * 4)
    with pytest.raises(measure.MeasureError, match="falling"):
        handover_margin.measure_handover({"high": short, "low": good})


def test_missing_driver_fails(tmp_path):
    print("handover: a waveform without s0n")
    missing = wave(tmp_path, "missing.txt", [3e-9] * 4, drop="v(s0n)")
    good = wave(tmp_path, "good.txt", [3e-9] * 4)
    with pytest.raises(measure.MeasureError, match="s0n"):
        handover_margin.measure_handover({"high": good, "low": missing})


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    print("handover: a garbled header and a missing file give exit status 1")
    garbled = os.path.join(CASES, "garbled_header.txt")
    assert handover_margin.main([garbled, garbled, "--dir", "."]) == 1
    assert handover_margin.main(["none_high.txt", "none_low.txt", "--dir", str(tmp_path)]) == 1
    assert "handover:" in capsys.readouterr().err


def test_first_handovers_take_one_each_way(tmp_path):
    print("handover: one hand-over each way passes with a minimum of one and fails with two")
    first = wave(tmp_path, "first.txt", [2.5e-9, 4e-9])
    other = wave(tmp_path, "other.txt", [3e-9, 1.5e-9])
    figures = handover_margin.measure_handover({"high": first, "low": other}, minimum=1)
    assert figures["margin_high_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["margin_low_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["margin_ns"] == pytest.approx(1.5, abs=0.05)
    with pytest.raises(measure.MeasureError, match="rising, 2 needed"):
        handover_margin.measure_handover({"high": first, "low": other})
