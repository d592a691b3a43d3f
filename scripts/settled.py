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
# operating point sets it from the run's own vctrl.
FOLLOWERS = {"tune"}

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


def initial(snapshot, vco):
    """.ic lines that start a deck's VCO instance vco at the snapshot's core voltages and tank common mode."""
    if not snapshot or "tank" not in snapshot:
        raise measure.MeasureError("settled start: no snapshot, or none of the tank")
    for node, value in snapshot.items():
        if not _NAME.match(node) or not -0.5 <= value <= 2.0:
            raise measure.MeasureError(f"settled start: bad entry {node} = {value}")
    core = {node: value for node, value in snapshot.items() if node != "tank"}
    plus, minus = tank_nets(vco)
    middle = snapshot["tank"]
    # With the core clamped, gmin stepping fails after some seconds and the
    # operating point is found by source stepping, so go there at once. The
    # tank's line comes after the deck's own and takes its place.
    return [".ic " + " ".join(f"v({vco}.{node})={value:.6g}" for node, value in core.items()),
            f".ic v({plus})={middle + TANK_KICK / 2:.6g} v({minus})={middle - TANK_KICK / 2:.6g}",
            ".option gminsteps=0"]
