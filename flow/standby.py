#!/usr/bin/env python3
# Qualifier standby current in ngspice
import argparse
import concurrent.futures
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from ngspice_run import RunError, run_ngspice  # noqa: E402

TOP = "cedwake_qual"
INPUTS = ("osc", "en_req", "por_n", "range_req")
OUTPUTS = ("en", "range", "clk_out", "ready")
POWER = "VDD"
GROUND = "VSS"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}
TRANSISTOR = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")

# por_n is held low at the start and then released, so the transient asserts every clear itself, whatever
# ngspice made of its first operating point
POR_RELEASE = 1e-6
EDGE = 0.1e-6
STEP = 1e-6
STOP = 2e-3

# ngspice puts gmin across every junction, and its default of 1 pS adds more current than the whole block
# leaks at tt. Below 1e-18 S the ss_cold operating point moves by less than 0.01 pA.
GMIN = 1e-18
ABSTOL = 1e-15

# The two halves of the late window must agree within this share, or the floor (A), to count as settled
SETTLED_SHARE = 0.01
SETTLED_FLOOR = 0.5e-12

# The settled current must also match the operating point at the standby inputs. The por_n edge lifts the
# node between the stacked NMOS of the and2 that por_n drives above its DC level, and only leakage brings it
# back, so at ss and tt the transient still reads about 0.5 pA above the operating point after milliseconds.
AGREEMENT_SHARE = 0.02
AGREEMENT_FLOOR = 2e-12

FAILURE_MARKS = ("aborted", "timestep too small", "singular matrix", "no convergence")
TIMEOUT = 1800


class StandbyError(Exception):
    pass


def progress(text):
    # Write each line in one call, because the corners report from their own threads
    sys.stderr.write(f"flow: standby {text}\n")
    sys.stderr.flush()


# ---- netlists ----

def spice_lines(path):
    """Logical lines of a SPICE or CDL file, with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise StandbyError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise StandbyError(f"{path}:{number}: continuation without a line to continue")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            else:
                lines.append((number, line))
    return lines


def read_subckts(path):
    """Each subcircuit of a netlist as {name: (ports, [(instance, nodes, master)], other device count)}."""
    subckts = {}
    current = None
    for number, line in spice_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StandbyError(f"{path}:{number}: .subckt inside {current}")
            if len(fields) < 2:
                raise StandbyError(f"{path}:{number}: .subckt without a name")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subckts[current] = (ports, [], 0)
        elif keyword == ".ends":
            if current is None:
                raise StandbyError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise StandbyError(f"{path}:{number}: device outside a subcircuit: '{line}'")
        elif keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if not names:
                raise StandbyError(f"{path}:{number}: instance without a master: '{line}'")
            subckts[current][1].append((fields[0], names[:-1], names[-1]))
        else:
            ports, instances, others = subckts[current]
            subckts[current] = (ports, instances, others + 1)
    if current is not None:
        raise StandbyError(f"{path}: {current} has no .ends")
    return subckts


def transistors(cells, name, counted=None):
    """Transistors in one cell of the kit, through any cells that it instantiates."""
    counted = {} if counted is None else counted
    if name not in counted:
        if name not in cells:
            raise StandbyError(f"no cell {name} in the cell netlist")
        total = 0
        for _, _, master in cells[name][1]:
            if TRANSISTOR.match(master):
                total += 1
            elif master in cells:
                total += transistors(cells, master, counted)
        counted[name] = total
    return counted[name]


def netlist_size(netlist, cells):
    """Instances and transistors of the top cell of a netlist, whose masters must all be in cells."""
    if TOP not in netlist:
        raise StandbyError(f"no subcircuit {TOP} in the netlist")
    ports, instances, others = netlist[TOP]
    if others:
        raise StandbyError(f"{TOP} holds {others} lines that are not cell instances")
    if not instances:
        raise StandbyError(f"{TOP} holds no instances")
    counted = {}
    count = 0
    for instance, nodes, master in instances:
        if master not in cells:
            raise StandbyError(f"{instance}: no cell {master} in the cell netlist")
        pins = cells[master][0]
        if len(nodes) != len(pins):
            raise StandbyError(f"{instance}: {len(nodes)} nodes for the {len(pins)} pins of {master}")
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS and node != SUPPLY_PINS[pin]:
                raise StandbyError(f"{instance}: {pin} is on {node}, not {SUPPLY_PINS[pin]}")
        count += transistors(cells, master, counted)
    return len(instances), count


def standby_nodes(ports):
    """The deck's node for each port of the top cell, in port order."""
    expected = set(INPUTS) | set(OUTPUTS) | {POWER, GROUND}
    if set(ports) != expected or len(ports) != len(expected):
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise StandbyError(f"{TOP} ports do not match the qualifier (missing {missing}, unexpected {extra})")
    nodes = {POWER: "vdd", GROUND: "0"}
    return [nodes.get(port, port) for port in ports]


# ---- deck ----

