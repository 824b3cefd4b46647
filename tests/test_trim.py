# Tests of the trim measurements and the benches' trim drive
import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import trim_code  # noqa: E402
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


def test_trimgap_reads_settled_currents(tmp_path):
    print("trimgap: eight codes, the nominal code in the middle")
    currents = [40e-9 + code * 1e-9 for code in range(8)]
    currents[6] = 44.5e-9
    path = current_wave(tmp_path, currents)
    figures = measure.measure_trimgap(measure.read_wave(path), nominal=4)
    assert figures["i_nominal_na"] == pytest.approx(44.0)
    assert figures["step_min_pct"] == pytest.approx(-100 * 0.5 / 44)
    assert figures["step_max_pct"] == pytest.approx(100 * 2.5 / 44)
    assert figures["gap_pct"] == pytest.approx(100 * 2.0 / 44)


def test_trimgap_fails_without_current(tmp_path):
    print("trimgap: a code at which the mirror gives nothing fails")
    currents = [40e-9] * 8
    currents[3] = 0.0
    path = current_wave(tmp_path, currents)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.measure_trimgap(measure.read_wave(path), nominal=4)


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
