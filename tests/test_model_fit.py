# Tests of the model's parameter extraction and comparison
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from waveforms import corner_times, sample, write  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402
import trim_code  # noqa: E402

VDD = 1.8
EDGE = 10e-9
END = 170e-6


def wave_of(signals, end=END):
    """Waveform sampled at every corner of the piecewise-linear signals, so that it is exact."""
    times = corner_times(signals, end)
    wave = {"time": times, "v(vdd)": [VDD] * len(times)}
    for name, points in signals.items():
        wave[name] = [sample(points, t) for t in times]
    return wave


def pulse(times):
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at, 0.0), (at + EDGE, VDD), (at + 300e-9, VDD), (at + 300e-9 + EDGE, 0.0)]
    return points


SELECTS = {"high": (55e-6, 45e-6), "low": (130e-6, 86e-6)}


def block_run(slopes, fires, delays):
    """Block run with given slopes (V/s) and firing times (s) of vc0, and control delays (s) d0 to r1, d1 to r0.

    Phase 1 holds until d1 selects phase 0 in each range, and d0 then selects phase 1 again.
    """
    reset0 = [(0.0, VDD)]
    reset1 = [(0.0, 0.0)]
    ramp = [(0.0, 0.0)]
    fire = [(0.0, 0.0)]
    for name in ("high", "low"):
        to_phase1, to_phase0 = SELECTS[name]
        delay1, delay0 = delays[name]
        release = to_phase0 + delay0
        top = release + fires[name]
        reset1 += [(to_phase0, 0.0), (to_phase0 + EDGE, VDD), (to_phase1 + delay1, VDD),
                   (to_phase1 + delay1 + EDGE, 0.0)]
        reset0 += [(release, VDD), (release + EDGE, 0.0), (to_phase1, 0.0), (to_phase1 + EDGE, VDD)]
        ramp += [(release, 0.0), (top, slopes[name] * fires[name]), (top + EDGE, VDD),
                 (to_phase1, VDD), (to_phase1 + EDGE, 0.0)]
        fire += [(top, 0.0), (top + EDGE, VDD), (to_phase1, VDD), (to_phase1 + EDGE, 0.0)]
    return wave_of({"v(r0)": reset0, "v(r1)": reset1, "v(vc0)": ramp, "v(d0)": fire,
                    "v(ctl_d0)": pulse([SELECTS[name][0] for name in ("high", "low")]),
                    "v(ctl_d1)": pulse([SELECTS[name][1] for name in ("high", "low")])})


SLOPES = {"high": 0.14e6, "low": 0.0175e6}
FIRES = {"high": 3.5e-6, "low": 25e-6}
DELAYS = {"high": (60e-9, 80e-9), "low": (70e-9, 90e-9)}


def test_block_parameters_known_answer():
    print("block run with known slopes, firing times and delays")
    result = model_fit.block_parameters(block_run(SLOPES, FIRES, DELAYS), SELECTS)
    assert result["high"]["slope"] == pytest.approx(0.14, rel=1e-6)
    assert result["low"]["slope"] == pytest.approx(0.0175, rel=1e-6)
    assert result["high"]["decision"] == pytest.approx(0.14e6 * 3.5e-6, rel=1e-6)
    assert result["low"]["decision"] == pytest.approx(0.0175e6 * 25e-6, rel=1e-6)
    # The delays are timed at mid-supply of equal edges, so they come out as built
    assert result["high"]["delay"] == pytest.approx(70.0, rel=1e-6)
    assert result["low"]["delay"] == pytest.approx(80.0, rel=1e-6)


def test_block_parameters_halved_slope_is_seen():
    print("a ramp at half the slope gives half the slope and the same decision time")
    slopes = {name: value / 2 for name, value in SLOPES.items()}
    result = model_fit.block_parameters(block_run(slopes, FIRES, DELAYS), SELECTS)
    assert result["high"]["slope"] == pytest.approx(0.07, rel=1e-6)
    assert result["high"]["decision"] == pytest.approx(0.07e6 * 3.5e-6, rel=1e-6)


