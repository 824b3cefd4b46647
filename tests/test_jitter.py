# Tests of the jitter estimate
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import jitter  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EDGE = 5e-9
CURRENT = 50e-9
TEMPERATURE = 25.0
SLOPE_FACTOR = 0.04


def write_raw(path, frequency, columns):
    """Write an ASCII rawfile of one real plot, as ngspice's write does."""
    names = ["frequency", *columns]
    with open(path, "w") as handle:
        handle.write("Title: * test\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: {len(frequency)}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\tvoltage-density\n")
        handle.write("Values:\n")
        for point, f in enumerate(frequency):
            handle.write(f" {point}\t{f:.15e}\n")
            for name in columns:
                handle.write(f"\t{columns[name][point]:.15e}\n")
    return os.path.basename(path)


def log_grid(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * (stop / start) ** (index / count) for index in range(count + 1)]


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return os.path.basename(path)


def oscillator_wave(path, period, ramp, slope, trigger, cycles=6, start=5e-6, last_period=None, x0_low=0.0):
    """Phase 0 ramps at slope from each rising osc edge for ramp seconds, and x0 falls through mid-supply at trigger."""
    knee = trigger / slope
    top = trigger + 3 * slope * (ramp - knee)
    lengths = [period] * (cycles - 1) + [last_period or period]
    rows = [(0.0, VDD, 0.0, VDD, 0.0, VDD)]
    begin = start
    for length in lengths:
        rows += [(begin, VDD, 0.0, VDD, 0.0, VDD),
                 (begin + EDGE, VDD, VDD, 0.0, 0.0, VDD),
                 (begin + knee - 10e-9, VDD, VDD, 0.0, trigger - 10e-9 * slope, VDD),
                 (begin + knee, VDD, VDD, 0.0, trigger, 0.5 * (VDD + x0_low)),
                 (begin + knee + 10e-9, VDD, VDD, 0.0, trigger + 30e-9 * slope, x0_low),
                 (begin + ramp, VDD, VDD, 0.0, top, x0_low),
                 (begin + ramp + EDGE, VDD, VDD, VDD, 0.0, VDD),
                 (begin + 0.5 * length, VDD, VDD, VDD, 0.0, VDD),
                 (begin + 0.5 * length + EDGE, VDD, 0.0, VDD, 0.0, VDD)]
        begin += length
    rows += [(begin, VDD, 0.0, VDD, 0.0, VDD), (begin + EDGE, VDD, VDD, 0.0, 0.0, VDD),
             (begin + 0.2 * period, VDD, VDD, 0.0, 0.2 * period * slope, VDD)]
    names = ["time", "v(vdd)", "v(osc)", "v(xdut.xblocks.r0)", "v(xdut.xblocks.vc0)", "v(xdut.xblocks.xcore.x0)"]
    return write_table(path, names, rows)


def build_inputs(tmp_path, charge_density=2e-26, trigger_density=1e-13, resistor_share=0.1, levels=(0.3, 0.4, 0.5)):
    """A complete set of bench outputs with white spectra, whose estimate is known in closed form."""
    frequency = log_grid(1.0, 1e9)
    total = math.sqrt(charge_density)
    resistor = math.sqrt(resistor_share * charge_density / 2)
    device = math.sqrt((1 - resistor_share) * charge_density)
    charge = write_raw(tmp_path / "charge.raw", frequency, {
        "onoise_spectrum": [total] * len(frequency),
        "onoise.m.xmirror_q.xp.msky130_fd_pr__pfet_01v8": [device] * len(frequency),
        "onoise_r.xiref_q.xr1.rbody": [resistor] * len(frequency),
        "onoise_r.xiref_q.xr2.rbody": [resistor] * len(frequency),
        "onoise_ren_q": [0.0] * len(frequency),
    })
    triggers = [write_raw(tmp_path / f"trigger_{level:.2f}.raw", frequency, {
        "inoise_spectrum": [math.sqrt(trigger_density)] * len(frequency),
        "onoise_spectrum": [1e-13] * len(frequency),
    }) for level in levels]
    gates = [0.2 + 0.005 * index for index in range(101)]
    sweep = write_table(tmp_path / "sweep.txt", ["v-sweep", "i(vcore_t)"],
                        [(gate, 1e-9 * math.exp(gate / SLOPE_FACTOR)) for gate in gates])
    point = write_table(tmp_path / "op.txt", ["vdd", "i(vcharge)"], [(VDD, CURRENT)])
    high = oscillator_wave(tmp_path / "high.txt", period=7e-6, ramp=3.45e-6, slope=0.14e6, trigger=0.45)
    low = oscillator_wave(tmp_path / "low.txt", period=56e-6, ramp=27.5e-6, slope=0.0175e6, trigger=0.38)
    return [point, charge, sweep, high, low, *triggers]


def expected_parts(ramp, slope, charge_density=2e-26, trigger_density=1e-13):
    """Charge, trigger and reset parts of the period jitter in seconds, in closed form."""
    kelvin = TEMPERATURE + 273.15
    averaging = SLOPE_FACTOR / slope
    return {
        "charge": math.sqrt(charge_density * ramp) / CURRENT,
        "trigger": math.sqrt(2 * trigger_density / (2 * averaging)) / slope,
        "reset": math.sqrt(2 * jitter.BOLTZMANN * kelvin / (CURRENT / slope)) / slope,
    }


