# Tests of the waveform measurements
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from waveforms import sample, write  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EDGE = 5e-9


def square(periods, start, high_share=0.5, vdd=VDD):
    """Corner points of a rail-to-rail clock whose rising edges start at start."""
    points = [(0.0, 0.0)]
    now = start
    for period in periods:
        high = high_share * period
        points += [(now, 0.0), (now + EDGE, vdd), (now + high, vdd), (now + high + EDGE, 0.0)]
        now += period
    return points, now


def step(at, low=0.0, high=VDD):
    return [(0.0, low), (at, low), (at + EDGE, high)]


def constant(value):
    return [(0.0, value)]


def startup_wave(tmp_path, periods, end, en_at=5e-6, high_share=0.5, name="startup.txt"):
    osc, _ = square(periods, en_at + 20e-6, high_share)
    return write(tmp_path / name, end, {"v(vdd)": constant(VDD), "v(en)": step(en_at), "v(osc)": osc})


# ---- startup ----

def test_startup_settles_at_known_edge(tmp_path):
    print("startup: three long periods, then 7 us")
    periods = [10e-6, 9e-6, 8e-6] + [7e-6] * 20
    path = startup_wave(tmp_path, periods, end=5e-6 + 20e-6 + sum(periods) + 1e-6)
    figures = measure.measure_startup(measure.read_wave(path))
    first_settled = 5e-6 + 20e-6 + 27e-6 + EDGE / 2
    assert figures["t_settle_us"] == pytest.approx((first_settled - 5e-6 - EDGE / 2) * 1e6, abs=1e-3)
    assert figures["clean_cycles"] == 19
    assert figures["f_khz"] == pytest.approx(1e3 / 7, rel=1e-4)
    assert figures["settle_edges"] == 3


def test_startup_uses_rising_edges(tmp_path):
    print("startup: a short high time must not move the settling edge")
    periods = [12e-6] + [7e-6] * 12
    path = startup_wave(tmp_path, periods, end=26e-6 + sum(periods), high_share=0.2)
    figures = measure.measure_startup(measure.read_wave(path))
    assert figures["t_settle_us"] == pytest.approx(20 + 12, abs=1e-3)


def test_startup_five_percent_boundary(tmp_path):
    print("startup: 4.9% in, 5.1% out")
    inside = [7e-6 * 1.049] + [7e-6] * 10
    outside = [7e-6 * 1.051] + [7e-6] * 10
    wave_in = startup_wave(tmp_path, inside, 26e-6 + sum(inside), name="a.txt")
    wave_out = startup_wave(tmp_path, outside, 26e-6 + sum(outside), name="b.txt")
    fig_in = measure.measure_startup(measure.read_wave(wave_in))
    fig_out = measure.measure_startup(measure.read_wave(wave_out))
    assert fig_in["clean_cycles"] == 10
    assert fig_out["clean_cycles"] == 9


def test_startup_rejects_stopped_oscillation(tmp_path):
    print("startup: oscillation that stops at 250 us of 400 us")
    periods = [7e-6] * 32
    path = startup_wave(tmp_path, periods, end=400e-6)
    with pytest.raises(measure.MeasureError, match="stops"):
        measure.measure_startup(measure.read_wave(path))


def test_startup_rejects_half_swing(tmp_path):
    print("startup: a clock that never reaches the rails has no edges")
    osc, _ = square([7e-6] * 20, 25e-6, vdd=1.0)
    path = write(tmp_path / "half.txt", 170e-6, {"v(vdd)": constant(VDD), "v(en)": step(5e-6), "v(osc)": osc})
    with pytest.raises(measure.MeasureError, match="full-swing"):
        measure.measure_startup(measure.read_wave(path))


