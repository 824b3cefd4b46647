#!/usr/bin/env python3
# cedwake model against the transistors
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure import MeasureError, print_figures, read_wave  # noqa: E402
import model_fit  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_decks  # noqa: E402
import trim_code  # noqa: E402

# Transient step of every run (ns)
STEP_NS = 5

# Block-run schedule (s). The bench steers the mirror to vc0 throughout, and pulses the latch inputs d0 and d1
# of cw_ctl, which drives the resets of the core. vc0 ramps once from en on the starting reference, then once
# in each range. Each ramp starts 30 us after the last reset, because a thyristor left fired pulls the
# mirror out of saturation and its bias takes that long to recover. The first reset waits 59 us after en, because
# the first ramp gives the reference's start-up fit and at tt it had not yet risen 15 us after en. The low-range
# ramp has 79 us to fire, because the lowest code's ramp fires 50 us after its release at ss_cold.
ENABLE = 1e-6
SELECTS = {"high": (100e-6, 90e-6), "low": (210e-6, 131e-6)}
RESET_FIRST = 60e-6
RANGE_LOW = 101e-6
BLOCK_END = 212e-6
PULSE = 300e-9
EDGE = 10e-9

# Whole-circuit and model runs: en at 5 us, low range from 150 us
MODEL_ENABLE = 5e-6
MODEL_CHANGE = 150e-6
MODEL_END = 700e-6

# Trim codes compared: the nominal and both ends
LOWEST_CODE = 0
HIGHEST_CODE = trim_code.CODES - 1
END_CODES = (LOWEST_CODE, HIGHEST_CODE)
CODES = (LOWEST_CODE, trim_code.NOMINAL, HIGHEST_CODE)

# The lowest code's run is longer by about its copy ratio (0.70), because at ss_cold 550 us of low range hold
# only four of its periods and the settled period takes five
RUN_ENDS = {LOWEST_CODE: MODEL_CHANGE + 790e-6, trim_code.NOMINAL: MODEL_END, HIGHEST_CODE: MODEL_END}

TRIM_NODES = " ".join(f"v({net})" for net in trim_code.NETS.split())
BLOCK_NODES = " ".join(["v(vdd) v(en) v(ctl_d0) v(ctl_d1)"] +
                       [f"v(xopen.{net})" for net in ("vc0", "d0", "r0", "r1")] + [TRIM_NODES])
WHOLE_NODES = f"v(vdd) v(en) v(range) v(osc) v(xdut.xblocks.vc0) {TRIM_NODES}"