def run(tmp_path, capsys, files):
    code = jitter.main([*files, "--dir", str(tmp_path), "--temp", str(TEMPERATURE)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# ---- windows ----

def test_charge_window_of_white_noise_is_the_ramp_time():
    frequency = log_grid(1.0, 1e10)
    density = [4e-26] * len(frequency)
    ramp = 3.5e-6
    variance = jitter.integrate(frequency, density, jitter.charge_window(ramp, 2 * ramp))
    assert variance == pytest.approx(4e-26 * ramp, abs=0, rel=0.01)


def test_charge_window_adds_slow_noise_of_both_halves_coherently():
    frequency = log_grid(1.0, 10.0)
    density = [1e-24] * len(frequency)
    ramp = 3.5e-6
    variance = jitter.integrate(frequency, density, jitter.charge_window(ramp, 2 * ramp))
    assert variance == pytest.approx(1e-24 * 9.0 * (2 * ramp) ** 2, abs=0, rel=0.01)


def test_trigger_window_of_white_noise_is_half_over_the_averaging_time():
    averaging = 300e-9
    frequency = log_grid(1.0, 1e5 / averaging)
    variance = jitter.integrate(frequency, [1e-13] * len(frequency), jitter.trigger_window(averaging))
    assert variance == pytest.approx(1e-13 / (2 * averaging), abs=0, rel=0.01)


# ---- whole estimate ----

def test_estimate_of_white_spectra(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, build_inputs(tmp_path))
    assert code == 0, err
    assert figures["current_noise_share_resistors"] == pytest.approx(0.1, abs=0, rel=1e-3)
    assert figures["trigger_high_mv"] == pytest.approx(450, abs=0.1)
    assert figures["trigger_low_mv"] == pytest.approx(380, abs=0.1)
    assert figures["period_high_us"] == pytest.approx(7.0, abs=0, rel=1e-4)
    assert figures["ramp_low_us"] == pytest.approx(27.5, abs=0, rel=1e-3)
    for tag, period, ramp, slope in (("high", 7e-6, 3.45e-6, 0.14e6), ("low", 56e-6, 27.5e-6, 0.0175e6)):
        parts = expected_parts(ramp, slope)
        total = math.sqrt(sum(part ** 2 for part in parts.values()))
        for name, part in parts.items():
            assert figures[f"jitter_{tag}_{name}_ns"] == pytest.approx(part * 1e9, abs=0, rel=0.005)
        assert figures[f"jitter_{tag}_ns"] == pytest.approx(total * 1e9, abs=0, rel=0.005)
        assert figures[f"jitter_{tag}_ppm"] == pytest.approx(total / period * 1e6, abs=0, rel=0.005)
    assert "estimate from .noise" in err


def test_trigger_levels_in_either_order(tmp_path, capsys):
    files = build_inputs(tmp_path)
    _, forward, _ = run(tmp_path, capsys, files)
    _, backward, _ = run(tmp_path, capsys, files[:5] + files[5:][::-1])
    assert forward == backward


def test_trigger_noise_rises_between_levels(tmp_path):
    frequency = [1.0, 10.0]
    lower = {"frequency": frequency, "inoise_spectrum": [1e-6, 1e-6]}
    upper = {"frequency": frequency, "inoise_spectrum": [4e-6, 4e-6]}
    _, density = jitter.trigger_spectrum({0.4: lower, 0.5: upper}, 0.45)
    assert density[0] == pytest.approx(4e-12, abs=0, rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        jitter.trigger_spectrum({0.4: lower, 0.5: upper}, 0.55)


# ---- failures ----

def test_silent_resistors_fail_loudly(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, build_inputs(tmp_path, resistor_share=0.0))
    assert code == 1
    assert figures == {}
    assert "silent" in err


def test_missing_rawfile_fails(tmp_path, capsys):
    files = build_inputs(tmp_path)
    os.remove(tmp_path / files[1])
    code, figures, err = run(tmp_path, capsys, files)
    assert code == 1 and figures == {}
    assert "no such rawfile" in err


@pytest.mark.parametrize("case, message", [
    ("noise_spectrum_truncated.txt", "numbers"),
    ("noise_spectrum_complex.txt", "not a real ASCII plot"),
    ("noise_spectrum_unparsed.txt", "unparsed number"),
])
def test_garbled_rawfile_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        jitter.read_raw(os.path.join(CASES, case))


def test_unsettled_period_fails(tmp_path):
    path = oscillator_wave(tmp_path / "wave.txt", period=7e-6, ramp=3.45e-6, slope=0.14e6, trigger=0.45,
                           last_period=7.2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        jitter.ramp_timing(jitter.read_wave(str(tmp_path / path)))


def test_thyristor_that_never_switches_fails(tmp_path):
    path = oscillator_wave(tmp_path / "wave.txt", period=7e-6, ramp=3.45e-6, slope=0.14e6, trigger=0.45,
                           x0_low=0.95 * VDD)
    with pytest.raises(MeasureError, match="x0 never falls"):
        jitter.ramp_timing(jitter.read_wave(str(tmp_path / path)))


def test_negative_charge_current_fails(tmp_path, capsys):
    files = build_inputs(tmp_path)
    write_table(tmp_path / files[0], ["vdd", "i(vcharge)"], [(VDD, -CURRENT)])
    code, figures, err = run(tmp_path, capsys, files)
    assert code == 1 and figures == {}
    assert "not positive" in err
