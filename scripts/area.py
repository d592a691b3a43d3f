#!/usr/bin/env python3
# ============================================================================
# area.py      area table of the analog blocks
# ============================================================================
"""Device and estimated drawn area of every analog block, as an RST table."""

import argparse
import ast
import fnmatch
import math
import operator
import os
import re
import sys
import textwrap
from pathlib import Path

import flowreport

from scipy.optimize import brentq


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Device kinds and layout factors
# ----------------------------------------------------------------------------

MOS    = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MIM    = {"cap_cmim"}
RES    = {"rppd", "rsil", "rhigh"}
BJT    = {"pnpmpa"}
CELL   = "sg13g2_"

# pnpMPA's collector area by default, in m2
BJT_AREA = 13.33e-12

# MOS devices are split by gate length, in m
MEDIUM = 0.5e-6
LONG   = 2e-6

KINDS = ["mos_short", "mos_medium", "mos_long", "mim", "res", "bjt", "cell"]

# Short-channel fingers are mostly source and drain diffusion with contacts,
# about 0.9 um beside a 0.13 um gate, plus well ties and routing. The same
# overhead weighs less on longer gates. The MIM factor covers the Metal5
# plate enclosure, spacing and the TopMetal1 vias of plates near 10 um a
# side, and is pessimistic for the filter's 45 um plates. Resistor bars need
# heads, salicide block and bar spacing. Standard cells abut in rows at
# their own footprint.
FACTORS = {
    "mos_short":  10.0,
    "mos_medium": 3.0,
    "mos_long":   1.5,
    "mim":        1.5,
    "res":        4.0,
    "bjt":        2.0,
    "cell":       1.0,
}

FACTOR_NAMES = {
    "mos_short":  "MOS with L under 0.5 um",
    "mos_medium": "MOS with L from 0.5 to 2 um",
    "mos_long":   "MOS with L of 2 um and more",
    "mim":        "MIM capacitors",
    "res":        "resistors",
    "bjt":        "bipolar transistors",
    "cell":       "standard cells",
}

# Table columns, each a sum of kinds
COLUMNS = [
    ("MOS (um2)",       ("mos_short", "mos_medium", "mos_long")),
    ("MIM (um2)",       ("mim",)),
    ("Resistors (um2)", ("res",)),
    ("BJT (um2)",       ("bjt",)),
    ("Cells (um2)",     ("cell",)),
]

# ----------------------------------------------------------------------------
# Rows of the table
# ----------------------------------------------------------------------------

# Each leaf file is one block. A row with names takes the devices of its
# file that match, and the row without names takes the rest.
ROWS = [
    dict(title="Bias",                               stem="bias"),
    dict(title="Phase detector",                     stem="pfd"),
    dict(title="Charge pump",                        stem="pump"),
    dict(title="Loop filter",                        stem="lpf"),
    dict(title="Window monitor",                     stem="vmon"),
    dict(title="Reference",                          stem="bandgap"),
    dict(title="VCO core",                           stem="vco_core"),
    dict(title="Varactors and fixed tank capacitor", stem="vco_core",
         names=("xvar_*", "xcc_*", "xfix")),
    dict(title="Capacitor bank",                     stem="bank",      basis="drawn"),
    dict(title="Coil",                               stem="coil",      basis="footprint"),
    dict(title="CML divide-by-2",                    stem="cml_div2"),
    dict(title="CML to CMOS converter",              stem="cml2cmos"),
    dict(title="TSPC divide-by-8",                   stem="tspc_div8"),
    dict(title="Output buffer",                      stem="outbuf"),
]

TOP = "sevtank_analog"

# ----------------------------------------------------------------------------
# Coil footprint
# ----------------------------------------------------------------------------

# Two-turn octagon in TopMetal2, sized by the modified Wheeler formula, with
# a guard ring 40 um clear of the winding.
COIL_TURNS   = 2
COIL_WIDTH   = 10e-6
COIL_SPACE   = 3e-6
COIL_CLEAR   = 40e-6
COIL_RING    = 5e-6
WHEELER_K1   = 2.25
WHEELER_K2   = 3.55
MU0          = 4e-7 * math.pi


def coil_inductance(outer, turns=COIL_TURNS, width=COIL_WIDTH, space=COIL_SPACE):
    inner = outer - 2 * (turns * width + (turns - 1) * space)
    if inner <= 0:
        raise AreaError(f"coil of {outer * 1e6:.1f} um has no opening")
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * mean / (1 + WHEELER_K2 * fill)