def test_powerup_timed_from_supply(tmp_path):
    print("powerup: timed from the end of a 1 ms ramp")
    periods = [7e-6] * 30
    osc, _ = square(periods, 1.01e-3)
    supply = [(0.0, 0.0), (1e-3, VDD)]
    path = write(tmp_path / "ramp.txt", 1.01e-3 + sum(periods), {"v(vdd)": supply, "v(en)": supply, "v(osc)": osc})
    figures = measure.measure_startup(measure.read_wave(path), origin="supply")
    assert figures["t_settle_us"] == pytest.approx(10, abs=1e-2)
    assert figures["clean_cycles"] == 29


# ---- frequency and sweeps ----

def freq_wave(tmp_path, high_period, low_period, name="freq.txt"):
    change = 150e-6
    high_count = int((change - 25e-6) // high_period)
    osc, now = square([high_period] * high_count, 25e-6)
    tail, end = square([low_period] * 8, now)
    osc += tail[1:]
    signals = {"v(vdd)": constant(VDD), "v(en)": step(5e-6), "v(range)": step(now - 1e-6), "v(osc)": osc}
    return write(tmp_path / name, end, signals)


def test_freq_both_ranges(tmp_path):
    print("freq: 7.1 us high range, 57 us low range")
    figures = measure.measure_freq(measure.read_wave(freq_wave(tmp_path, 7.1e-6, 57e-6)))
    assert figures["f_high_khz"] == pytest.approx(1e3 / 7.1, rel=1e-4)
    assert figures["f_low_khz"] == pytest.approx(1e3 / 57, rel=1e-4)
    assert figures["ratio"] == pytest.approx(57 / 7.1, rel=1e-4)


def test_sweep_spread_in_both_orders():
    print("sweep: spread of unequal points, largest first and last")
    rising = {0.0: {"f_high_khz": 130.0, "f_low_khz": 16.0}, 25.0: {"f_high_khz": 140.0, "f_low_khz": 17.0},
              70.0: {"f_high_khz": 150.0, "f_low_khz": 17.5}}
    falling = {0.0: {"f_high_khz": 150.0, "f_low_khz": 17.5}, 25.0: {"f_high_khz": 140.0, "f_low_khz": 17.0},
               70.0: {"f_high_khz": 130.0, "f_low_khz": 16.0}}
    for points in (rising, falling):
        figures = measure.measure_sweep(points, 25.0)
        assert figures["high_pct"] == pytest.approx(100 * 20 / 140)
        assert figures["low_pct"] == pytest.approx(100 * 1.5 / 17)


def test_sweep_needs_reference():
    with pytest.raises(measure.MeasureError, match="reference"):
        measure.measure_sweep({0.0: {"f_high_khz": 1, "f_low_khz": 1}}, 25.0)


# ---- supply current ----

def power_wave(tmp_path, current, name="power.txt"):
    periods = [7e-6] * 20
    osc, end = square(periods, 25e-6)
    signals = {"v(vdd)": constant(VDD), "v(en)": step(5e-6), "v(osc)": osc, "i(vdd)": constant(current)}
    return write(tmp_path / name, end + 1e-6, signals)


def test_power_known_current(tmp_path):
    print("power: 300 nA from 1.8 V")
    figures = measure.measure_power(measure.read_wave(power_wave(tmp_path, -300e-9)))
    assert figures["p_uw"] == pytest.approx(0.54, rel=1e-6)


def test_power_rejects_reversed_current(tmp_path):
    print("power: a supply that sinks current has no value")
    with pytest.raises(measure.MeasureError, match="sinks"):
        measure.measure_power(measure.read_wave(power_wave(tmp_path, 300e-9)))


def powerdown_wave(tmp_path, sign):
    fall = 50e-6
    current = [(0.0, sign * 300e-9), (fall + 20e-6, sign * 300e-9), (fall + 20e-6 + EDGE, sign * 2e-9)]
    en = [(0.0, 0.0), (5e-6, 0.0), (5e-6 + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return write(tmp_path / "pd.txt", fall + 120e-6, {"v(vdd)": constant(VDD), "v(en)": en, "i(vdd)": current})


def test_powerdown_window(tmp_path):
    print("powerdown: mean from 60 to 100 us after en falls")
    figures = measure.measure_powerdown(measure.read_wave(powerdown_wave(tmp_path, -1)))
    assert figures["i_na"] == pytest.approx(2.0, rel=1e-6)


def test_powerdown_rejects_reversed_current(tmp_path):
    with pytest.raises(measure.MeasureError, match="sinks"):
        measure.measure_powerdown(measure.read_wave(powerdown_wave(tmp_path, 1)))


# ---- reference start-up ----

def reference_wave(tmp_path, name, start, settle, final=50e-9, end=None, ramp=False, restart=30e-6):
    """Current that is zero before start and reaches final at start + settle, tailing inside 1%.

    The en case then has a forced collapse 100 us later, after which the current is zero for 2 us and restarts in
    restart (never, for None), the same way."""
    points = [(0.0, 0.0), (start, 0.0), (start + settle, 0.96 * final), (start + settle + 1e-6, final)]
    if ramp:
        supply = [(0.0, 0.0), (1e-3, VDD)]
        end = end or start + settle + 200e-6
        return write(tmp_path / name, end, {"v(vdd)": supply, "v(en)": supply, "i(vout)": points})
    collapse = start + settle + 100e-6
    released = collapse + 2e-6
    hold = [(0.0, 0.0), (collapse, 0.0), (collapse + EDGE, VDD), (released, VDD), (released + EDGE, 0.0)]
    points += [(collapse, final), (collapse + 0.1e-6, 0.0), (released, 0.0)]
    if restart is not None:
        points += [(released + restart, 0.96 * final), (released + restart + 1e-6, final)]
    end = end or released + (restart or 0.0) + 300e-6
    return write(tmp_path / name, end, {"v(vdd)": constant(VDD), "v(en)": step(start), "v(hold)": hold,
                                        "i(vout)": points})


def test_refstart_ramp_timed_from_ramp_end(tmp_path):
    print("refstart: en case 40 us, ramp case 30 us after the ramp")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    figures = measure.measure_refstart(en_wave, ramp_wave)
    band_entry = 0.95 / 0.96
    assert figures["en_us"] == pytest.approx(40 * band_entry, rel=1e-3)
    assert figures["ramp_us"] == pytest.approx(30 * band_entry, rel=1e-3)
    assert figures["t_us"] == pytest.approx(40 * band_entry, rel=1e-3)


def test_refstart_worst_in_both_orders(tmp_path):
    print("refstart: the later case wins whichever it is")
    en_fast = measure.read_wave(reference_wave(tmp_path, "en1.txt", 10e-6, 20e-6))
    en_slow = measure.read_wave(reference_wave(tmp_path, "en2.txt", 10e-6, 80e-6))
    ramp_fast = measure.read_wave(reference_wave(tmp_path, "r1.txt", 1e-3, 20e-6, ramp=True))
    ramp_slow = measure.read_wave(reference_wave(tmp_path, "r2.txt", 1e-3, 80e-6, ramp=True))
    assert measure.measure_refstart(en_slow, ramp_fast)["t_us"] == pytest.approx(80 * 0.95 / 0.96, rel=1e-3)
    assert measure.measure_refstart(en_fast, ramp_slow)["t_us"] == pytest.approx(80 * 0.95 / 0.96, rel=1e-3)


def test_refstart_overshoot_is_the_larger_peak(tmp_path):
    print("refstart: overshoot is the larger of the two peaks over the final current")
    final = 50e-9
    en_points = [(0.0, 0.0), (10e-6, 0.0), (12e-6, 1.8 * final), (20e-6, final), (150e-6, final),
                 (150.1e-6, 0.0), (152e-6, 0.0), (160e-6, 1.5 * final), (170e-6, final)]
    hold = [(0.0, 0.0), (150e-6, 0.0), (150e-6 + EDGE, VDD), (152e-6, VDD), (152e-6 + EDGE, 0.0)]
    en_wave = measure.read_wave(write(tmp_path / "en.txt", 400e-6, {"v(vdd)": constant(VDD), "v(en)": step(10e-6),
                                                                   "v(hold)": hold, "i(vout)": en_points}))
    ramp_points = [(0.0, 0.0), (0.7e-3, 1.3 * final), (0.9e-3, final)]
    ramp_supply = [(0.0, 0.0), (1e-3, VDD)]
    ramp_wave = measure.read_wave(write(tmp_path / "ramp.txt", 1.3e-3, {"v(vdd)": ramp_supply, "v(en)": ramp_supply,
                                                                       "i(vout)": ramp_points}))
    figures = measure.measure_refstart(en_wave, ramp_wave)
    assert figures["overshoot_en"] == pytest.approx(1.8, rel=1e-3)
    assert figures["overshoot_ramp"] == pytest.approx(1.3, rel=1e-3)
    assert figures["overshoot"] == pytest.approx(1.8, rel=1e-3)
    assert figures["overshoot_collapse"] == pytest.approx(1.5, rel=1e-3)


def test_refstart_without_overshoot_gives_one(tmp_path):
    print("refstart: a current that rises straight to its final value gives 1")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    assert measure.measure_refstart(en_wave, ramp_wave)["overshoot"] == pytest.approx(1.0, rel=1e-3)


def test_refstart_clips_at_zero(tmp_path):
    print("refstart: a reference that settles during the ramp gives zero")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 0.5e-3, 30e-6, ramp=True, end=1.2e-3))
    assert measure.measure_refstart(en_wave, ramp_wave)["ramp_us"] == 0.0


def test_refstart_rejects_current_that_never_starts(tmp_path):
    print("refstart: the ramp case never starts")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6))
    hold = [(0.0, 0.0), (1.1e-3, 0.0), (1.1e-3 + EDGE, VDD), (1.102e-3, VDD), (1.102e-3 + EDGE, 0.0)]
    dead = write(tmp_path / "dead.txt", 1.3e-3, {"v(vdd)": [(0.0, 0.0), (1e-3, VDD)],
                                                 "v(en)": [(0.0, 0.0), (1e-3, VDD)], "v(hold)": hold,
                                                 "i(vout)": constant(1e-12)})
    with pytest.raises(measure.MeasureError):
        measure.measure_refstart(en_wave, measure.read_wave(dead))
    with pytest.raises(measure.MeasureError):
        measure.measure_refstart(measure.read_wave(dead), measure.read_wave(dead))