def open_loop_blocks():
    """The top level's block subcircuit with the loop cut at the control.

    cw_ctl drives the resets of the core as in the loop, but its latch inputs come from the bench, and
    its switch outputs drive a copy of the mirror's switches, because the bench steers the mirror. A second
    cw_ctl loads the core's d0 and d1. Everything else, the wire loads included, is taken from
    spice/cedwake.spice.
    """
    path = os.path.join(ROOT, "spice", "cedwake.spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        begin = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt cedwake_blocks "))
        end = next(i for i in range(begin, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise MeasureError(f"{path}: no cedwake_blocks subcircuit") from None
    header = lines[begin].split()
    supplies = header[2:6]
    trims = header[10:]
    if trims != trim_code.NETS.split():
        raise MeasureError(f"{path}: cedwake_blocks must end its ports with {trim_code.NETS}")
    body = []
    control = None
    for line in lines[begin + 1:end]:
        fields = line.split()
        if fields and fields[0].lower() == "xctl":
            control = fields
        else:
            body.append(line)
    if control is None or control[-1] != "cw_ctl" or len(control) != 14:
        raise MeasureError(f"{path}: cedwake_blocks must hold one cw_ctl instance xctl with 12 nets")
    switched = control[4:12]
    if switched[:2] != ["d0", "d1"]:
        raise MeasureError(f"{path}: unexpected nets of xctl")

    # Feed the latch from the bench and load the control's switch outputs as the mirror does
    own = {"d0": "ctl_d0", "d1": "ctl_d1", "s0n": "ctl_s0n", "s1n": "ctl_s1n"}
    body.append(" ".join(control[:4] + [own.get(net, net) for net in switched] + [control[12], "cw_ctl"]))
    body.append(f"xload_mirror {control[1]} {control[2]} {control[1]} {control[1]} ctl_s0n ctl_s1n "
                f"load_vc0 load_vc1 {' '.join([control[2]] * len(trims))} cw_mirror")
    body.append(f"xload_ctl {' '.join(control[1:4])} d0 d1 " +
                " ".join(f"load_{net}" for net in switched[2:]) + f" {control[12]}_load cw_ctl")
    for line in list(body):
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("c") and fields[1] in ("s0n", "s1n"):
            body.append(" ".join([f"{fields[0]}_ctl", own[fields[1]]] + fields[2:]))
    body.append("cw_load_vc0 load_vc0 vss 10f")
    body.append("cw_load_vc1 load_vc1 vss 10f")

    ports = " ".join(supplies + ["vss", "en", "range", "s0n", "s1n", "ctl_d0", "ctl_d1"] + trims)
    return "\n".join([f".subckt cedwake_open {ports}"] + body + [".ends cedwake_open"])


def pulses(times):
    """PWL of pulses into the latch."""
    points = ["0 0"]
    for at in times:
        points += [f"{at:.9g} 0", f"{at + EDGE:.9g} {{vdd}}", f"{at + PULSE:.9g} {{vdd}}",
                   f"{at + PULSE + EDGE:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def steps(start, changes):
    """PWL of a level that starts at start (0 or 1, in units of vdd) and toggles at each time."""
    levels = ("0", "{vdd}")
    level = start
    points = [f"0 {levels[level]}"]
    for at in changes:
        points += [f"{at:.9g} {levels[level]}", f"{at + EDGE:.9g} {levels[1 - level]}"]
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def block_deck(header, netlist, supply, temperature, code):
    """One block run at a supply, temperature and trim code.

    Each trim input is driven from its own parameter through 10 kohm.
    """
    bits = range(trim_code.BITS)
    drivers = [
        ("en", steps(0, [ENABLE])),
        ("range", steps(0, [RANGE_LOW])),
        ("s0n", "0"),
        ("s1n", "{vdd}"),
        ("ctl_d0", pulses([RESET_FIRST, SELECTS["high"][0], SELECTS["low"][0]])),
        ("ctl_d1", pulses([SELECTS["high"][1], SELECTS["low"][1]])),
    ] + [(f"trim{bit}", f"{{trim{bit}*vdd}}") for bit in bits]
    sources = []
    for net, value in drivers:
        sources += [f"v{net} {net}_drive 0 {value}", f"r{net} {net}_drive {net} 10k"]
    return "\n".join([
        "* cedwake model block run",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'cedwake.spice')}",
        open_loop_blocks(),
        "",
        "vdd vdd 0 {vdd}",
        ".param " + " ".join(f"trim{bit}={code >> bit & 1}" for bit in bits),
    ] + sources + [
        ".options method=gear",
        f"xopen vdd vdd vdd vdd 0 en range s0n s1n ctl_d0 ctl_d1 {trim_code.NETS} cedwake_open",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam vdd={supply:g}",
        "reset",
        f"option temp={temperature:g}",
        f"save {BLOCK_NODES}",
        f"tran {STEP_NS}n {BLOCK_END:.9g}",
        f"wrdata block.txt {BLOCK_NODES}",
        ".endc",
        ".end",
        "",
    ])


def whole_deck(header, netlist, code, end):
    """The both-range stimulus with the trim inputs tied to a code, run to end (s) into whole.txt."""
    try:
        return trim_code.both_ranges_deck("cedwake whole circuit for the model comparison", header, netlist, code,
                                          end, "whole.txt", WHOLE_NODES, STEP_NS)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def model_testbench(parameters, supply, temperature, code, end):
    overrides = ",\n        ".join(f".{name.upper()}({value:.9g})" for name, value in sorted(parameters.items()))
    return f"""`timescale 1ns / 1ps

module model_top;
    logic en = 1'b0;
    logic range = 1'b0;
    logic [5:0] trim = 6'd{code};
    real supply = {supply:.6g};
    real temperature = {temperature:.6g};
    logic osc;

    cedwake_osc #(
        {overrides}
    ) dut (.en(en), .range(range), .trim(trim), .supply(supply), .temperature(temperature), .osc(osc));

    always @(posedge osc) $display("edge %.3f", $realtime);

    initial begin
        #({MODEL_ENABLE * 1e9:.0f}) en = 1'b1;
        #({(MODEL_CHANGE - MODEL_ENABLE) * 1e9:.0f}) range = 1'b1;
        #({(end - MODEL_CHANGE) * 1e9:.0f}) $finish;
    end
endmodule
"""


def run(command, log, folder):
    print(f"model: running {' '.join(command)}", file=sys.stderr, flush=True)
    with open(os.path.join(folder, log), "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{command[0]} failed with status {status}, see {log}")


def operating_points(supply, temperature):
    """The corner's point, then one at the far end of the supply range, then one at the far end of temperature."""
    other_supply = 1.6 if supply >= 1.9 else 2.0
    other_temperature = 0.0 if temperature >= 50 else 70.0
    return [(supply, temperature), (other_supply, temperature), (supply, other_temperature)]


def model_run(folder, parameters, supply, temperature, code, end):
    """Settled periods (s) of the model at a trim code."""
    name = f"model_code_{code:02d}"
    with open(os.path.join(folder, f"{name}.sv"), "w") as handle:
        handle.write(model_testbench(parameters, supply, temperature, code, end))
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", os.path.join(ROOT, "model", "cedwake_osc.sv"), f"{name}.sv"],
        f"{name}_iverilog.log", folder)
    run(["vvp", "-n", f"{name}.vvp"], f"{name}_edges.txt", folder)
    edges = model_fit.read_edges(os.path.join(folder, f"{name}_edges.txt"))
    return model_fit.range_periods(edges, MODEL_ENABLE, MODEL_CHANGE, end)


