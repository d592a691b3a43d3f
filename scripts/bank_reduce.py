# ============================================================================
# bank_reduce.py      reduced extracted netlist of the drawn bank
# ============================================================================
"""Magic's bank netlist with resistor chains and transistor fingers merged and small couplings lumped."""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ReduceError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse(text):
    """Subcircuit header, devices, capacitors and floating-node resistors of one flat netlist."""
    lines = text.split("\n")
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ReduceError(f"expected one .subckt, found {len(heads)}")
    devices, caps, floats = [], [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            params = dict(item.split("=", 1) for item in fields if "=" in item)
            nodes = [item for item in fields[1:] if "=" not in item]
            devices.append(dict(name=fields[0], nodes=nodes[:-1], model=nodes[-1], params=params))
        elif kind == "C" and len(fields) == 4:
            caps.append((fields[1], fields[2], value(fields[3])))
        elif kind == "R" and fields[0].lower().startswith("rfloat"):
            floats.append(line)
        else:
            raise ReduceError(f"unparsed line: {line}")
    return heads[0], devices, caps, floats


def merge_chains(devices, ports):
    """rhigh segments in series as one device; returns devices and the chain ends of each removed node."""
    use = defaultdict(list)
    for index, device in enumerate(devices):
        for terminal, node in enumerate(device["nodes"]):
            use[node].append((index, terminal))
    inner = {node for node, ends in use.items()
             if node not in ports and len(ends) == 2
             and all(devices[i]["model"] == "rhigh" and terminal < 2 for i, terminal in ends)}

    merged, seen, moved = [], set(), {}
    for index, device in enumerate(devices):
        if index in seen:
            continue
        if device["model"] != "rhigh":
            merged.append(device)
            continue
        chain, ends, removed = [index], [], []
        for start in device["nodes"][:2]:
            node, last = start, index
            while node in inner:
                removed.append(node)
                following = next(i for i, _ in use[node] if i != last)
                chain.append(following)
                a, b = devices[following]["nodes"][:2]
                node, last = (b if a == node else a), following
            ends.append(node)
        seen.update(chain)
        widths = {devices[i]["params"]["w"] for i in chain}
        if len(widths) != 1:
            raise ReduceError(f"resistor chain of {device['name']} mixes widths {sorted(widths)}")
        length = sum(value(devices[i]["params"]["l"]) for i in chain)
        merged.append(dict(name=device["name"], nodes=[ends[0], ends[1], device["nodes"][2]], model="rhigh",
                           params=dict(w=widths.pop(), l=f"{length * 1e6:.6g}u")))
        for node in removed:
            moved[node] = ends
    return merged, moved


def merge_fingers(devices):
    """Transistor fingers on the same nets as one device with ng fingers."""
    groups, others = defaultdict(list), []
    for device in devices:
        if "mos" in device["model"]:
            drain, gate, source, bulk = device["nodes"]
            key = (device["model"], tuple(sorted((drain, source))), gate, bulk, device["params"]["l"])
            groups[key].append(device)
        else:
            others.append(device)
    for (model, (drain, source), gate, bulk, length), group in groups.items():
        width = sum(value(device["params"]["w"]) for device in group)
        others.append(dict(name=group[0]["name"], nodes=[drain, gate, source, bulk], model=model,
                           params=dict(w=f"{width * 1e6:.6g}u", l=length, ng=str(len(group)))))
    return others


def fold_caps(caps, moved, ground, threshold):
    """Capacitors onto the remaining nodes; a coupling under threshold goes to ground, half at each end."""
    pairs, lumped = defaultdict(float), defaultdict(float)
    for a, b, capacitance in caps:
        ends_a, ends_b = moved.get(a, [a]), moved.get(b, [b])
        share = capacitance / (len(ends_a) * len(ends_b))
        for x in ends_a:
            for y in ends_b:
                if x == y:
                    continue
                if share < threshold and ground not in (x, y):
                    lumped[x] += share / 2
                    lumped[y] += share / 2
                else:
                    pairs[tuple(sorted((x, y)))] += share
    return pairs, lumped


def reduce(text, threshold, ground="vss"):
    head, devices, caps, floats = parse(text)
    ports = set(head.split()[2:])
    devices, moved = merge_chains(devices, ports)
    devices = merge_fingers(devices)
    pairs, lumped = fold_caps(caps, moved, ground, threshold)
    out = [f"* bank, Magic's extraction reduced by scripts/bank_reduce.py (couplings under {threshold:g} F lumped)",
           head]
    for device in devices:
        params = " ".join(f"{key}={item}" for key, item in device["params"].items())
        out.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {params}")
    for number, ((x, y), capacitance) in enumerate(sorted(pairs.items())):
        out.append(f"Cr{number} {x} {y} {capacitance:.6g}")
    for number, (node, capacitance) in enumerate(sorted(lumped.items())):
        out.append(f"Cl{number} {node} {ground} {capacitance:.6g}")
    kept = {node for device in devices for node in device["nodes"]}
    kept |= {node for pair in pairs for node in pair} | set(lumped)
    out += [line for line in floats if line.split()[1] in kept]
    out.append(".ends")
    total = sum(capacitance for _, _, capacitance in caps)
    held = sum(pairs.values()) + sum(lumped.values())
    return "\n".join(out) + "\n", total, held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    parser.add_argument("--threshold", type=float, default=1e-16, help="couplings under this go to ground (F)")
    args = parser.parse_args()
    text, total, held = reduce(open(args.extracted).read(), args.threshold)
    open(args.reduced, "w").write(text)
    print(f"capacitance {total * 1e15:.1f} fF in Magic's netlist, {held * 1e15:.1f} fF kept")


if __name__ == "__main__":
    try:
        main()
    except (ReduceError, OSError) as error:
        sys.exit(f"bank_reduce.py: {error}")