def deck_text(corner, netlist, cells, models, nodes):
    name, section, supply, temperature = corner
    half = STOP / 2
    three_quarters = STOP * 3 / 4
    return f"""* cedwake qualifier standby current, {name}

.lib "{models}" {section}
.include "{cells}"
.include "{netlist}"

.temp {temperature}
.option gmin={GMIN:g} abstol={ABSTOL:g}

* Supply
vdd vdd 0 {supply}

* Standby inputs
vosc osc 0 0
ven_req en_req 0 0
vrange_req range_req 0 0
vpor_n por_n 0 dc {supply} pwl(0 0 {POR_RELEASE:g} 0 {POR_RELEASE + EDGE:g} {supply})

xqual {" ".join(nodes)} {TOP}

.control
set num_threads=1
op
let supply_op = i(vdd)
print supply_op
tran {STEP:g} {STOP:g}
meas tran supply_early avg i(vdd) from={half:g} to={three_quarters:g}
meas tran supply_late avg i(vdd) from={three_quarters:g} to={STOP:g}
let run_end = time[length(time) - 1]
print run_end
.endc

.end
"""


# ---- run ----

def read_log(path):
    """The settled and the operating-point supply current (A, into the block) from an ngspice log."""
    if not os.path.isfile(path):
        raise StandbyError(f"{path}: no log")
    values = {}
    failures = []
    with open(path, errors="replace") as handle:
        for line in handle:
            text = line.strip()
            lower = text.lower()
            if lower.startswith("error") or any(mark in lower for mark in FAILURE_MARKS):
                failures.append(text)
            match = re.match(r"^(supply_op|supply_early|supply_late|run_end)\s*=\s*(\S+)", text)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise StandbyError(f"{path}: unparsed value in '{text}'")
                values[match.group(1)] = value
    if failures:
        raise StandbyError(f"{path}: ngspice reported an error\n" + "\n".join(failures[:5]))
    for name in ("supply_op", "supply_early", "supply_late", "run_end"):
        if name not in values:
            raise StandbyError(f"{path}: no {name} in the log")
    if values["run_end"] < STOP * (1 - 1e-6):
        raise StandbyError(f"{path}: the transient ends at {values['run_end']:g} s of {STOP:g} s")
    early = -values["supply_early"]
    late = -values["supply_late"]
    if abs(early - late) > max(SETTLED_FLOOR, SETTLED_SHARE * abs(late)):
        raise StandbyError(f"{path}: the supply current is still moving ({early:.4g} A, then {late:.4g} A)")
    current = (early + late) / 2
    if not current > 0:
        raise StandbyError(f"{path}: the block draws no current from vdd ({current:g} A)")
    operating = -values["supply_op"]
    if abs(current - operating) > max(AGREEMENT_FLOOR, AGREEMENT_SHARE * abs(operating)):
        raise StandbyError(f"{path}: the transient settles at {current:.4g} A, the operating point gives "
                           f"{operating:.4g} A")
    return current, operating


def run_corner(corner, folder, text):
    name = corner[0]
    deck = os.path.join(folder, f"standby_{name}.sp")
    log = os.path.join(folder, f"standby_{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    progress(name)
    start = time.monotonic()
    try:
        run_ngspice(deck, folder, os.path.basename(log), timeout=TIMEOUT)
    except RunError as error:
        raise StandbyError(str(error)) from None
    seconds = time.monotonic() - start
    return (*read_log(log), seconds)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True, help="CDL of the routed block")
    parser.add_argument("--cells", required=True, help="the kit's cell SPICE netlist")
    parser.add_argument("--models", required=True, help="the kit's ngspice model library")
    parser.add_argument("--folder", required=True, help="folder for the decks and logs")
    parser.add_argument("--corner", action="append", nargs=4, required=True,
                        metavar=("NAME", "SECTION", "SUPPLY", "TEMPERATURE"))
    arguments = parser.parse_args()

    try:
        # Check the inputs
        for path in (arguments.netlist, arguments.cells, arguments.models):
            if not os.path.isfile(path):
                raise StandbyError(f"{path}: no such file")
        corners = []
        for name, section, supply, temperature in arguments.corner:
            try:
                corners.append((name, section, float(supply), float(temperature)))
            except ValueError:
                raise StandbyError(f"{name}: unparsed supply or temperature") from None

        # Read the netlists
        netlist = read_subckts(arguments.netlist)
        cells = read_subckts(arguments.cells)
        instances, count = netlist_size(netlist, cells)
        nodes = standby_nodes(netlist[TOP][0])
        progress(f"netlist: {instances} instances, {count} transistors")

        # Run the corners side by side, one ngspice thread each
        os.makedirs(arguments.folder, exist_ok=True)
        folder = os.path.abspath(arguments.folder)
        paths = [os.path.abspath(path) for path in (arguments.netlist, arguments.cells, arguments.models)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
            runs = [pool.submit(run_corner, corner, folder, deck_text(corner, *paths, nodes)) for corner in corners]
            results = [run.result() for run in runs]
    except StandbyError as error:
        print(f"flow: standby: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for corner, (current, operating, seconds) in zip(corners, results):
        progress(f"{corner[0]}: {current * 1e9:.4f} nA settled, {operating * 1e9:.4f} nA at the operating point, "
                 f"ngspice ran {seconds:.1f} s")
    for corner, (current, _, _) in zip(corners, results):
        print(f"standby_{corner[0]}_na = {current * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