def test_block_parameters_of_the_high_range_only():
    print("a block run whose low-range ramp never fires still gives the high range")
    wave = block_run(SLOPES, FIRES, DELAYS)
    low_fire = SELECTS["low"][1]
    wave["v(d0)"] = [value if time < low_fire else 0.0 for time, value in zip(wave["time"], wave["v(d0)"])]
    with pytest.raises(measure.MeasureError, match="never fires"):
        model_fit.block_parameters(wave, SELECTS)
    result = model_fit.block_parameters(wave, SELECTS, ranges=("high",))
    assert list(result) == ["high"]
    assert result["high"]["slope"] == pytest.approx(0.14, rel=1e-6)


def test_ramp_not_reset_fails():
    print("a ramp that starts above the lower ramp level fails")
    wave = block_run(SLOPES, FIRES, DELAYS)
    wave["v(vc0)"] = [value + 0.1 for value in wave["v(vc0)"]]
    with pytest.raises(measure.MeasureError, match="not reset"):
        model_fit.block_parameters(wave, SELECTS)


def test_ramp_that_never_fires_fails():
    print("a phase that never fires fails")
    wave = block_run(SLOPES, FIRES, DELAYS)
    wave["v(d0)"] = [0.0] * len(wave["time"])
    with pytest.raises(measure.MeasureError, match="never fires"):
        model_fit.block_parameters(wave, SELECTS)


def test_missing_column_fails():
    print("a block run without r1 fails")
    wave = block_run(SLOPES, FIRES, DELAYS)
    del wave["v(r1)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        model_fit.block_parameters(wave, SELECTS)


def crossing_times(delay, tau, slope):
    """Times at which a ramp on a current rising with delay and tau passes the two start-up levels."""
    times = []
    for level in model_fit.START_LEVELS:
        lower, upper = 0.0, 1e-3
        for _ in range(200):
            middle = 0.5 * (lower + upper)
            if slope * model_fit.ramp_voltage(middle, delay, tau) < level:
                lower = middle
            else:
                upper = middle
        times.append(0.5 * (lower + upper))
    return times


@pytest.mark.parametrize("delay, tau", [(2e-6, 3e-6), (5e-6, 0.5e-6), (0.5e-6, 8e-6)])
def test_fit_reference_known_answer(delay, tau):
    print(f"reference start with delay {delay:g} s and time constant {tau:g} s")
    first, second = crossing_times(delay, tau, 0.14e6)
    fitted_delay, fitted_tau = model_fit.fit_reference(first, second, 0.14e6)
    assert fitted_delay == pytest.approx(delay, rel=1e-3, abs=1e-9)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)


def test_fit_reference_too_slow_fails():
    print("a first ramp slower than any start-up of that slope fails")
    with pytest.raises(measure.MeasureError):
        model_fit.fit_reference(1e-6, 100e-6, 0.14e6)


def test_fit_reference_out_of_order_fails():
    print("crossings in the wrong order fail")
    with pytest.raises(measure.MeasureError):
        model_fit.fit_reference(5e-6, 4e-6, 0.14e6)


def point(slope, decision, delay):
    return {name: {"slope": slope, "decision": decision, "delay": delay} for name in model_fit.RANGES}


def test_coefficients_known_answer():
    print("a 2% slope rise over 0.2 V and a 3.5% decision fall over 45 C")
    points = [(1.8, 25.0, point(0.14, 0.5, 60.0)), (2.0, 25.0, point(0.1428, 0.5, 60.0)),
              (1.8, 70.0, point(0.14, 0.4825, 66.0))]
    result = model_fit.coefficients(points)
    assert result["slope_high_per_v"] == pytest.approx(0.1, rel=1e-6)
    assert result["slope_low_per_c"] == pytest.approx(0.0, abs=1e-12)
    assert result["decision_low_per_c"] == pytest.approx(-0.035 / 45, rel=1e-6)
    assert result["delay_high_per_c"] == pytest.approx(0.1 / 45, rel=1e-6)


def test_coefficients_points_in_wrong_order_fail():
    print("points that move supply and temperature together fail")
    points = [(1.8, 25.0, point(0.14, 0.5, 60.0)), (2.0, 70.0, point(0.14, 0.5, 60.0)),
              (1.8, 70.0, point(0.14, 0.5, 60.0))]
    with pytest.raises(measure.MeasureError):
        model_fit.coefficients(points)


