"""p/n capacitance balance of a drawn cell"""
import re

TWIN = re.compile(r"^(.*)([pn])(\d*)$")
LARGE_FF = 50.0


def twin(net):
    """The other side of a differential net (x1p and x1n, sp2 and sn2), or None"""
    match = TWIN.match(net)
    if not match:
        return None
    stem, side, index = match.groups()
    return stem + {"p": "n", "n": "p"}[side] + index


def totals(capacitors):
    """Each net's total capacitance and its coupling to every other net, in fF"""
    total = {}
    coupling = {}
    for a, b, farads in capacitors:
        femto = farads * 1e15
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            total[net] = total.get(net, 0.0) + femto
            coupling[(net, other)] = coupling.get((net, other), 0.0) + femto
    return total, coupling


def pairs(nets):
    """Differential pairs present in the netlist, p side first, in name order"""
    out = []
    for net in sorted(nets):
        match = TWIN.match(net)
        if match and match.group(2) == "p" and twin(net) in nets:
            out.append((net, twin(net)))
    return out


def excess(p_ff, n_ff):
    """How far a pair's imbalance goes past its allowance: 3% of the larger over 50 fF, 1 fF below"""
    larger = max(p_ff, n_ff)
    allowance = 0.03 * larger if larger > LARGE_FF else 1.0
    return abs(p_ff - n_ff) / allowance


def mirror(net, nets):
    """The net in the mirrored position: its twin where the netlist has one, else itself"""
    other = twin(net)
    return other if other in nets else net


def report(capacitors):
    """Per pair: p and n totals, their difference in fF and %, and the worst third-net coupling pair"""
    total, coupling = totals(capacitors)
    rows = []
    for p_net, n_net in pairs(set(total)):
        p_ff, n_ff = total[p_net], total[n_net]
        worst = (0.0, None, 0.0, 0.0)
        thirds = {other for net, other in coupling if net == p_net and other not in (p_net, n_net)}
        thirds |= {mirror(other, total) for net, other in coupling if net == n_net and other not in (p_net, n_net)}
        for third in sorted(thirds):
            a = coupling.get((p_net, third), 0.0)
            b = coupling.get((n_net, mirror(third, total)), 0.0)
            score = excess(a, b)
            if score > worst[0]:
                worst = (score, third, a, b)
        larger = max(p_ff, n_ff)
        rows.append({"p": p_net, "n": n_net, "p_ff": p_ff, "n_ff": n_ff, "difference_ff": abs(p_ff - n_ff),
                     "difference_pct": 100.0 * abs(p_ff - n_ff) / larger if larger else 0.0,
                     "large": larger > LARGE_FF, "excess": excess(p_ff, n_ff),
                     "coupling_excess": worst[0], "coupling_net": worst[1], "coupling_ff": worst[2:]})
    return rows