def test_refstart_collapse_known_restart(tmp_path):
    print("refstart: restart 60 us after the end of the forced collapse, en case unchanged")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6, restart=60e-6))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    figures = measure.measure_refstart(en_wave, ramp_wave)
    # Timed from the hold's falling edge at half the supply, half an edge after the release
    assert figures["collapse_us"] == pytest.approx(60 * 0.95 / 0.96 - 0.5 * EDGE * 1e6, rel=1e-4)
    assert figures["en_us"] == pytest.approx(40 * 0.95 / 0.96, rel=1e-3)
    assert figures["overshoot_collapse"] == pytest.approx(1.0, rel=1e-3)


def test_refstart_slow_restart_is_a_value(tmp_path):
    print("refstart: a restart of 440 us is measured, not refused")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6, restart=440e-6))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    figures = measure.measure_refstart(en_wave, ramp_wave)
    assert figures["collapse_us"] == pytest.approx(440 * 0.95 / 0.96, rel=1e-3)
    assert figures["collapse_us"] > 200


def test_refstart_rejects_missing_restart(tmp_path):
    print("refstart: a reference that stays collapsed gives no figure")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6, restart=None))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    with pytest.raises(measure.MeasureError, match="does not restart"):
        measure.measure_refstart(en_wave, ramp_wave)