@pytest.mark.parametrize("model, worst", [
    ({"high": 7.0e-6 * 1.02, "low": 57e-6 * 0.99}, 2.0),
    ({"high": 7.0e-6 * 0.99, "low": 57e-6 * 1.02}, 2.0),
    ({"high": 7.0e-6 * 0.97, "low": 57e-6 * 1.01}, 3.0),
])
def test_period_error_picks_the_larger_magnitude(model, worst):
    print(f"model periods {model}: worst error {worst}%")
    errors, largest = model_fit.period_error(model, {"high": 7.0e-6, "low": 57e-6})
    assert largest == pytest.approx(worst, rel=1e-6)
    assert math.copysign(1, errors["high"]) == math.copysign(1, model["high"] - 7.0e-6)


def test_range_periods_known_answer():
    print("edges at 7 us, then at 56 us after the range change")
    edges = [10e-6 + 7e-6 * k for k in range(20)]
    change = edges[-1] + 1e-6
    edges += [change + 5e-6 + 56e-6 * k for k in range(9)]
    result = model_fit.range_periods(edges, 5e-6, change, edges[-1] + 10e-6)
    assert result["high"] == pytest.approx(7e-6)
    assert result["low"] == pytest.approx(56e-6)


def test_read_edges(tmp_path):
    print("edges read from the model's output, in seconds")
    path = tmp_path / "edges.txt"
    path.write_text("VCD info: none\nedge 1000.000\nedge 8000.500\n")
    assert model_fit.read_edges(str(path)) == pytest.approx([1e-6, 8.0005e-6])


@pytest.mark.parametrize("text, match", [
    ("", "no edge"),
    ("edge 1000 2000\n", "unparsed"),
    ("edge ten\n", "unparsed"),
    ("edge 2000\nedge 1000\n", "out of order"),
])
def test_read_edges_garbled_fails(tmp_path, text, match):
    print(f"model output {text!r} fails")
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        model_fit.read_edges(str(path))


def test_read_edges_missing_file_fails(tmp_path):
    print("a missing model output fails")
    with pytest.raises(measure.MeasureError, match="no such file"):
        model_fit.read_edges(str(tmp_path / "none.txt"))


def test_settled_slope_known_answer():
    print("three ramps of 0.14 V/us in the window give 0.14 V/us")
    points = [(0.0, 0.0)]
    for k in range(3):
        start = 10e-6 + 8e-6 * k
        points += [(start, 0.0), (start + 4e-6, 0.56), (start + 4e-6 + EDGE, 0.0)]
    wave = wave_of({"v(vc0)": points}, end=40e-6)
    assert model_fit.settled_slope(wave, "v(vc0)", 5e-6, 40e-6) == pytest.approx(0.14, rel=1e-6)


def test_slope_is_the_least_of_a_bent_ramp():
    print("a ramp steep at its start and end gives the slope of its middle")
    release, select = 38e-6 + 70e-9, 38e-6
    points = [(0.0, 0.0), (release, 0.0), (release + 0.1e-6, 0.1), (release + 1.6e-6, 0.25),
              (release + 1.8e-6, 0.5), (release + 1.8e-6 + EDGE, VDD)]
    wave = wave_of({"v(vc0)": points, "v(r0)": [(0.0, VDD), (release - EDGE, VDD), (release, 0.0)],
                    "v(d0)": [(0.0, 0.0), (release + 1.8e-6 - EDGE, 0.0), (release + 1.8e-6, VDD)],
                    "v(d1_ctl)": pulse([select])})
    slope, fire = model_fit.ramp(wave, "v(vc0)", "v(r0)", "v(d0)", select)
    assert slope == pytest.approx(0.1e6, rel=1e-6)
    # Release and firing are both timed at mid-supply, half an edge from their ends
    assert fire == pytest.approx(1.8e-6, rel=1e-6)


def test_ramp_too_short_fails():
    print("a ramp that fires within three level steps fails")
    release = 38e-6
    points = [(0.0, 0.0), (release, 0.0), (release + 1e-6, 0.1), (release + 1e-6 + 2 * EDGE, VDD)]
    wave = wave_of({"v(vc0)": points, "v(r0)": [(0.0, VDD), (release - EDGE, VDD), (release, 0.0)],
                    "v(d0)": [(0.0, 0.0), (release + 1e-6 - EDGE, 0.0), (release + 1e-6, VDD)]})
    with pytest.raises(measure.MeasureError, match="steps"):
        model_fit.ramp(wave, "v(vc0)", "v(r0)", "v(d0)", 30e-6)


