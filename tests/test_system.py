# Tests of the system bench measurement
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from waveforms import sample, write  # noqa: E402
import system  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EDGE = 10e-9
DELAY = 2e-9
HIGH = 7e-6
LOW = 56e-6


def step(at, rising=True):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0.0, low), (at, low), (at + EDGE, high)]


def pulse_points(spans):
    points = [(0.0, 0.0)]
    for rise, fall, peak in spans:
        points += [(rise, 0.0), (rise + EDGE, peak), (fall, peak), (fall + EDGE, 0.0)]
    return points


class Run:
    """Synthetic qualifier run: osc from a list of periods, clk_out on the listed osc edges."""

    def __init__(self, periods, opened, moves=(), first_edge=20e-6):
        self.edges = [first_edge]
        for period in periods:
            self.edges.append(self.edges[-1] + period)
        self.periods = list(periods) + [periods[-1]]
        self.falls = [edge + 0.5 * period for edge, period in zip(self.edges, self.periods)]
        self.opened = sorted(opened)
        self.moves = list(moves)
        self.extra = []
        self.high_times = {}
        self.stop = None

    def clock_spans(self):
        spans = []
        for index in self.opened:
            fall = self.edges[index] + self.high_times.get(index, 0.5 * self.periods[index])
            spans.append((self.edges[index] + DELAY, fall + DELAY, VDD))
        return sorted(spans + self.extra)

    def ready_points(self):
        points = [(0.0, 0.0)]
        runs = []
        for index in self.opened:
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
        for first, last in runs:
            points += [(self.falls[first - 1] + DELAY, 0.0), (self.falls[first - 1] + DELAY + EDGE, VDD),
                       (self.falls[last] + DELAY, VDD), (self.falls[last] + DELAY + EDGE, 0.0)]
        return points

    def range_points(self):
        points = [(0.0, 0.0)]
        level = 0.0
        for index in self.moves:
            at = self.edges[index] + 15e-9
            points += [(at, level), (at + EDGE, VDD - level)]
            level = VDD - level
        return points

    def write(self, path, drop=None):
        osc = pulse_points([(edge, fall, VDD) for edge, fall in zip(self.edges, self.falls)])
        end = self.edges[-1] + 0.5 * self.periods[-1] + 1e-6
        enable = step(5e-6)
        request = step(5e-6)
        if self.stop:
            asked, off = self.stop
            request += [(asked, VDD), (asked + EDGE, 0.0)]
            enable += [(off, VDD), (off + EDGE, 0.0)]
            end = max(end, off + 20e-6)
        signals = {
            "v(vdd)": [(0.0, VDD)],
            "v(en_req)": request,
            "v(en)": enable,
            "v(por_n)": step(2e-6),
            "v(osc)": osc,
            "v(clk_out)": pulse_points(self.clock_spans()),
            "v(ready)": self.ready_points(),
            "v(range)": self.range_points(),
        }
        if drop:
            del signals[drop]
        return write(path, end, signals)


def startup_run(first=(12e-6, 9e-6, 7.5e-6), cycles=40):
    periods = list(first) + [HIGH] * (cycles - len(first))
    return Run(periods, opened=range(22, cycles))


def range_run(startup=(12e-6, 9e-6, 7.5e-6), to_low=(50e-6,), to_high=(6.5e-6,)):
    """High range to edge 35, low range to edge 56, then high range to edge 90."""
    periods = list(startup) + [HIGH] * (35 - len(startup))
    periods += list(to_low) + [LOW] * (21 - len(to_low))
    periods += list(to_high) + [HIGH] * (34 - len(to_high))
    opened = list(range(22, 33)) + list(range(53, 56)) + list(range(74, 90))
    return Run(periods, opened, moves=(35, 56))


def stop_run(request_delay=0.3e-6, off_delay=DELAY + 5e-9):
    """Start-up run whose last clk_out pulse (edge 39) takes the stop request, after which osc stays low."""
    run = startup_run()
    run.edges, run.falls, run.periods = run.edges[:40], run.falls[:40], run.periods[:40]
    run.stop = (run.edges[39] + request_delay, run.falls[39] + off_delay)
    return run


def measure_run(tmp_path, run, changes=0, name="system.txt"):
    wave = measure.read_wave(run.write(tmp_path / name))
    return measure.measure_system(wave, changes, stop=run.stop is not None)


# ---- start-up ----

def test_startup_known_answer(tmp_path):
    print("system: clk_out opens on edge 23, after 12, 9 and 7.5 us periods and 19 of 7 us")
    figures = measure_run(tmp_path, startup_run())
    assert figures["qualified_cycles"] == 19
    assert figures["bad_pulses"] == 0
    assert figures["clk_pulses"] == 18
    assert figures["f_khz"] == pytest.approx(1e3 / 7, rel=1e-6)
    assert "range_changes_clean" not in figures