def read_run(path, end, name, code):
    """Waveform of a run that reached its end (s) with the trim inputs at code."""
    wave = read_wave(path)
    check_end(wave, end, name)
    held = model_fit.held_code(wave, trim_code.BITS)
    if held != code:
        raise MeasureError(f"{name} at code {code}: the trim inputs held code {held}")
    return wave


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    # Run the whole circuit at each code beside the blocks at the three points and at the end codes
    wholes = {f"whole_code_{code:02d}": code for code in CODES}
    blocks = {f"block_point_{index}": (point_supply, point_temperature, trim_code.NOMINAL)
              for index, (point_supply, point_temperature) in enumerate(operating_points(supply, temperature))}
    blocks.update({f"block_code_{code:02d}": (supply, temperature, code) for code in END_CODES})
    decks = {name: whole_deck(header, netlist, code, RUN_ENDS[code]) for name, code in wholes.items()}
    decks.update({name: block_deck(header, netlist, *run) for name, run in blocks.items()})
    print(f"model: running {len(decks)} decks side by side: {', '.join(decks)}", file=sys.stderr, flush=True)
    folders = run_decks(folder, decks)

    # Measure the block runs
    measured = {}
    for name, (run_supply, run_temperature, code) in blocks.items():
        wave = read_run(os.path.join(folders[name], "block.txt"), BLOCK_END, name, code)
        wave = {signal.replace("xopen.", ""): values for signal, values in wave.items()}
        measured[name] = model_fit.block_parameters(wave, SELECTS)
        if name == "block_point_0":
            start = model_fit.reference_start(wave, measured[name]["high"]["slope"], RESET_FIRST)
    base = measured["block_point_0"]
    points = [(run[0], run[1], measured[name]) for name, run in blocks.items() if name.startswith("block_point")]
    trims = model_fit.trim_terms(base, measured[f"block_code_{LOWEST_CODE:02d}"],
                                 measured[f"block_code_{HIGHEST_CODE:02d}"])

    # Write the model's parameters
    parameters = {"supply_ref": supply, "temp_ref": temperature}
    for name in model_fit.RANGES:
        for quantity in model_fit.QUANTITIES:
            parameters[f"{quantity}_{name}"] = base[name][quantity]
    parameters.update(model_fit.coefficients(points))
    parameters.update(start)
    parameters.update(trims)
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name, value in sorted(parameters.items()):
            handle.write(f"{name.upper()} = {value:.9g}\n")

    # Compare the model with the whole circuit at each code
    compared = {}
    for name, code in wholes.items():
        wave = read_run(os.path.join(folders[name], "whole.txt"), RUN_ENDS[code], name, code)
        transistors = model_fit.transistor_run(wave)
        model_periods = model_run(folder, parameters, supply, temperature, code, RUN_ENDS[code])
        errors, worst = model_fit.period_error(model_periods, transistors["periods"])
        compared[code] = {"model": model_periods, "errors": errors, "worst": worst, **transistors}

    # Report the nominal code, then every code
    nominal = compared[trim_code.NOMINAL]
    figures = {"period_err_pct": nominal["worst"]}
    for name in model_fit.RANGES:
        figures[f"err_{name}_pct"] = nominal["errors"][name]
        figures[f"model_period_{name}_us"] = nominal["model"][name] * 1e6
        figures[f"transistor_period_{name}_us"] = nominal["periods"][name] * 1e6
        figures[f"block_slope_{name}_v_per_us"] = base[name]["slope"]
        figures[f"whole_slope_{name}_v_per_us"] = nominal["slopes"][name]
        figures[f"decision_{name}_v"] = base[name]["decision"]
        figures[f"delay_{name}_ns"] = base[name]["delay"]
    figures["reference_delay_us"] = start["reference_delay"]
    figures["reference_tau_us"] = start["reference_tau"]
    figures.update(trims)
    worst_code, figures["period_err_codes_pct"] = model_fit.worst_code(
        {code: result["worst"] for code, result in compared.items()})
    figures["period_err_worst_code"] = worst_code
    for code, result in sorted(compared.items()):
        figures[f"period_err_code_{code:02d}_pct"] = result["worst"]
        for name in model_fit.RANGES:
            figures[f"err_{name}_code_{code:02d}_pct"] = result["errors"][name]
        figures[f"t_settle_code_{code:02d}_us"] = result["t_settle_us"]
        figures[f"settle_edges_code_{code:02d}"] = result["settle_edges"]
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