def test_fit_reference_overshoot_is_a_step():
    print("a first ramp faster than the settled slope gives a step after the delay")
    slope = 0.14e6
    first, second = 2e-6 + 0.05 / (1.2 * slope), 2e-6 + 0.25 / (1.2 * slope)
    delay, tau = model_fit.fit_reference(first, second, slope)
    assert tau == 0.0
    assert delay == pytest.approx(first - 0.05 / slope, rel=1e-9)


def trim_wave(levels):
    """Two samples of a run that holds each trim input at a fraction of the supply."""
    wave = {"time": [0.0, 1e-6], "v(vdd)": [VDD, VDD]}
    for bit, level in enumerate(levels):
        wave[f"v(trim{bit})"] = [level * VDD] * 2
    return wave


@pytest.mark.parametrize("code", [0, 26, 63])
def test_held_code_known_answer(code):
    print(f"trim inputs at 2% and 98% of the supply hold code {code}")
    levels = [0.98 if code >> bit & 1 else 0.02 for bit in range(6)]
    assert model_fit.held_code(trim_wave(levels), 6) == code


def test_held_code_between_rails_fails():
    print("a trim input at half the supply fails")
    with pytest.raises(measure.MeasureError, match="trim3"):
        model_fit.held_code(trim_wave([0.0, 1.0, 0.0, 0.5, 1.0, 0.0]), 6)


def test_held_code_without_supply_fails():
    print("a run whose supply starts at 0 V fails")
    wave = trim_wave([0.0] * 6)
    wave["v(vdd)"][0] = 0.0
    with pytest.raises(measure.MeasureError, match="supply"):
        model_fit.held_code(wave, 6)


def test_held_code_missing_input_fails():
    print("a run without trim5 fails")
    with pytest.raises(measure.MeasureError, match="no column"):
        model_fit.held_code(trim_wave([0.0] * 5), 6)


def trim_run(scale=1.0, decision=1.0, delay=1.0, low=None):
    """block_parameters of one code: the nominal slopes times scale (low for the low range), with the decision
    levels and delays times their own shares."""
    low = scale if low is None else low
    return {"high": {"slope": 0.14 * scale, "decision": 0.47 * decision, "delay": 15.0 * delay},
            "low": {"slope": 0.0175 * low, "decision": 0.44 * decision, "delay": 20.0 * delay}}


def test_trim_terms_known_answer():
    print("end codes at 0.703 and 1.391 of the nominal slope, the low range at 0.69 and 1.41, with their shares")
    terms = model_fit.trim_terms(trim_run(), trim_run(0.703, 0.96, 0.9, low=0.69),
                                 trim_run(1.391, 1.03, 1.2, low=1.41))
    expected = {
        "trim_ratio_min": 0.703, "trim_ratio_max": 1.391, "trim_ratio_low_min": 0.69, "trim_ratio_low_max": 1.41,
        "trim_decision_min": 0.96, "trim_decision_max": 1.03, "trim_decision_low_min": 0.96,
        "trim_decision_low_max": 1.03, "trim_delay_min": 0.9, "trim_delay_max": 1.2, "trim_delay_low_min": 0.9,
        "trim_delay_low_max": 1.2,
    }
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=1e-9), name