def test_startup_five_percent_boundary(tmp_path):
    print("system: a 4.9% long period is settled, a 5.1% long one is not")
    inside = measure_run(tmp_path, startup_run(first=(12e-6, HIGH * 1.049)), name="inside.txt")
    outside = measure_run(tmp_path, startup_run(first=(12e-6, HIGH * 1.051)), name="outside.txt")
    assert inside["qualified_cycles"] == 21
    assert outside["qualified_cycles"] == 20


def test_short_high_time_is_bad(tmp_path):
    print("system: one clk_out pulse 10% short")
    run = startup_run()
    run.high_times[25] = 0.45 * HIGH
    figures = measure_run(tmp_path, run)
    assert figures["bad_pulses"] == 1
    assert figures["qualified_cycles"] == 19


def test_runt_is_bad(tmp_path):
    print("system: a runt to a third of the supply between two pulses")
    run = startup_run()
    middle = run.falls[26] + 1e-6
    run.extra.append((middle, middle + 20e-9, VDD / 3))
    assert measure_run(tmp_path, run)["bad_pulses"] == 1


def test_glitch_is_bad_three_ways(tmp_path):
    print("system: a 100 ns glitch is a bad high time and splits one period into two bad ones")
    run = startup_run()
    middle = run.falls[26] + 1e-6
    run.extra.append((middle, middle + 100e-9, VDD))
    assert measure_run(tmp_path, run)["bad_pulses"] == 3


def test_missing_pulse_is_a_bad_period(tmp_path):
    print("system: a pulse missing while ready stays high")
    run = startup_run()
    run.opened.remove(28)
    path = run.write(tmp_path / "missing.txt")
    # Keep ready high across the missing pulse, so that the gap counts as a period
    wave = measure.read_wave(path)
    wave["v(ready)"] = [VDD if time > run.falls[21] + DELAY + EDGE else value
                        for time, value in zip(wave["time"], wave["v(ready)"])]
    assert measure.measure_system(wave)["bad_pulses"] == 1


def test_gated_gap_is_not_a_period(tmp_path):
    print("system: clk_out closes for three cycles with ready low")
    run = startup_run()
    for index in (28, 29, 30):
        run.opened.remove(index)
    assert measure_run(tmp_path, run)["bad_pulses"] == 0


# ---- range changes ----

def test_range_changes_known_answer(tmp_path):
    print("system: high, low and high again, with one wrong period after each change")
    figures = measure_run(tmp_path, range_run(), changes=2)
    assert figures["qualified_cycles_startup"] == 19
    assert figures["qualified_cycles_to_low"] == 17
    assert figures["qualified_cycles_to_high"] == 17
    assert figures["qualified_cycles"] == 17
    assert figures["bad_pulses"] == 0
    assert figures["clk_pulses_to_low"] == 3
    assert figures["f_to_low_khz"] == pytest.approx(1e3 / 56, rel=1e-6)
    assert figures["range_edges_clk_high"] == 0
    assert figures["range_changes_clean"] == 1


def test_worst_part_is_picked_in_both_orders(tmp_path):
    print("system: the fewest qualified cycles, first in the start-up and then after the change back")
    early = measure_run(tmp_path, range_run(startup=(12e-6, 9e-6, 8e-6, 7.5e-6, 7.4e-6, 7.6e-6)), 2, "early.txt")
    late = measure_run(tmp_path, range_run(to_high=(6.5e-6, 7.5e-6)), 2, "late.txt")
    assert early["qualified_cycles_startup"] == 16
    assert early["qualified_cycles"] == 16
    assert late["qualified_cycles_to_high"] == 16
    assert late["qualified_cycles_startup"] == 19
    assert late["qualified_cycles"] == 16


def test_bad_pulses_add_up_over_parts(tmp_path):
    print("system: one short pulse in the low range and one in the high range")
    run = range_run()
    run.high_times[54] = 0.4 * LOW
    run.high_times[80] = 0.4 * HIGH
    figures = measure_run(tmp_path, run, 2)
    assert figures["bad_pulses_to_low"] == 1
    assert figures["bad_pulses_to_high"] == 1
    assert figures["bad_pulses"] == 2


def test_range_moving_under_a_pulse(tmp_path):
    print("system: clk_out still open on the edge where range moves")
    run = range_run()
    run.opened += [33, 34, 35]
    figures = measure_run(tmp_path, run, 2)
    assert figures["range_edges_clk_high"] == 1
    assert figures["range_changes_clean"] == 0
    assert figures["bad_pulses"] > 0


