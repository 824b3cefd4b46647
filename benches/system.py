#!/usr/bin/env python3
# cedwake with its qualifier in the loop
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from ngspice_run import RunError, check_end, environment, run_ngspice  # noqa: E402
import trim_code  # noqa: E402

SOURCES = [os.path.join(ROOT, "benches", "system_wrapper.sv"), os.path.join(ROOT, "rtl", "cedwake_qual.sv")]
TOP = "cedwake_qual_cosim"
QUALIFIER = "qual.vvp"

# Run times in us. The start-up run gives at least 10 clk_out pulses at ss_cold (116 kHz), where clk_out opens
# about 200 us after en. The range run at tt gives about 12 high-range pulses before range_req rises and 12
# at the end. range_req falls half a low-range period after the first low-range pulse (1313 us), so that
# exactly 3 pass before the gate closes. Move REQUEST_FALL with the low-range frequency, or the run fails for
# want of low-range pulses.
EN_AT = 5
POR_AT = 2
STARTUP_ARM = 300
REQUEST_RISE = 250
REQUEST_FALL = 1345
RANGE_ARM = 1700

# Stop each run through the qualifier. en_req falls STOP_DELAY_NS after the first osc rise past the arm time,
# early in the high phase (2.6 to 4.3 us), where a stop that lowered en at once would cut clk_out the most.
# The run goes on AFTER_STOP us past the arm time, more than a high-range period.
STOP_DELAY_NS = 300
AFTER_STOP = 30
# Cap the step at 20 ns, against 5 ns in the frequency benches: the stop figures agreed with a 5 ns run within a
# tenth of their margin, and at 50 ns they did not (design notes, "CI time").
STEP_NS = 20

DECK = """\
* cedwake with cedwake_qual through d_cosim

.include {header}
.include {netlist}
.include {top}

vdd vdd 0 {{vdd}}
vpor por_drive 0 pwl(0 0 {por}u 0 {por_edge}u {{vdd}})
rpor por_drive por_n 10k
vrequest request_drive 0 {request}
rrequest request_drive range_req 10k

.include {trims}
xdut vdd 0 en range osc {trim_nets} cedwake
cload osc 0 20f

* Stop request, raised at enable and lowered a set delay after the first osc rise past the arm time
vstart start_drive 0 pwl(0 0 {en}u 0 {en_edge}u {{vdd}})
varm arm_drive 0 pwl(0 0 {arm}u 0 {arm_edge}u {{vdd}})
abench [start_drive arm_drive] [start_d arm_d] to_digital
astop arm_d osc_d NULL NULL stop_d NULL stop_flop
adelay stop_d stop_late stop_delay
arequest [start_d ~stop_late] en_request_d request_gate
aenable [en_request_d] [en_req_drive] to_analog
renable en_req_drive en_req 10k
.model stop_flop d_dff
.model stop_delay d_buffer(rise_delay={stop_delay}n fall_delay=1n)
.model request_gate d_and

* Qualifier, with one vector each way, most significant bit first
ain [range_req por_n en_req osc] [range_request_d por_d en_req_d osc_d] to_digital
aqual [range_request_d por_d en_req_d osc_d] [en_d range_d ready_d clk_d] qualifier
aout [en_d range_d ready_d clk_d] [en_drive range_drive ready clk_out] to_analog
ren en_drive en 10k
rrange range_drive range 10k

.model qualifier d_cosim simulation="ivlng" sim_args=["{qualifier}"]
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise=10n t_fall=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en_req) v(en) v(por_n) v(osc) v(clk_out) v(ready) v(range)
tran {step}n {stop}u
wrdata {wave} v(vdd) v(en_req) v(en) v(por_n) v(osc) v(clk_out) v(ready) v(range)
.endc
.end
"""


def compile_qualifier(folder):
    print("system: compiling cedwake_qual", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", QUALIFIER, *SOURCES],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(os.path.join(folder, QUALIFIER)):
        raise RunError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def write_deck(folder, name, request, arm):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(DECK.format(
            header=os.path.abspath(environment("SIGNOFF_HEADER")),
            netlist=os.path.abspath(environment("SIGNOFF_NETLIST")),
            top=os.path.join(ROOT, "spice", "cedwake.spice"),
            trims=trim_code.NOMINAL_INCLUDE, trim_nets=trim_code.NETS,
            en=EN_AT, en_edge=EN_AT + 0.01, por=POR_AT, por_edge=POR_AT + 0.01,
            arm=arm, arm_edge=arm + 0.01, stop_delay=STOP_DELAY_NS,
            request=request, qualifier=QUALIFIER, step=STEP_NS, stop=arm + AFTER_STOP, wave=f"{name}.txt"))
    return path


def simulate(folder, name, request, arm):
    stop = arm + AFTER_STOP
    deck = write_deck(folder, name, request, arm)
    print(f"system: running {name} to {stop} us", flush=True)
    run_ngspice(deck, folder, f"{name}.log")
    wave = measure.read_wave(os.path.join(folder, f"{name}.txt"))
    check_end(wave, stop * 1e-6, name)
    return wave


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        corner = environment("SIGNOFF_CORNER")
        compile_qualifier(folder)

        # Start-up and a stop at every corner, and at tt one range change each way in the same run
        if corner == "tt":
            request = (f"pwl(0 0 {REQUEST_RISE}u 0 {REQUEST_RISE + 0.01}u {{vdd}} "
                       f"{REQUEST_FALL}u {{vdd}} {REQUEST_FALL + 0.01}u 0)")
            wave = simulate(folder, "system_range", request, RANGE_ARM)
            figures = measure.measure_system(wave, changes=2, stop=True)
        else:
            wave = simulate(folder, "system_startup", "0", STARTUP_ARM)
            figures = measure.measure_system(wave, stop=True)
    except (RunError, measure.MeasureError) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