def test_refstart_rejects_collapse_that_holds_current(tmp_path):
    print("refstart: a collapse that leaves the current flowing is refused")
    final = 50e-9
    points = [(0.0, 0.0), (10e-6, 0.0), (20e-6, final)]
    hold = [(0.0, 0.0), (150e-6, 0.0), (150e-6 + EDGE, VDD), (152e-6, VDD), (152e-6 + EDGE, 0.0)]
    en_wave = measure.read_wave(write(tmp_path / "en.txt", 400e-6, {"v(vdd)": constant(VDD), "v(en)": step(10e-6),
                                                                   "v(hold)": hold, "i(vout)": points}))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    with pytest.raises(measure.MeasureError, match="below 10%"):
        measure.measure_refstart(en_wave, ramp_wave)


def test_refstart_rejects_hold_that_never_ends(tmp_path):
    print("refstart: a collapse held to the end of the run is refused")
    hold = [(0.0, 0.0), (150e-6, 0.0), (150e-6 + EDGE, VDD)]
    points = [(0.0, 0.0), (10e-6, 0.0), (20e-6, 50e-9), (150e-6, 50e-9), (150.1e-6, 0.0)]
    en_wave = measure.read_wave(write(tmp_path / "en.txt", 400e-6, {"v(vdd)": constant(VDD), "v(en)": step(10e-6),
                                                                   "v(hold)": hold, "i(vout)": points}))
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.measure_refstart(en_wave, ramp_wave)