# ---- stop ----

def test_stop_known_answer(tmp_path):
    print("system: stop asked 0.3 us into the pulse of edge 39, en falls 7 ns after osc")
    figures = measure_run(tmp_path, stop_run())
    assert figures["bad_pulses"] == 0
    assert figures["qualified_cycles"] == 19
    assert figures["clk_pulses"] == 18
    assert figures["stop_periods"] == pytest.approx((3.5e-6 - 0.3e-6 + 7e-9) / HIGH, rel=1e-6)


def test_stop_that_cuts_the_pulse(tmp_path):
    print("system: en falls 20 ns after the request and cuts the last clk_out pulse to 0.32 us")
    run = stop_run(off_delay=0.32e-6 - 3.5e-6)
    run.high_times[39] = 0.32e-6
    figures = measure_run(tmp_path, run)
    assert figures["bad_pulses"] == 1
    assert figures["stop_periods"] < 0.01


def test_pulse_after_stop_is_bad(tmp_path):
    print("system: clk_out pulses once more after en has fallen")
    run = stop_run()
    later = run.falls[39] + 5e-6
    run.extra.append((later, later + 3.5e-6, VDD))
    assert measure_run(tmp_path, run)["bad_pulses"] == 1


def test_late_stop(tmp_path):
    print("system: en falls one and a half periods after the request")
    run = stop_run(off_delay=7e-6 + DELAY)
    assert measure_run(tmp_path, run)["stop_periods"] == pytest.approx((10.5e-6 - 0.3e-6 + DELAY) / HIGH, rel=1e-6)


def test_stop_request_while_osc_low(tmp_path):
    run = stop_run(request_delay=4e-6, off_delay=4e-6 + 2e-9)
    with pytest.raises(measure.MeasureError, match="while osc is low"):
        measure_run(tmp_path, run)


def test_stop_that_never_lowers_en(tmp_path):
    run = stop_run()
    path = run.write(tmp_path / "stuck.txt")
    wave = measure.read_wave(path)
    wave["v(en)"] = [VDD if time > 5.1e-6 else value for time, value in zip(wave["time"], wave["v(en)"])]
    with pytest.raises(measure.MeasureError, match="v\\(en\\) never falls"):
        measure.measure_system(wave, stop=True)


# ---- inputs that must fail ----

def test_wrong_count_of_range_changes(tmp_path):
    with pytest.raises(measure.MeasureError, match="range changes 0 times"):
        measure_run(tmp_path, startup_run(), changes=2)


def test_clock_that_never_opens(tmp_path):
    run = startup_run()
    run.opened = []
    with pytest.raises(measure.MeasureError, match="clk_out gives 0 pulses"):
        measure_run(tmp_path, run)


def test_low_range_too_short_to_judge(tmp_path):
    run = range_run()
    run.opened = [index for index in run.opened if index not in (54, 55)]
    with pytest.raises(measure.MeasureError, match="to_low"):
        measure_run(tmp_path, run, 2)


def test_clock_before_release(tmp_path):
    run = startup_run()
    run.extra.append((3e-6, 4e-6, VDD))
    with pytest.raises(measure.MeasureError, match="before the clear"):
        measure_run(tmp_path, run)


def test_missing_column(tmp_path):
    path = startup_run().write(tmp_path / "no_ready.txt", drop="v(ready)")
    with pytest.raises(measure.MeasureError, match="v\\(ready\\)"):
        measure.measure_system(measure.read_wave(path))


@pytest.mark.parametrize("case", ["garbled_header.txt", "unparsed_line.txt", "ragged_row.txt", "empty.txt",
                                  "no_such_file.txt"])
def test_command_line_fails_on_bad_input(case, capsys):
    assert measure.main(["system", case, "--dir", CASES]) == 1
    assert "measure system" in capsys.readouterr().err


# ---- bench script ----

def test_bench_needs_its_environment(tmp_path):
    print("system bench: no SIGNOFF_HEADER")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "system.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch):
    print("system bench: a netlist without the cells stops ngspice, and the bench must fail")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    system.compile_qualifier(str(tmp_path))
    with pytest.raises(system.RunError, match="ngspice failed"):
        system.simulate(str(tmp_path), "broken", "0", 10)


def test_run_that_stops_short_fails():
    print("command benches: a waveform that ends before its transient's end must fail")
    system.check_end({"time": [0.0, 100e-6]}, 100e-6, "full")
    with pytest.raises(system.RunError, match="ends at 99.000 us of 100.000 us"):
        system.check_end({"time": [0.0, 99e-6]}, 100e-6, "short")
    with pytest.raises(system.RunError, match="ends at 0.000 us"):
        system.check_end({"time": []}, 100e-6, "empty")
