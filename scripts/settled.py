# ============================================================================
# settled.py      settled starts of the VCO from an earlier run
# ============================================================================
"""Initial conditions of the VCO core taken from the end of an earlier run of the same bench."""

import re

import measure
from spicerun import ROOT

CORE_CELL = ROOT / "circuits" / "vco_core.spice"
CORE_PATH = "xcore"
WINDOW    = 2e-9

# The tuning node follows vctrl through the decoupling resistor, so the
# operating point sets it from the run's own vctrl. The operating point
# also sets gate_t, from gate_f less the tail filter's DC drop, because the
# priming run's gate_t still holds its start's kick through the tail's Cgd
# (0.6 to 0.7 mV at tt), which the filter would keep for 9 to 14 us.
FOLLOWERS = {"tune", "gate_t"}

# The bypass must be open in the snapshot, so that every deck's operating
# point, the loop's with div_rst high included, puts the tail filter in the
# chip's state. Its switch gates must sit on their off side of gate_f.
BYPASS = ("byp", "byp_b", "gate_f")

# ngspice's first time step trapped Newton in one settled start (ss, 1.14 V,
# -40 C, vctrl 0 V) at 50 fs, while every other first step tried from 10 to
# 200 fs ran. A start that fails there is run once more with this first step
# (the deck's tfirst, of which ngspice takes a hundredth).
RETRY_FIRST = 2e-12

# The tank starts at its running common mode with a 40 mV kick across it.
# With the decks' fixed 0.68 V the tail node's clamp at slow (common mode
# 0.633 V) left the settled runs 2.2 MHz high 5 ns in, falling for tens of
# nanoseconds; with the snapshot's common mode they sit within 0.15 MHz.
TANK      = ("outp", "outn")
TANK_KICK = 0.04

_NAME = re.compile(r"^[A-Za-z_][\w.]*$")


def internal_nodes(path=CORE_CELL):
    """Nodes of a subcircuit that are neither its ports nor global, in order of first use."""
    lines = path.read_text().splitlines()
    joined = []
    for line in lines:
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    ports, nodes, inside = None, [], False
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise measure.MeasureError(f"{path}: nested .subckt")
            ports, inside = set(words[2:]), True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if head[0] == "x":
            terminals = plain[:-1]
        elif head[0] in "rcl":
            terminals = plain[:2]
        else:
            raise measure.MeasureError(f"{path}: element {words[0]} is not a subcircuit, R, C or L")
        for node in terminals:
            if node not in ports and node not in nodes and node != "0":
                nodes.append(node)
    if ports is None:
        raise measure.MeasureError(f"{path}: no .subckt")
    return nodes


def core_nodes(path=CORE_CELL):
    """Core nodes carried into a settled start, relative to the VCO instance."""
    return [f"{CORE_PATH}.{node}" for node in internal_nodes(path) if node not in FOLLOWERS]


def tank_nets(vco):
    """The nets on the VCO instance's tank ports, which sit one level up from it."""
    parent = vco.rpartition(".")[0]
    return [f"{parent}.{port}" if parent else port for port in TANK]


def capture(vco, stop, nodes=None, window=WINDOW):
    """Deck lines that print each core node's and tank net's mean over the last window before stop."""
    nodes = core_nodes() if nodes is None else nodes
    lines = [".control"]
    for index, node in enumerate(nodes):
        lines.append(f"meas tran snap_{index} avg v({vco}.{node}) from={stop - window:.6e} to={stop:.6e}")
    for port, net in zip(TANK, tank_nets(vco)):
        lines.append(f"meas tran snap_{port} avg v({net}) from={stop - window:.6e} to={stop:.6e}")
    lines.append(".endc")
    return lines


def _mean(log, name, what):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s", log)
    if not match:
        raise measure.MeasureError(f"settled start: no mean of {what} in the log")
    return float(match.group(1))


def read(log, nodes=None):
    """Core node means printed by the capture lines, by node name, and the tank's common mode as "tank"."""
    nodes = core_nodes() if nodes is None else nodes
    found = {node: _mean(log, f"snap_{index}", node) for index, node in enumerate(nodes)}
    found["tank"] = sum(_mean(log, f"snap_{port}", port) for port in TANK) / len(TANK)
    return found


def bypass_open(snapshot):
    """True when the snapshot's filter bypass is open: NMOS switch gate below gate_f, PMOS switch gate above."""
    nmos, pmos, filtered = (snapshot.get(f"{CORE_PATH}.{node}") for node in BYPASS)
    if None in (nmos, pmos, filtered):
        raise measure.MeasureError("settled start: the snapshot holds no bypass switch gates or gate_f")
    return nmos < filtered < pmos


def initial(snapshot, vco):
    """.ic lines that start a deck's VCO instance vco at the snapshot's core voltages and tank common mode."""
    if not snapshot or "tank" not in snapshot:
        raise measure.MeasureError("settled start: no snapshot, or none of the tank")
    for node, value in snapshot.items():
        if not _NAME.match(node) or not -0.5 <= value <= 2.0:
            raise measure.MeasureError(f"settled start: bad entry {node} = {value}")
    if not bypass_open(snapshot):
        raise measure.MeasureError("settled start: the snapshot was taken with the tail filter bypassed")
    followers = {f"{CORE_PATH}.{node}" for node in FOLLOWERS}
    core = {node: value for node, value in snapshot.items() if node != "tank" and node not in followers}
    plus, minus = tank_nets(vco)
    middle = snapshot["tank"]
    # With the core clamped, gmin stepping fails after some seconds and the
    # operating point is found by source stepping, so go there at once. The
    # tank's line comes after the deck's own and takes its place.
    return [".ic " + " ".join(f"v({vco}.{node})={value:.6g}" for node, value in core.items()),
            f".ic v({plus})={middle + TANK_KICK / 2:.6g} v({minus})={middle - TANK_KICK / 2:.6g}",
            ".option gminsteps=0"]


def first_step_failed(message):
    """True when ngspice's message says the run stopped on a time step below 1 ps of its start."""
    found = re.search(r"Timestep too small; time = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?),", message)
    return bool(found) and float(found.group(1)) < 1e-12