def test_refstart_needs_hold_column(tmp_path):
    print("refstart: an en waveform without the collapse's gate drive is refused")
    en_wave = measure.read_wave(reference_wave(tmp_path, "en.txt", 10e-6, 40e-6))
    del en_wave["v(hold)"]
    ramp_wave = measure.read_wave(reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True))
    with pytest.raises(measure.MeasureError, match="v\\(hold\\)"):
        measure.measure_refstart(en_wave, ramp_wave)


def test_refstart_command_line_fails_on_ragged_collapse(tmp_path, capsys):
    print("refstart: a ragged row in the en and collapse waveform exits 1 and prints no figure")
    reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True)
    ragged = os.path.join(CASES, "refstart_collapse_ragged.txt")
    assert measure.main(["refstart", ragged, str(tmp_path / "ramp.txt")]) == 1
    assert " = " not in capsys.readouterr().out


def test_refstart_command_line_prints_collapse(tmp_path, capsys):
    reference_wave(tmp_path, "en.txt", 10e-6, 40e-6, restart=60e-6)
    reference_wave(tmp_path, "ramp.txt", 1e-3, 30e-6, ramp=True)
    assert measure.main(["refstart", "en.txt", "ramp.txt", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["collapse_us"]) == pytest.approx(60 * 0.95 / 0.96, rel=1e-3)


# ---- decision ----

def decision_wave(tmp_path, slope, t_fire, name="decision.txt", range_high=False, swapped=False, ramp=None):
    """Reset released at 10 us, vc0 ramping at slope (V/s) from the release, d0 rising at release + t_fire."""
    release = 10e-6 + EDGE / 2
    fire = release + t_fire
    reset = [(0.0, VDD), (10e-6, VDD), (10e-6 + EDGE, 0.0)]
    if swapped:
        reset = [(at, VDD - level) for at, level in reset]
    ramp = ramp or [(0.0, 0.0), (release, 0.0), (fire, slope * t_fire), (fire + EDGE, VDD)]
    output = [(0.0, 0.0), (fire - EDGE / 2, 0.0), (fire + EDGE / 2, VDD)]
    signals = {"v(vdd)": constant(VDD), "v(r0)": reset, "v(range)": constant(VDD if range_high else 0.0),
               "v(vc0)": ramp, "v(d0)": output}
    return write(tmp_path / name, fire + 2e-6, signals)


def test_decision_known_ramp(tmp_path):
    print("decision: 0.15 V/us for 3.2 us is 480 mV")
    figures = measure.measure_decision(measure.read_wave(decision_wave(tmp_path, 0.15e6, 3.2e-6)), False)
    assert figures["vdec_high_mv"] == pytest.approx(480, rel=1e-3)
    assert figures["slope_high_v_per_us"] == pytest.approx(0.15, rel=1e-3)
    assert figures["t_fire_high_us"] == pytest.approx(3.2, rel=1e-3)


def test_decision_never_fires(tmp_path):
    print("decision: d0 stays low")
    path = decision_wave(tmp_path, 0.15e6, 3.2e-6)
    wave = measure.read_wave(path)
    wave["v(d0)"] = [0.0] * len(wave["time"])
    with pytest.raises(measure.MeasureError, match="never fires"):
        measure.measure_decision(wave, False)


def test_decision_swapped_reset_edge(tmp_path):
    print("decision: a reset that rises instead of falling has no release")
    path = decision_wave(tmp_path, 0.15e6, 3.2e-6, swapped=True)
    with pytest.raises(measure.MeasureError, match="v\\(r0\\) never falls"):
        measure.measure_decision(measure.read_wave(path), False)


def test_decision_ramp_below_levels(tmp_path):
    print("decision: vc0 fires at 150 mV, below the upper timing level")
    path = decision_wave(tmp_path, 0.15e6, 1e-6)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.measure_decision(measure.read_wave(path), False)


def test_decision_bent_ramp(tmp_path):
    print("decision: a ramp that doubles its slope at 125 mV is refused")
    release = 10e-6 + EDGE / 2
    bend = release + 0.125 / 0.15e6
    ramp = [(0.0, 0.0), (release, 0.0), (bend, 0.125), (bend + 0.5e-6, 0.275), (release + 3.2e-6, 0.4)]
    path = decision_wave(tmp_path, 0.15e6, 3.2e-6, ramp=ramp)
    with pytest.raises(measure.MeasureError, match="straight"):
        measure.measure_decision(measure.read_wave(path), False)


def test_decision_range_checked(tmp_path):
    print("decision: the low-range run must have range high")
    path = decision_wave(tmp_path, 0.015e6, 25e-6)
    with pytest.raises(measure.MeasureError, match="range"):
        measure.measure_decision(measure.read_wave(path), True)


def test_decision_command_line(tmp_path, capsys):
    print("decision: both ranges on the command line, then a garbled file")
    decision_wave(tmp_path, 0.15e6, 3.2e-6, name="high.txt")
    decision_wave(tmp_path, 0.015e6, 25e-6, name="low.txt", range_high=True)
    assert measure.main(["decision", "high.txt", "low.txt", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["vdec_high_mv"]) == pytest.approx(480, rel=1e-3)
    assert float(figures["vdec_low_mv"]) == pytest.approx(375, rel=1e-3)
    garbled = os.path.join(CASES, "garbled_header.txt")
    assert measure.main(["decision", str(tmp_path / "high.txt"), garbled]) == 1
    assert " = " not in capsys.readouterr().out


# ---- bad input ----

@pytest.mark.parametrize("case", ["garbled_header.txt", "unparsed_line.txt", "ragged_row.txt", "empty.txt",
                                  "time_backwards.txt"])
def test_bad_input_fails(case):
    print(f"bad input: {case}")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(os.path.join(CASES, case))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wave(str(tmp_path / "absent.txt"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "noosc.txt", 1e-4, {"v(vdd)": constant(VDD), "v(en)": step(5e-6)})
    with pytest.raises(measure.MeasureError, match="v\\(osc\\)"):
        measure.measure_startup(measure.read_wave(path))


def test_command_line_fails_on_bad_input(tmp_path, capsys):
    print("command line: exit 1 and no figure on a garbled file")
    code = measure.main(["startup", "garbled_header.txt", "--dir", CASES])
    output = capsys.readouterr()
    assert code == 1
    assert " = " not in output.out


def test_command_line_prints_figures(tmp_path, capsys):
    periods = [7e-6] * 12
    startup_wave(tmp_path, periods, end=30e-6 + sum(periods))
    assert measure.main(["startup", "startup.txt", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert math.isclose(float(figures["f_khz"]), 1e3 / 7, rel_tol=1e-4)
