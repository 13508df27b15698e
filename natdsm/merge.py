"""Parallel-copy merge of an extracted cell"""
import argparse
import math
import sys

from . import netlist

JUNCTION = ("ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def is_mosfet(model):
    return "fet" in model.lower()


def copy_key(nodes, model, params):
    """What exact parallel copies share: model, gate, bulk, the source/drain pair, W and L"""
    drain, gate, source, bulk = nodes
    sizes = tuple(sorted((key, round(netlist.value(text), 9)) for key, text in params.items() if key not in JUNCTION))
    return model, gate, bulk, frozenset((drain, source)), sizes


def junctions(devices):
    """Each net's total m·area and m·perimeter of drain and source junctions"""
    totals = {}
    for _, nodes, model, params in devices:
        if not is_mosfet(model):
            continue
        copies = netlist.value(params.get("m", "1"))
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            old = totals.get(node, (0.0, 0.0))
            totals[node] = (old[0] + copies * netlist.value(params.get(area, "0")),
                            old[1] + copies * netlist.value(params.get(perimeter, "0")))
    return totals


def merge(devices):
    """Exact parallel MOSFET copies merged into one device with m=N mult=N, other devices as they are

    ngspice's m multiplies the areas and perimeters on its line, so each merged device carries
    its nets' summed areas and perimeters divided by N.
    """
    groups = {}
    order = []
    for device in devices:
        name, nodes, model, params = device
        if not is_mosfet(model):
            order.append(("as drawn", device))
            continue
        if len(nodes) != 4:
            raise netlist.NetlistError(f"{name}: a MOSFET with {len(nodes)} nodes")
        if "m" in params or "mult" in params:
            raise netlist.NetlistError(f"{name} already carries m or mult")
        key = copy_key(nodes, model, params)
        if key not in groups:
            groups[key] = []
            order.append(("merged", key))
        groups[key].append(device)

    merged = []
    for kind, item in order:
        if kind == "as drawn":
            merged.append(item)
            continue
        copies = groups[item]
        name, nodes, model, params = copies[0]

        # Sum each side's junctions onto the first copy's drain and source
        sums = dict.fromkeys(JUNCTION, 0.0)
        for _, other, _, values in copies:
            swap = FLIPPED if other[0] != nodes[0] else {key: key for key in JUNCTION}
            for key in JUNCTION:
                sums[swap[key]] += netlist.value(values.get(key, "0"))

        count = len(copies)
        out = {key: text for key, text in params.items() if key not in JUNCTION}
        out.update({key: f"{sums[key] / count:.9g}" for key in JUNCTION})
        if count > 1:
            out.update(m=str(count), mult=str(count))
        merged.append((name, nodes, model, out))
    return merged


def check_totals(before, after):
    """Refuse a merge that changes any net's m·area or m·perimeter"""
    old = junctions(before)
    new = junctions(after)
    for node in sorted(set(old) | set(new)):
        for index, what in enumerate(("area", "perimeter")):
            a = old.get(node, (0.0, 0.0))[index]
            b = new.get(node, (0.0, 0.0))[index]
            if not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9):
                raise netlist.NetlistError(f"net {node}: junction {what} {a:.6g} before the merge, {b:.6g} after")


def format_device(name, nodes, model, params):
    return " ".join([name, *nodes, model, *(f"{key}={text}" for key, text in params.items())])


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge exact parallel MOSFET copies of an extracted cell")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    with open(args.extracted) as handle:
        text = handle.read()
    ports, body = netlist.subcircuit(text, args.cell)
    if not ports:
        raise netlist.NetlistError(f"{args.extracted}: no .subckt {args.cell}")

    # Split devices from the rest, which passes through unchanged
    devices = []
    others = []
    for number, line in body:
        if line[0] in "Xx":
            devices.append(netlist.element(number, line))
        elif line[0] in "Cc":
            netlist.capacitors([(number, line)])
            others.append(line)
        else:
            raise netlist.NetlistError(f"{args.extracted} line {number}: unexpected element {line.split()[0]}")

    merged = merge(devices)
    check_totals(devices, merged)
    before = sum(is_mosfet(model) for _, _, model, _ in devices)
    after = sum(is_mosfet(model) for _, _, model, _ in merged)
    print(f"merge: {args.cell}: {before} MOSFET instances into {after}, junction totals of every net kept", flush=True)

    lines = [f"* {args.cell}, Magic's extraction with exact parallel copies merged (generated by natdsm/merge.py)",
             f".subckt {args.cell} {' '.join(ports)}"]
    lines += [format_device(*device) for device in merged]
    lines += others
    lines += [f".ends {args.cell}", ""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"merge: wrote {args.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except netlist.NetlistError as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
