# Tests of the trim measurements and the benches' trim drive
import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402
import trim_code  # noqa: E402
import trim_sweep  # noqa: E402
from waveforms import write  # noqa: E402

VDD = 1.8
EDGE = 10e-9
START = 20e-6
SPAN = 4e-6
BITS = 3


def counted_bits(bits=BITS, start=START, span=SPAN, skew=0.0):
    """Corner points of trim inputs that count through every code, bit k later by k * skew at each edge."""
    signals = {}
    for bit in range(bits):
        points = [(0.0, 0.0)]
        level = 0
        for code in range(1, 2 ** bits):
            if (code >> bit & 1) != level:
                at = start + code * span + bit * skew
                points += [(at, level * VDD), (at + EDGE, (1 - level) * VDD)]
                level = 1 - level
        signals[f"v(trim{bit})"] = points
    return signals


def current_wave(tmp_path, currents, skew=0.0, name="trimgap.txt"):
    """A held-vck run whose output current steps to each code's value at the code's start."""
    points = [(0.0, currents[0])]
    for code in range(1, len(currents)):
        at = START + code * SPAN
        points += [(at, currents[code - 1]), (at + EDGE, currents[code])]
    end = START + len(currents) * SPAN
    signals = {"v(vdd)": [(0.0, VDD)], **counted_bits(skew=skew), "i(vout)": points}
    return write(tmp_path / name, end, signals)


def test_spans_follow_the_count(tmp_path):
    print("trim: three bits count through eight codes")
    path = current_wave(tmp_path, [1.0] * 8)
    spans = measure.trim_spans(measure.read_wave(path))
    assert sorted(spans) == list(range(8))
    assert spans[5][0] == pytest.approx(START + 5 * SPAN + EDGE / 2, abs=EDGE)
    assert spans[7][1] == pytest.approx(START + 8 * SPAN)


def test_passing_codes_are_left_out(tmp_path):
    print("trim: bits that cross a few nanoseconds apart pass through other codes")
    path = current_wave(tmp_path, [1.0] * 8, skew=30e-9)
    assert sorted(measure.trim_spans(measure.read_wave(path))) == list(range(8))


def test_missing_code_fails(tmp_path):
    print("trim: a count that never reaches the top code fails")
    signals = {"v(vdd)": [(0.0, VDD)], **counted_bits(), "i(vout)": [(0.0, 1.0)]}
    path = write(tmp_path / "short.txt", START + 7 * SPAN - 1e-6, signals)
    with pytest.raises(measure.MeasureError, match="never holds"):
        measure.trim_spans(measure.read_wave(path))


def test_missing_bit_fails(tmp_path):
    print("trim: a count with a bit missing fails")
    signals = {"v(vdd)": [(0.0, VDD)], **counted_bits(), "i(vout)": [(0.0, 1.0)]}
    del signals["v(trim1)"]
    path = write(tmp_path / "gap.txt", START + 8 * SPAN, signals)
    with pytest.raises(measure.MeasureError, match="no bit missing"):
        measure.trim_spans(measure.read_wave(path))


def test_steps_and_gap():
    print("trim: the gap is taken over the sorted values, the steps from code to code")
    values = {0: 0.70, 1: 0.72, 2: 0.75, 3: 0.74, 4: 1.00, 5: 1.02, 6: 1.05, 7: 1.06}
    figures = measure.trim_steps(values, nominal=4)
    assert figures["gap_pct"] == pytest.approx(25.0)
    assert figures["step_max_pct"] == pytest.approx(26.0)
    assert figures["step_min_pct"] == pytest.approx(-1.0)
    assert figures["ratio_min"] == pytest.approx(0.70)
    assert figures["ratio_max"] == pytest.approx(1.06)


def sweep_file(tmp_path, currents, codes=None, name="trimgap.txt"):
    """A DC sweep of the code as ngspice's wrdata writes it: one row a code, the bits and the output current."""
    bits = (len(currents) - 1).bit_length()
    codes = list(range(len(currents))) if codes is None else codes
    names = ["v-sweep", "v(vdd)"] + [f"v(trim{bit})" for bit in range(bits)] + ["i(vout)"]
    lines = [" ".join(names)]
    for point, (code, current) in enumerate(zip(codes, currents)):
        levels = [VDD * (code >> bit & 1) for bit in range(bits)]
        lines.append(" ".join(f"{value:.10e}" for value in [point, VDD] + levels + [current]))
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trimgap_reads_the_sweep(tmp_path):
    print("trimgap: eight codes, the nominal code in the middle")
    currents = [40e-9 + code * 1e-9 for code in range(8)]
    currents[6] = 44.5e-9
    path = sweep_file(tmp_path, currents)
    figures = measure.measure_trimgap(measure.read_wave(path, scale="v-sweep"), nominal=4)
    assert figures["i_nominal_na"] == pytest.approx(44.0)
    assert figures["step_min_pct"] == pytest.approx(-100 * 0.5 / 44)
    assert figures["step_max_pct"] == pytest.approx(100 * 2.5 / 44)
    assert figures["gap_pct"] == pytest.approx(100 * 2.0 / 44)


