# The macro's trim inputs, as the benches drive them
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Six static inputs, trim0 to trim5, each switching one group of cw_mirror's copy units
BITS = 6
CODES = 2 ** BITS
NETS = " ".join(f"trim{bit}" for bit in range(BITS))

# The code whose copy ratio is 1.0, the untrimmed macro: trim1, trim3 and trim4 high
NOMINAL = 26
NOMINAL_INCLUDE = os.path.join(ROOT, "benches", "trim_nominal.inc")

# Copy units of cw_mirror: a base that always conducts, and the group that each trim input switches
BASE_UNITS = 45
GROUP_UNITS = (1, 2, 3, 6, 11, 21)


def units(code):
    """Copy units that a code conducts."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return BASE_UNITS + sum(size for bit, size in enumerate(GROUP_UNITS) if code >> bit & 1)


def code_units():
    """{code: copy units} of every code."""
    return {code: units(code) for code in range(CODES)}


def ties(code):
    """Netlist lines that hold each trim input at the code's level through 10 kohm."""
    return [f"rtrim{bit} {'vdd' if code >> bit & 1 else '0'} trim{bit} 10k" for bit in range(BITS)]


def counter(start, span, edge=10e-9):
    """Netlist lines that count the trim inputs through every code, one code a span (s) from start (s).

    Bit k is a square wave of period 2^(k+1) spans, high from start + 2^k spans, each through 10 kohm.
    """
    lines = []
    for bit in range(BITS):
        width = 2 ** bit * span
        lines += [f"vtrim{bit} trim{bit}_drive 0 pulse(0 {{vdd}} {start + width:.9g} {edge:.9g} {edge:.9g} "
                  f"{width - edge:.9g} {2 * width:.9g})",
                  f"rtrim{bit} trim{bit}_drive trim{bit} 10k"]
    return lines


def both_ranges_deck(title, header, netlist, code, end, output, nodes, step_ns=5, commands=()):
    """A deck of benches/both_ranges.inc with the trim inputs tied to a code, run to end (s) at step_ns into output.

    commands are control lines run before the transient, such as a temperature or supply of the run.
    """
    path = os.path.join(ROOT, "benches", "both_ranges.inc")
    with open(path) as handle:
        stimulus = handle.read()
    nominal = ".include trim_nominal.inc"
    if stimulus.count(nominal) != 1:
        raise ValueError(f"{path}: expected one line '{nominal}' to replace with the code's ties")
    stimulus = stimulus.replace("../spice/", os.path.join(ROOT, "spice") + "/").replace(nominal, "\n".join(ties(code)))
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        stimulus,
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *commands,
        f"save {nodes}",
        f"tran {step_ns:g}n {end:.9g}",
        f"wrdata {output} {nodes}",
        ".endc",
        ".end",
        "",
    ])