def test_trim_terms_keep_the_ranges_apart():
    print("a low-range decision share of 0.9 at the lowest code leaves the high range's at 1.0")
    lowest = trim_run(0.7)
    lowest["low"]["decision"] *= 0.9
    terms = model_fit.trim_terms(trim_run(), lowest, trim_run(1.4))
    assert terms["trim_decision_min"] == pytest.approx(1.0, rel=1e-9)
    assert terms["trim_decision_low_min"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("lowest, highest", [
    (trim_run(1.0), trim_run(1.0)),
    (trim_run(1.4), trim_run(0.7)),
    (trim_run(0.7), trim_run(0.9)),
    (trim_run(0.0), trim_run(1.4)),
    (trim_run(0.7, low=1.1), trim_run(1.4)),
    (trim_run(0.7), trim_run(1.4, low=0.95)),
])
def test_trim_terms_that_do_not_bracket_fail(lowest, highest):
    print(f"end-code runs {lowest} and {highest} fail")
    with pytest.raises(measure.MeasureError):
        model_fit.trim_terms(trim_run(), lowest, highest)


@pytest.mark.parametrize("quantity", ["decision", "delay"])
def test_trim_terms_not_positive_fail(quantity):
    print(f"a low-range {quantity} of zero at the highest code fails")
    highest = trim_run(1.4)
    highest["low"][quantity] = 0.0
    with pytest.raises(measure.MeasureError, match=quantity):
        model_fit.trim_terms(trim_run(), trim_run(0.7), highest)


def test_trim_terms_missing_range_fails():
    print("a lowest-code run without its low range fails")
    lowest = trim_run(0.7)
    del lowest["low"]
    with pytest.raises(measure.MeasureError, match="low-range"):
        model_fit.trim_terms(trim_run(), lowest, trim_run(1.4))


@pytest.mark.parametrize("errors, code, worst", [
    ({0: 0.9, 26: 1.2, 63: -2.5}, 63, 2.5),
    ({0: -2.5, 26: 1.2, 63: 0.9}, 0, 2.5),
    ({63: 1.1, 26: 1.9, 0: 0.4}, 26, 1.9),
    ({63: 0.4, 26: -1.9, 0: 1.1}, 26, 1.9),
])
def test_worst_code_picks_the_largest_magnitude(errors, code, worst):
    print(f"errors {errors}: worst at code {code}, {worst}%")
    assert model_fit.worst_code(errors) == (code, pytest.approx(worst, rel=1e-12))


def test_worst_code_without_codes_fails():
    print("no code's error fails")
    with pytest.raises(measure.MeasureError):
        model_fit.worst_code({})


def whole_run(high_periods, low_period, end=500e-6):
    """Whole-circuit run: en at 5 us, osc with the given high-range periods from 10 us, the range change at
    150 us, then the low range at low_period, and vc0 ramping at 0.14 V/us in the high range and 0.0175 V/us in
    the low range."""
    enable, change = 5e-6, 150e-6
    edges = [10e-6]
    for period in high_periods:
        edges.append(edges[-1] + period)
    while edges[-1] + high_periods[-1] < change:
        edges.append(edges[-1] + high_periods[-1])
    low = [change + 10e-6]
    while low[-1] + low_period < end:
        low.append(low[-1] + low_period)
    osc = [(0.0, 0.0)]
    ramp = [(0.0, 0.0)]
    for rising, period, slope in [(edge, high_periods[-1], 0.14e6) for edge in edges] + \
            [(edge, low_period, 0.0175e6) for edge in low]:
        half = 0.5 * period
        osc += [(rising - EDGE / 2, 0.0), (rising + EDGE / 2, VDD), (rising + half - EDGE / 2, VDD),
                (rising + half + EDGE / 2, 0.0)]
        top = 0.8 * half
        ramp += [(rising, 0.0), (rising + top, slope * top), (rising + top + EDGE, 0.0)]
    return wave_of({"v(osc)": osc, "v(xdut.xblocks.vc0)": ramp,
                    "v(en)": [(0.0, 0.0), (enable - EDGE / 2, 0.0), (enable + EDGE / 2, VDD)],
                    "v(range)": [(0.0, 0.0), (change - EDGE / 2, 0.0), (change + EDGE / 2, VDD)]}, end=end)


def test_transistor_run_known_answer():
    print("a high range of 7 us whose first three periods are 10, 8 and 7.2 us, and a low range of 56 us")
    result = model_fit.transistor_run(whole_run([10e-6, 8e-6, 7.2e-6, 7e-6], 56e-6))
    assert result["periods"]["high"] == pytest.approx(7e-6, rel=1e-6)
    assert result["periods"]["low"] == pytest.approx(56e-6, rel=1e-6)
    assert result["slopes"]["high"] == pytest.approx(0.14, rel=1e-6)
    assert result["slopes"]["low"] == pytest.approx(0.0175, rel=1e-6)
    # 7.2 us lies within 5% of 7 us and 8 us does not, so settling ends at the third edge, 18 us after the first
    assert result["settle_edges"] == 2
    assert result["t_settle_us"] == pytest.approx(10 - 5 + 10 + 8, rel=1e-6)


def test_transistor_run_settled_from_the_first_edge():
    print("a high range settled from its first edge has no edge before settling")
    result = model_fit.transistor_run(whole_run([7e-6], 56e-6))
    assert result["settle_edges"] == 0
    assert result["t_settle_us"] == pytest.approx(5.0, rel=1e-6)


def test_transistor_run_without_range_fails():
    print("a whole-circuit run without the range input fails")
    wave = whole_run([7e-6], 56e-6)
    del wave["v(range)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        model_fit.transistor_run(wave)


def test_transistor_run_stopped_low_range_fails():
    print("a low range that stops long before the end of the run fails")
    wave = whole_run([7e-6], 56e-6)
    wave["v(osc)"] = [value if time < 350e-6 else 0.0 for time, value in zip(wave["time"], wave["v(osc)"])]
    with pytest.raises(measure.MeasureError):
        model_fit.transistor_run(wave)


def test_reference_start_after_the_first_reset_fails():
    print("a first ramp that passes 250 mV only after the first reset fails")
    time = [0.0, 1e-6, 1.01e-6, 20e-6, 30e-6]
    wave = {"time": time, "v(vdd)": [1.8] * 5, "v(en)": [0.0, 0.0, 1.8, 1.8, 1.8],
            "v(vc0)": [0.0, 0.0, 0.0, 0.1, 0.4]}
    with pytest.raises(measure.MeasureError, match="before the first reset"):
        model_fit.reference_start(wave, 0.14, 15e-6)


def tran_lines(deck):
    return [line for line in deck.splitlines() if line.split()[:1] == ["tran"]]


@pytest.mark.parametrize("code", [0, 26, 63])
def test_decks_take_the_step(monkeypatch, code):
    print(f"a step of 7 ns reaches the block and whole-circuit decks at code {code}")
    monkeypatch.setattr(model, "STEP_NS", 7)
    block = model.block_deck("header.spice", "cells.spice", 1.8, 25.0, code)
    whole = model.whole_deck("header.spice", "cells.spice", code, model.RUN_ENDS[code])
    assert tran_lines(block) == [f"tran 7n {model.BLOCK_END:.9g}"]
    assert tran_lines(whole) == [f"tran 7n {model.RUN_ENDS[code]:.9g}"]
    assert f".param {' '.join(f'trim{bit}={code >> bit & 1}' for bit in range(6))}" in block


def test_block_deck_saves_what_it_writes():
    print("the block deck saves and writes the same nodes, at the given supply and temperature")
    deck = model.block_deck("header.spice", "cells.spice", 2.0, 70.0, 26)
    assert f"save {model.BLOCK_NODES}" in deck
    assert f"wrdata block.txt {model.BLOCK_NODES}" in deck
    assert "alterparam vdd=2" in deck and "option temp=70" in deck


def test_block_schedule_gives_each_ramp_time_to_fire():
    print("each ramp starts 30 us after the last reset and the low range's has at least 70 us")
    high_to_phase1, high_to_phase0 = model.SELECTS["high"]
    low_to_phase1, low_to_phase0 = model.SELECTS["low"]
    assert high_to_phase0 - model.RESET_FIRST >= 30e-6
    assert low_to_phase0 - high_to_phase1 >= 30e-6
    assert low_to_phase1 - low_to_phase0 >= 70e-6
    assert model.RANGE_LOW < low_to_phase0 and model.BLOCK_END > low_to_phase1 + model.PULSE


def write_run(path, code, end):
    """A run file that holds the trim inputs at code up to end (s)."""
    signals = {"v(vdd)": [(0.0, VDD)]}
    for bit in range(6):
        signals[f"v(trim{bit})"] = [(0.0, VDD if code >> bit & 1 else 0.0)]
    write(str(path), end, signals)


def test_read_run_known_answer(tmp_path):
    print("a run to 212 us at code 63 reads back")
    write_run(tmp_path / "block.txt", 63, 212e-6)
    wave = model.read_run(str(tmp_path / "block.txt"), 212e-6, "block_code_63", 63)
    assert wave["time"][-1] == pytest.approx(212e-6)


@pytest.mark.parametrize("code, end, error, match", [
    (26, 212e-6, measure.MeasureError, "held code 26"),
    (63, 150e-6, model.RunError, "ends at 150"),
])
def test_read_run_wrong_code_or_short_fails(tmp_path, code, end, error, match):
    print(f"a run at code {code} to {end * 1e6:g} us fails where code 63 to 212 us is expected")
    write_run(tmp_path / "block.txt", code, end)
    with pytest.raises(error, match=match):
        model.read_run(str(tmp_path / "block.txt"), 212e-6, "block_code_63", 63)


def test_read_run_missing_file_fails(tmp_path):
    print("a run that wrote no waveform fails")
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        model.read_run(str(tmp_path / "block.txt"), 212e-6, "block_code_63", 63)