def test_trimgap_fails_without_current(tmp_path):
    print("trimgap: a code at which the mirror gives nothing fails")
    currents = [40e-9] * 8
    currents[3] = 0.0
    path = sweep_file(tmp_path, currents)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.measure_trimgap(measure.read_wave(path, scale="v-sweep"), nominal=4)


def test_trimgap_fails_where_the_bits_miss_the_sweep(tmp_path):
    print("trimgap: a sweep point whose bits give another code fails")
    codes = list(range(8))
    codes[5] = 4
    path = sweep_file(tmp_path, [40e-9] * 8, codes=codes)
    with pytest.raises(measure.MeasureError, match="drives trim code 4"):
        measure.measure_trimgap(measure.read_wave(path, scale="v-sweep"), nominal=4)


def test_trimgap_reads_no_transient(tmp_path):
    print("trimgap: a transient in place of the sweep fails")
    path = current_wave(tmp_path, [40e-9] * 8)
    with pytest.raises(measure.MeasureError, match="must start with 'v-sweep'"):
        measure.read_wave(path, scale="v-sweep")


def clock_wave(tmp_path, periods, name="sweep.txt"):
    """A run that steps the code while it oscillates, each code with its own period."""
    osc = [(0.0, 0.0)]
    now = 1e-6
    end = START + len(periods) * SPAN
    for code, period in enumerate(periods):
        stop = START + (code + 1) * SPAN if code else START + SPAN
        while now < stop:
            osc += [(now, 0.0), (now + EDGE, VDD), (now + period / 2, VDD), (now + period / 2 + EDGE, 0.0)]
            now += period
    signals = {"v(vdd)": [(0.0, VDD)], **counted_bits(), "v(osc)": osc}
    return write(tmp_path / name, end, signals)


def test_code_frequencies(tmp_path):
    print("trim sweep: each code's frequency after the period that holds its change")
    periods = [1.0e-6 - code * 0.05e-6 for code in range(8)]
    figures = measure.code_frequencies(measure.read_wave(clock_wave(tmp_path, periods)))
    for code, period in enumerate(periods):
        assert figures[code] == pytest.approx(1 / period, rel=1e-6)


def test_code_with_too_few_periods_fails(tmp_path):
    print("trim sweep: a code whose span holds no whole period after the change fails")
    periods = [1.0e-6] * 8
    periods[5] = 3.5e-6
    with pytest.raises(measure.MeasureError, match="trim code 5"):
        measure.code_frequencies(measure.read_wave(clock_wave(tmp_path, periods)))


# ---- the benches' trim drive ----

def test_nominal_include_ties_the_nominal_code():
    print("trim: benches/trim_nominal.inc holds the nominal code")
    with open(trim_code.NOMINAL_INCLUDE) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    assert lines == [line.split() for line in trim_code.ties(trim_code.NOMINAL)]


def test_counter_counts_through_every_code():
    print("trim: the counter's pulses give code n in span n")
    sources = [line.split() for line in trim_code.counter(100e-6, 4e-6) if line.startswith("v")]
    assert len(sources) == trim_code.BITS
    for bit, fields in enumerate(sources):
        pulse = re.fullmatch(r"pulse\((.*)\)", " ".join(fields[3:])).group(1).split()
        delay, width, period = float(pulse[2]), float(pulse[5]), float(pulse[6])
        for code in range(trim_code.CODES):
            middle = 100e-6 + (code + 0.5) * 4e-6
            high = delay <= middle and (middle - delay) % period < width
            assert high == bool(code >> bit & 1)


def test_trimgap_bench_takes_the_nominal_code():
    print("trim: the trimgap bench's post names the nominal code")
    with open(os.path.join(ROOT, "signoff", "cedwake.toml"), "rb") as handle:
        config = tomllib.load(handle)
    bench = next(bench for bench in config["bench"] if bench["name"] == "trimgap")
    assert f"--nominal {trim_code.NOMINAL}" in bench["post"]


