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


def ties(code, high="vdd", low="0", suffix=""):
    """Netlist lines that hold each trim input at the code's level through 10 kohm."""
    return [f"rtrim{bit}{suffix} {high if code >> bit & 1 else low} trim{bit}{suffix} 10k" for bit in range(BITS)]


def counter(start, span, high="{vdd}", edge=10e-9):
    """Netlist lines that count the trim inputs through every code, one code a span (s) from start (s).

    Bit k is a square wave of period 2^(k+1) spans, high from start + 2^k spans, each through 10 kohm.
    """
    lines = []
    for bit in range(BITS):
        width = 2 ** bit * span
        lines += [f"vtrim{bit} trim{bit}_drive 0 pulse(0 {high} {start + width:.9g} {edge:.9g} {edge:.9g} "
                  f"{width - edge:.9g} {2 * width:.9g})",
                  f"rtrim{bit} trim{bit}_drive trim{bit} 10k"]
    return lines
