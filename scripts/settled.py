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


def capture(vco, stop, nodes=None, window=WINDOW):
    """Deck lines that print each core node's mean over the last window before stop."""
    nodes = core_nodes() if nodes is None else nodes
    lines = [".control"]
    for index, node in enumerate(nodes):
        lines.append(f"meas tran snap_{index} avg v({vco}.{node}) from={stop - window:.6e} to={stop:.6e}")
    lines.append(".endc")
    return lines


def read(log, nodes=None):
    """Core node means printed by the capture lines, by node name."""
    nodes = core_nodes() if nodes is None else nodes
    found = {}
    for index, node in enumerate(nodes):
        match = re.search(rf"(?m)^\s*snap_{index}\s*=\s*([-+0-9.eE]+)\s", log)
        if not match:
            raise measure.MeasureError(f"settled start: no mean of {node} in the log")
        found[node] = float(match.group(1))
    return found


def initial(snapshot, vco):
    """.ic lines that start a deck's VCO instance vco at the snapshot's core voltages."""
    if not snapshot:
        raise measure.MeasureError("settled start: empty snapshot")
    for node, value in snapshot.items():
        if not _NAME.match(node) or not -0.5 <= value <= 2.0:
            raise measure.MeasureError(f"settled start: bad entry {node} = {value}")
    # With the core clamped, gmin stepping fails after some seconds and the
    # operating point is found by source stepping, so go there at once.
    return [".ic " + " ".join(f"v({vco}.{node})={value:.6g}" for node, value in snapshot.items()),
            ".option gminsteps=0"]