def test_mirror_has_the_trim_ports():
    print("trim: cw_mirror and the top level carry trim0 to trim5")
    for cell in ("cw_mirror", "cedwake"):
        with open(os.path.join(ROOT, "spice", f"{cell}.spice" if cell == "cw_mirror" else "cedwake.spice")) as handle:
            header = next(line.split() for line in handle if line.lower().startswith(f".subckt {cell} "))
        assert header[-trim_code.BITS:] == trim_code.NETS.split()


def test_both_ranges_deck_ties_the_code():
    print("trim: the both-range deck at code 5 ties trim0 and trim2 high and the rest low")
    deck = trim_code.both_ranges_deck("title", "header.spice", "cells.spice", 5, 700e-6, "out.txt", "v(osc)")
    assert "trim_nominal.inc" not in deck
    for line in trim_code.ties(5):
        assert line in deck.splitlines()
    assert "rtrim0 vdd trim0 10k" in deck and "rtrim1 0 trim1 10k" in deck
    assert "wrdata out.txt v(osc)" in deck


# ---- the trim search ----

TARGET = 140.7e3
UNITS = trim_code.code_units()


def power_curve(nominal_hz, exponent=0.905):
    """Frequency against copy units that rises slower than the count, as the decision level rises with slew."""
    return lambda count: nominal_hz * (count / 64) ** exponent


def run_search(curve, target=TARGET):
    """The search on a frequency curve of units, with the codes of each round it asked for."""
    rounds = []

    def simulate(codes):
        assert len(codes) <= 2, "a round runs at most two codes"
        rounds.append(list(codes))
        return {code: curve(UNITS[code]) for code in codes}

    code, found = measure.trim_search(UNITS, target, trim_code.NOMINAL, simulate)
    assert sorted(found) == sorted(code for each in rounds for code in each)
    return code, rounds


def nearest_count(curve, target=TARGET):
    """Unit count of the code nearest the target over every code."""
    return UNITS[min(UNITS, key=lambda code: abs(curve(UNITS[code]) - target))]


def test_units_of_the_codes():
    print("trim search: groups of 1, 2, 3, 6, 11 and 21 units over a base of 45, code 26 at 64")
    assert UNITS[0] == 45 and UNITS[63] == 89 and UNITS[trim_code.NOMINAL] == 64
    assert UNITS[51] == UNITS[52] == 80 and UNITS[5] == 49 and UNITS[6] == 50
    assert sorted(set(UNITS.values())) == list(range(45, 90))
    with pytest.raises(ValueError):
        trim_code.units(64)


def test_search_on_a_straight_line():
    print("trim search: frequency in proportion to units, target at 70.4 units")
    code, rounds = run_search(lambda count: 2.0e3 * count, target=2.0e3 * 70.4)
    assert UNITS[code] == 70
    assert rounds[0] == [trim_code.NOMINAL]


def test_search_at_ss_cold():
    print("trim search: ss_cold's curve, where the count alone gives code 49 and the sweep code 51")
    curve = power_curve(114.747e3)
    assert round(64 * TARGET / curve(64)) == 78
    code, rounds = run_search(curve)
    assert UNITS[code] == nearest_count(curve) == 80
    assert code == 51
    assert abs(curve(80) / TARGET - 1) < 0.003
    assert len(rounds) <= 3


def test_search_at_ff_hot():
    print("trim search: ff_hot's curve, where the count alone gives code 6 and the sweep code 5")
    curve = power_curve(179.9e3)
    assert round(64 * TARGET / curve(64)) == 50
    code, rounds = run_search(curve)
    assert code == 5 and UNITS[code] == nearest_count(curve) == 49
    assert len(rounds) <= 3


def test_search_at_tt_keeps_the_nominal_code():
    print("trim search: a nominal code within half a step of the target is kept")
    code, rounds = run_search(power_curve(TARGET * 1.0039))
    assert code == trim_code.NOMINAL
    assert rounds == [[trim_code.NOMINAL], [25, 27]]


def test_search_agrees_with_every_code():
    print("trim search: over a range of processes the pick is the nearest count of all codes")
    for nominal_hz in range(106_000, 196_000, 1_500):
        curve = power_curve(float(nominal_hz))
        if not curve(45) < TARGET < curve(89) or min(abs(curve(45) - TARGET), abs(curve(89) - TARGET)) < 2e3:
            continue
        code, _ = run_search(curve)
        assert UNITS[code] == nearest_count(curve), nominal_hz


def test_equal_counts_count_as_one():
    print("trim search: codes of equal unit count are simulated once, the lowest code for its count")
    curve = power_curve(114.747e3)
    _, rounds = run_search(curve)
    simulated = [code for each in rounds for code in each]
    assert len({UNITS[code] for code in simulated}) == len(simulated)
    assert 52 not in simulated and 51 in simulated