def coil_outer(inductance):
    if not inductance > 0:
        raise AreaError(f"coil inductance {inductance!r} is not positive")
    smallest = 2 * (COIL_TURNS * COIL_WIDTH + (COIL_TURNS - 1) * COIL_SPACE) * 1.001
    return brentq(lambda outer: coil_inductance(outer) - inductance, smallest, 0.1)


def coil_footprint(inductance):
    """Outer dimension of the winding and the square footprint with the guard ring, in um and um2."""
    outer = coil_outer(inductance)
    side = outer + 2 * (COIL_CLEAR + COIL_RING)
    return outer * 1e6, (side * 1e6) ** 2


# ----------------------------------------------------------------------------
# Numbers and expressions
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}

NUMBER = re.compile(r"(?<![A-Za-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?(?![A-Za-z_0-9.])",
                    re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise AreaError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def evaluate(text, params):
    """A value as written on a device line: a number, or an expression in braces or quotes."""
    text = text.strip()
    if not (text[:1] in "{'" and text[-1:] in "}'"):
        return number(text)
    body = NUMBER.sub(lambda m: repr(float(m.group(1)) * SCALE[(m.group(2) or "").lower()]), text[1:-1])
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise AreaError(f"unreadable expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AreaError(f"unknown parameter {node.id!r} in {text!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"unsupported expression {text!r}")

    return walk(tree)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    joined = []
    for raw in text.split("\n"):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise AreaError(f"continuation without a line: {raw}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def fields(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = re.findall(r"(?:[^\s{']|\{[^}]*\}|'[^']*')+", line)
    words = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise AreaError(f"unreadable parameter {token!r} in: {line}")
            params[key.lower()] = value
    return words, params


def read_file(path):
    """Subcircuits of one file, by name: file stem, parameter defaults, elements."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no netlist: {path}")
    subckts, current = {}, None
    for line in logical_lines(path.read_text()):
        words, params = fields(line)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise AreaError(f"{path}: .subckt {words[1]} inside {current['name']}")
            current = dict(name=words[1].lower(), stem=path.stem, path=str(path),
                           params=params, elements=[])
            continue
        if head == ".ends":
            if current is None:
                raise AreaError(f"{path}: .ends outside a subcircuit")
            subckts[current["name"]] = current
            current = None
            continue
        if head.startswith("."):
            raise AreaError(f"{path}: unparsed line: {line}")
        if current is None:
            raise AreaError(f"{path}: element outside a subcircuit: {line}")
        current["elements"].append(dict(name=words[0].lower(), words=words, params=params, line=line))
    if current is not None:
        raise AreaError(f"{path}: {current['name']} has no .ends")
    if not subckts:
        raise AreaError(f"{path}: no subcircuit")
    return subckts


def read_files(paths):
    subckts = {}
    for path in paths:
        for name, subckt in read_file(path).items():
            if name in subckts:
                raise AreaError(f"{name} defined in {subckts[name]['path']} and {path}")
            subckts[name] = subckt
    return subckts


def read_lef(path):
    """Footprint of every macro in a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no LEF: {path}")
    sizes = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", path.read_text(), re.M | re.S):
        size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2))
        if size:
            sizes[match.group(1).lower()] = float(size.group(1)) * float(size.group(2))
    if not sizes:
        raise AreaError(f"{path}: no macro with a SIZE")
    return sizes


def default_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("a standard cell is used but PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    return folder / "sg13g2_stdcell.lef"


# ----------------------------------------------------------------------------
# Device areas through the hierarchy
# ----------------------------------------------------------------------------

def device_area(element, params):
    """Kind and area in um2 of one kit device, or None for an element without area."""
    words = element["words"]
    letter = element["name"][0]
    if letter in "clr":
        return None
    if letter != "x":
        raise AreaError(f"unsupported element: {element['line']}")
    model = words[-1].lower()
    if model in MOS or model in MIM or model in RES:
        values = {}
        for key in ("w", "l"):
            if key not in element["params"]:
                raise AreaError(f"{key} missing: {element['line']}")
            values[key] = evaluate(element["params"][key], params)
            if not values[key] > 0:
                raise AreaError(f"{key} not positive: {element['line']}")
        count = evaluate(element["params"].get("m", "1"), params)
        area = values["w"] * values["l"] * count * 1e12
        if model in MOS:
            length = values["l"]
            kind = "mos_short" if length < MEDIUM else "mos_medium" if length < LONG else "mos_long"
            return kind, area
        return ("mim" if model in MIM else "res"), area
    if model in BJT:
        if "m" in element["params"] or "ac" in element["params"]:
            raise AreaError(f"pnpMPA takes its default size only: {element['line']}")
        return "bjt", BJT_AREA * 1e12
    return None


def flatten(subckts, top, lef=None):
    """Device area by block and kind, and instance counts of every file's own subcircuit.

    A block is the file stem of the subcircuit that holds the device, and
    within it the device is keyed by its instance name.
    """
    if top.lower() not in subckts:
        raise AreaError(f"no subcircuit {top}")
    areas, counts = {}, {}
    cells = {}

    def visit(name, params, depth):
        if depth > 50:
            raise AreaError(f"hierarchy deeper than 50 at {name}")
        subckt = subckts[name]
        if name == subckt["stem"].lower():
            counts[subckt["stem"]] = counts.get(subckt["stem"], 0) + 1
        for element in subckt["elements"]:
            model = element["words"][-1].lower()
            if element["name"][0] == "x" and model in subckts:
                if "m" in element["params"]:
                    raise AreaError(f"m= on an own subcircuit: {element['line']}")
                child = subckts[model]
                scope = {key: evaluate(value, params) for key, value in child["params"].items()}
                scope.update({key: evaluate(value, params) for key, value in element["params"].items()})
                visit(model, scope, depth + 1)
                continue
            if element["name"][0] == "x" and model.startswith(CELL):
                if not cells:
                    cells.update(read_lef(lef or default_lef()))
                if model not in cells:
                    raise AreaError(f"no footprint for {model}: {element['line']}")
                found = ("cell", cells[model])
            else:
                found = device_area(element, params)
                if found is None and element["name"][0] == "x":
                    raise AreaError(f"unknown model {model}: {element['line']}")
            if found is None:
                continue
            kind, area = found
            block = areas.setdefault(subckt["stem"], {})
            entry = block.setdefault(element["name"], dict.fromkeys(KINDS, 0.0))
            entry[kind] += area

    defaults = {key: evaluate(value, {}) for key, value in subckts[top.lower()]["params"].items()}
    visit(top.lower(), defaults, 0)
    return areas, counts


def sum_kinds(devices):
    total = dict.fromkeys(KINDS, 0.0)
    for entry in devices.values():
        for kind in KINDS:
            total[kind] += entry[kind]
    return total


def estimate(kinds):
    return sum(kinds[kind] * FACTORS[kind] for kind in KINDS)


def coil_value(subckts, stem="coil"):
    inductors = [number(element["words"][3])
                 for subckt in subckts.values() if subckt["stem"] == stem
                 for element in subckt["elements"] if element["name"][0] == "l"]
    if len(inductors) != 1:
        raise AreaError(f"expected one inductor in {stem}, found {len(inductors)}")
    return inductors[0]


# ----------------------------------------------------------------------------
# Bank layout
# ----------------------------------------------------------------------------

def gds_area(path):
    """Bounding box area of the top cell of a GDS file, in um2."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise AreaError("reading a GDS needs the klayout module ($PYTHON_EXE)") from None
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{path}: empty layout")
    return box.width() * box.height()


def bank_area(gds, given):
    """Drawn bank area: the layout's when it exists, else the figure given."""
    if given is not None and not given > 0:
        raise AreaError(f"bank area {given} is not positive")
    if Path(gds).is_file():
        drawn = gds_area(gds)
        # A given figure that disagrees with the layout is stale, so stop.
        if given is not None and abs(given - drawn) > 1e-3 * drawn:
            raise AreaError(f"bank area {given} um2 given, {drawn:.2f} um2 in {gds}")
        return drawn, str(gds)
    if given is not None:
        return given, "given"
    raise AreaError(f"no bank layout {gds} and no --bank-area")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def rows(subckts, bank, lef=None, top=TOP):
    """Table rows: title, count, device area by kind, drawn area and its basis."""
    areas, counts = flatten(subckts, top, lef)
    stems = {row["stem"] for row in ROWS}
    for stem in areas:
        if stem not in stems:
            raise AreaError(f"devices in {stem} but no row for it")
    for subckt in subckts.values():
        if subckt["stem"] in areas and subckt["stem"] not in counts:
            raise AreaError(f"{subckt['stem']} has devices but no subcircuit named after its file")

    table = []
    for row in ROWS:
        stem = row["stem"]
        if counts.get(stem, 0) == 0:
            raise AreaError(f"{stem} is not instantiated from {top}")
        devices = areas.get(stem, {})
        siblings = [other["names"] for other in ROWS if other["stem"] == stem and "names" in other]
        if "names" in row:
            chosen = {name: entry for name, entry in devices.items()
                      if any(fnmatch.fnmatch(name, pattern) for pattern in row["names"])}
            if not chosen:
                raise AreaError(f"no device of {stem} matches {row['names']}")
        else:
            chosen = {name: entry for name, entry in devices.items()
                      if not any(fnmatch.fnmatch(name, pattern)
                                 for patterns in siblings for pattern in patterns)}
        kinds = sum_kinds(chosen)
        basis = row.get("basis", "estimate")
        if basis == "drawn":
            drawn = bank
        elif basis == "footprint":
            inductance = coil_value(subckts, stem)
            outer, drawn = coil_footprint(inductance)
            row = dict(row, outer=outer, inductance=inductance)
        else:
            drawn = estimate(kinds)
        table.append(dict(row, count=counts[stem], kinds=kinds, drawn=drawn, basis=basis))
    return table


def column(kinds, members):
    value = sum(kinds[kind] for kind in members)
    return f"{value:,.1f}" if value else ""


def logic_row(flow):
    """The control logic's row: routed cells and area from the flow's reports."""
    if flow is None:
        return ["Control logic", "1"] + [""] * len(COLUMNS) + ["", "not routed yet"]
    return (["Control logic", "1"] + [""] * (len(COLUMNS) - 1) + [f"{flow['routed_area_um2']:,.1f}"]
            + [f"{flow['die_area_um2']:,.0f}",
               f"routed, {flow['routed_cells']:,} cells at {flow['utilisation_pct']:.0f} % of the core"])


def render(table, bank_source, flow=None):
    coil = next(row for row in table if row["basis"] == "footprint")
    bank = next(row for row in table if row["basis"] == "drawn")
    note = {"estimate":  "estimate",
            "drawn":     "drawn",
            "footprint": "footprint estimate"}
    totals = dict.fromkeys(KINDS, 0.0)
    for row in table:
        for kind in KINDS:
            totals[kind] += row["kinds"][kind]

    body = [["Block", "Count"] + [title for title, _ in COLUMNS] + ["Drawn (um2)", "Basis"]]
    for row in table:
        body.append([row["title"], str(row["count"])]
                    + [column(row["kinds"], members) for _, members in COLUMNS]
                    + [f"{row['drawn']:,.0f}", note[row["basis"]]])
    body.append(logic_row(flow))
    body.append(["Total, analog", ""]
                + [column(totals, members) for _, members in COLUMNS]
                + [f"{sum(row['drawn'] for row in table):,.0f}",
                   "estimate, every row but the capacitor bank, without the logic"])

    source_files = "circuits/*.spice and the flow's reports" if flow else "circuits/*.spice"
    lines = [f".. Generated by scripts/area.py from {source_files}, not edited by hand.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]

    factors = [f"{FACTORS[kind]:g} for {FACTOR_NAMES[kind]}" for kind in KINDS]
    factors = ", ".join(factors[:-1]) + " and " + factors[-1]
    source = "that of its layout, as given" if bank_source == "given" else "the bounding box of its layout"
    lines += [""] + textwrap.wrap(
              "Device areas are W times L of every kit device, summed over fingers and "
              "instances, and the footprints of standard cells. Estimated drawn areas are "
              f"device areas times {factors}. The capacitor bank's drawn area is {source}, "
              f"and the same factors give {estimate(bank['kinds']):,.0f} um2 for it. The "
              "varactor row holds the varactors' coupling capacitors. The coil's "
              f"{coil['inductance'] * 1e9:.2f} nH is estimated as a {COIL_TURNS}-turn octagon of "
              f"{COIL_WIDTH * 1e6:g} um wide TopMetal2, {coil['outer']:.0f} um across, in a "
              f"{COIL_RING * 1e6:g} um guard ring {COIL_CLEAR * 1e6:g} um clear of the winding.", 78)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="leaf and hierarchy files (default circuits/*.spice)")
    parser.add_argument("--bank-gds", default="build/layout/bank.gds")
    parser.add_argument("--bank-area", type=float, help="drawn bank area in um2, when no layout is at hand")
    parser.add_argument("--lef", help="standard cell LEF (default: the kit's)")
    parser.add_argument("--flow", help="the flow's work folder, for the routed logic (make flow)")
    args = parser.parse_args(argv)
    paths = args.netlists or sorted(Path("circuits").glob("*.spice"))
    try:
        if not paths:
            raise AreaError("no netlist in circuits/")
        subckts = read_files(paths)
        bank, source = bank_area(args.bank_gds, args.bank_area)
        flow = flowreport.figures(args.flow) if args.flow else None
        print(render(rows(subckts, bank, args.lef), source, flow))
    except (AreaError, flowreport.FlowReportError) as error:
        sys.exit(f"area.py: {error}")


if __name__ == "__main__":
    main()