def test_edge_pick_fails():
    print("trim search: a target beyond the highest code fails, and so does a pick at the end of the codes run")
    with pytest.raises(measure.MeasureError, match="beyond the reach"):
        run_search(power_curve(90e3))
    with pytest.raises(measure.MeasureError, match="edge"):
        run_search(power_curve(104.7e3))


def test_edge_of_the_simulated_codes_fails():
    print("trim search: a pick with no simulated code on one side fails")
    points = {64: 100e3, 65: 140.0e3, 66: 142e3}

    def simulate(codes):
        return {code: points.get(UNITS[code], 200e3 if UNITS[code] > 66 else 50e3) for code in codes}

    with pytest.raises(measure.MeasureError, match="edge"):
        measure.trim_search({code: count for code, count in UNITS.items() if count <= 66}, 141.5e3,
                            trim_code.NOMINAL, simulate)


def test_backward_neighbour():
    print("trim search: a neighbour that steps backwards gives no slope, and the search still finds the code")
    base = power_curve(114.747e3)
    steps = {79: base(79) * 0.97}

    def curve(count):
        return steps.get(count, base(count))

    assert curve(79) < curve(78)
    code, _ = run_search(curve)
    assert UNITS[code] == nearest_count(curve) == 80


def test_backward_step_at_the_target():
    print("trim search: with a backward step beside the best count, the best of the simulated counts is picked")
    base = power_curve(114.747e3)
    steps = {81: TARGET * 0.999}

    def curve(count):
        return steps.get(count, base(count))

    code, _ = run_search(curve)
    assert UNITS[code] == nearest_count(curve) == 81


def test_missing_frequency_fails():
    print("trim search: a round that returns no frequency for a code, or none at all, fails")
    curve = power_curve(114.747e3)

    def without_one(codes):
        return {code: curve(UNITS[code]) for code in codes[1:]} if len(codes) > 1 else {codes[0]: curve(64)}

    with pytest.raises(measure.MeasureError, match="no frequency for trim code"):
        measure.trim_search(UNITS, TARGET, trim_code.NOMINAL, without_one)
    with pytest.raises(measure.MeasureError, match="no frequency for trim code 26"):
        measure.trim_search(UNITS, TARGET, trim_code.NOMINAL, lambda codes: {code: 0.0 for code in codes})


def test_search_runs_out_of_rounds():
    print("trim search: a search that finds no bracket within its rounds fails")
    with pytest.raises(measure.MeasureError, match="rounds"):
        measure.trim_search(UNITS, TARGET, trim_code.NOMINAL,
                            lambda codes: {code: power_curve(114.747e3)(UNITS[code]) for code in codes}, rounds=0)


def test_window_frequency_skips_the_first_edge():
    print("trim search: a code's frequency is taken over whole periods after the first edge in its window")
    rising = [10e-6 + index * 7e-6 for index in range(30)]
    assert measure.window_frequency(rising, 120e-6, 160e-6, "code") == pytest.approx(1 / 7e-6, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="code 3"):
        measure.window_frequency(rising, 120e-6, 128e-6, "code 3")


# ---- the recorded sweep against the search ----

def bench_log(run, bench, corner, figures):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    text = "trim: running\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "command.log").write_text(text)


def sweep_run(tmp_path, search_picks):
    """A run folder of the sweep configuration: a power curve at each corner, the search's picks given."""
    run = tmp_path / "run"
    for corner, nominal_hz in zip(trim_sweep.CORNERS, (141.25e3, 114.747e3, 179.9e3)):
        curve = power_curve(nominal_hz)
        every = {code: curve(UNITS[code]) * 1e-3 for code in UNITS}
        sweep_pick = min(every, key=lambda code: abs(every[code] - 140.7))
        bench_log(run, "trimsweep", corner, {"code": sweep_pick, **{f"f_code_{code:02d}_khz": value
                                                                   for code, value in every.items()}})
        pick = search_picks[corner]
        if pick is not None:
            bench_log(run, "trim", corner, {"code": pick, f"f_code_{pick:02d}_khz": every[pick],
                                            "f_code_26_khz": every[26]})
    return run


def test_sweep_comparison_agrees(tmp_path):
    print("trim sweep: picks of equal unit count agree, and the file feeds the datasheet's plot")
    run = sweep_run(tmp_path, {"tt": 26, "ss_cold": 52, "ff_hot": 5})
    csv_path, table = tmp_path / "trim_sweep.csv", tmp_path / "trim_sweep.md"
    status = trim_sweep.main(["--run", str(run), "--csv", str(csv_path), "--table", str(table)])
    assert status == 0
    assert csv_path.read_text().startswith("# generated by make trim-sweep")
    assert table.read_text().startswith("<!-- generated by make trim-sweep")
    points = datasheet.code_points(str(csv_path))
    assert sorted(points) == sorted(trim_sweep.CORNERS)
    assert points["ss_cold"][51] == pytest.approx(power_curve(114.747e3)(80) * 1e-3, rel=1e-5)
    assert len(points["tt"]) == trim_code.CODES


def test_sweep_comparison_differs(tmp_path):
    print("trim sweep: a search one unit off the sweep fails the comparison")
    run = sweep_run(tmp_path, {"tt": 26, "ss_cold": 50, "ff_hot": 5})
    status = trim_sweep.main(["--run", str(run), "--csv", str(tmp_path / "a.csv"), "--table", str(tmp_path / "a.md")])
    assert status == 1
    assert "| ss_cold | 51 | 80 |" in (tmp_path / "a.md").read_text()


def test_sweep_comparison_with_a_failed_search(tmp_path):
    print("trim sweep: a corner where the search printed nothing fails and is recorded")
    run = sweep_run(tmp_path, {"tt": 26, "ss_cold": 51, "ff_hot": None})
    status = trim_sweep.main(["--run", str(run), "--csv", str(tmp_path / "b.csv"), "--table", str(tmp_path / "b.md")])
    assert status == 1
    assert "ff_hot: " in (tmp_path / "b.md").read_text()


def test_datasheet_refuses_a_partial_sweep(tmp_path):
    print("trim sweep: the datasheet's plot refuses a missing file and a corner without sweep frequencies")
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.code_points(str(tmp_path / "none.csv"))
    run = sweep_run(tmp_path, {"tt": 26, "ss_cold": 51, "ff_hot": 5})
    (run / "spec" / "trimsweep" / "ff_hot" / "command.log").write_text("trim: failed\n")
    trim_sweep.main(["--run", str(run), "--csv", str(tmp_path / "c.csv"), "--table", str(tmp_path / "c.md")])
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.code_points(str(tmp_path / "c.csv"))


def test_every_run_takes_the_bench_step(monkeypatch):
    print("trim: every tran line of the trim bench takes STEP_NS, and the code runs save only osc and vdd")
    import trim
    monkeypatch.setattr(trim, "STEP_NS", 7)
    decks = [trim.code_deck("h.spice", "c.spice", 51), trim.sweep_deck("h.spice", "c.spice"),
             trim.corner_deck("h.spice", "c.spice", 51)]
    for deck in decks:
        trans = [line for line in deck.splitlines() if line.startswith("tran")]
        assert len(trans) == 1 and trans[0].startswith("tran 7n ")
    assert "save v(vdd) v(osc)" in decks[0].splitlines()
    assert "rtrim0 vdd trim0 10k" in decks[0] and "rtrim2 0 trim2 10k" in decks[0]


def test_both_ranges_deck_takes_step_and_commands():
    print("trim: the both-range deck runs its commands before the save and the one tran line at the step given")
    deck = trim_code.both_ranges_deck("title", "h.spice", "c.spice", 26, 700e-6, "out.txt", "v(vdd) v(osc)",
                                      step_ns=20, commands=["option temp=70"]).splitlines()
    trans = [line for line in deck if line.startswith("tran")]
    assert trans == ["tran 20n 0.0007"]
    assert deck.index("option temp=70") < deck.index("save v(vdd) v(osc)") < deck.index(trans[0])
    assert "set num_threads=1" in deck


def test_sweep_points_set_temperature_or_supply():
    print("trim: a drift point sets the temperature, and a supply point the supply and a reset")
    import sweep
    assert sweep.point_commands("drift", 42) == ["option temp=42"]
    assert sweep.point_commands("supply", 1.6) == ["alterparam vdd=1.6", "reset"]
    assert set(sweep.SWEEPS["drift"]["points"]) >= {0, 25, 70}
    assert set(sweep.SWEEPS["supply"]["points"]) >= {1.6, 1.8, 2.0}
    for name in sweep.SWEEPS:
        assert sweep.SWEEPS[name]["reference"] in sweep.SWEEPS[name]["points"]


def test_sweeps_take_their_own_steps(monkeypatch):
    print("trim: the drift and supply sweeps each write their own step into every point's tran line")
    import sweep
    monkeypatch.setattr(sweep, "STEP_NS_DRIFT", 11)
    monkeypatch.setattr(sweep, "STEP_NS_SUPPLY", 3)
    assert sweep.step_ns("drift") == 11 and sweep.step_ns("supply") == 3
