#!/usr/bin/env python3
"""Comparator and DAC sizing"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELLS = {"comparator": "cells/comparator.spice", "dac": "cells/dac.spice"}

VDD_LOW = 1.62
VREF = 0.9
NMIN, PMIN = 0.42, 0.84
CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLY = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}

# StrongARM targets at tt, in the middle of evaluation
INPUT_CURRENT = 40e-6
TAIL_CURRENT = 160e-6
INPUT_GM_ID = 18
CROSS_N_GM_ID = 10
CROSS_P_GM_ID = 8
CROSS_P_CURRENT = 4e-6
TAU_TARGET = 100e-12

# Loads, estimated
OUTPUT_NODE_WIRE = 1.5e-15
DAC_GATE_WIRE = 5e-15
EDGE_TARGET = 0.25e-9

# DAC switch target, below the 2 kOhm limit so that ss at 125 C keeps margin
SWITCH_TARGET = 1000.0


def current_density(device, length, vgs, vds, corner):
    return float(gmid.table(device, corner).lookup("ID_W", VGS=vgs, VDS=vds, L=length))


def resistance_width(device, length, vgs, corner):
    """On-resistance times width in ohm um, from the 50 mV row of the table"""
    return 0.05 / current_density(device, length, vgs, 0.05, corner)


def gate_capacitance(device, length, w, gm_id=12, corner="tt"):
    per_width = float(gmid.table(device, corner).lookup("CGG_W", GM_ID=gm_id, L=length, VDS=0.9))
    return per_width * w


def drain_capacitance(device, length, w, gm_id=12, corner="tt"):
    per_width = float(gmid.table(device, corner).lookup("CDD_W", GM_ID=gm_id, L=length, VDS=0.9))
    return per_width * w


def snap(width, fingers=1):
    """Round so that every finger is a whole 0.01 um"""
    return round(max(width, NMIN) / fingers, 2) * fingers


devices = []


def add(name, device, w, length, fingers, reason):
    devices.append((name, device, round(w, 2), length, fingers, reason))


def size_comparator():
    print("size_comparator: sizing the StrongARM from the gm/ID tables", flush=True)

    # Input pair
    w_input = snap(gmid.width("nfet_01v8_lvt", 0.15, INPUT_GM_ID, INPUT_CURRENT, vds=0.9), 4)
    vgs_input = gmid.vgs("nfet_01v8_lvt", 0.15, INPUT_GM_ID, vds=0.9)
    add("XMin1", "nfet_01v8_lvt", w_input, 0.15, 4,
        f"gm/ID {INPUT_GM_ID} at {INPUT_CURRENT * 1e6:.0f} uA, Vgs {vgs_input:.2f} V")
    add("XMin2", "nfet_01v8_lvt", w_input, 0.15, 4, "matches XMin1")

    # Tail, twice the pair's integration current so that regeneration is not starved at slow_cold
    density = current_density("nfet_01v8", 0.3, 1.8, 0.9 - vgs_input, "tt")
    w_tail = snap(TAIL_CURRENT / density)
    add("XMtail", "nfet_01v8", w_tail, 0.3, 1,
        f"{TAIL_CURRENT * 1e6:.0f} uA at Vgs = VDD, Vds {0.9 - vgs_input:.2f} V")

    # Cross-coupled pair
    w_cross_n = snap(gmid.width("nfet_01v8_lvt", 0.15, CROSS_N_GM_ID, INPUT_CURRENT, vds=0.8))
    add("XMcrossn1", "nfet_01v8_lvt", w_cross_n, 0.15, 1,
        f"gm/ID {CROSS_N_GM_ID} at {INPUT_CURRENT * 1e6:.0f} uA sets regeneration")
    add("XMcrossn2", "nfet_01v8_lvt", w_cross_n, 0.15, 1, "matches XMcrossn1")
    w_cross_p = snap(gmid.width("pfet_01v8_lvt", 0.35, CROSS_P_GM_ID, CROSS_P_CURRENT, vds=0.8))
    add("XMcrossp1", "pfet_01v8_lvt", w_cross_p, 0.35, 1,
        f"gm/ID {CROSS_P_GM_ID} at {CROSS_P_CURRENT * 1e6:.0f} uA, LVT to conduct near mid-rail at 1.62 V")
    add("XMcrossp2", "pfet_01v8_lvt", w_cross_p, 0.35, 1, "matches XMcrossp1")

    # Reset switches
    ron_reset = resistance_width("pfet_01v8", 0.15, VDD_LOW, "slow_cold") / NMIN
    for index in range(1, 5):
        add(f"XMreset{index}", "pfet_01v8", NMIN, 0.15, 1,
            f"minimum, {ron_reset / 1e3:.0f} kOhm at slow_cold")

    # Regeneration estimate at slow_cold
    load = (drain_capacitance("nfet_01v8_lvt", 0.15, w_cross_n) + drain_capacitance("pfet_01v8_lvt", 0.35, w_cross_p)
            + gate_capacitance("nfet_01v8_lvt", 0.15, w_cross_n) + gate_capacitance("pfet_01v8_lvt", 0.35, w_cross_p)
            + drain_capacitance("pfet_01v8", 0.15, NMIN) + gate_capacitance("nfet_01v8", 0.15, NMIN)
            + gate_capacitance("pfet_01v8", 0.15, PMIN) + OUTPUT_NODE_WIRE)
    gm_id_cold = gmid.gm_id_at("nfet_01v8_lvt", 0.15, w_cross_n, INPUT_CURRENT, vds=0.8, corner="slow_cold")
    tau = load / (gm_id_cold * INPUT_CURRENT)
    # The input pair degenerates the cross pair, so the bench finds several times this bound.
    print(f"size_comparator: output node {load * 1e15:.1f} fF, cross pair gm/ID {gm_id_cold:.1f} at slow_cold, "
          f"tau at least {tau * 1e12:.0f} ps against {TAU_TARGET * 1e12:.0f} ps", flush=True)
    if tau > TAU_TARGET:
        sys.exit("size_comparator: regeneration bound over target")

    # Clock buffer and latch logic
    for name in ("XMclka", "XMclkb", "XMisoa1", "XMisoa2", "XMisob1", "XMisob2"):
        add(f"{name}_n", "nfet_01v8", NMIN, 0.15, 1, "minimum")
        add(f"{name}_p", "pfet_01v8", PMIN, 0.15, 1, "twice the NMOS for a mid-rail threshold")
    for gate in ("XMnand1", "XMnand2"):
        for branch in ("na", "nb"):
            add(f"{gate}_{branch}", "nfet_01v8", PMIN, 0.15, 1, "two in series, so twice minimum")
        for branch in ("pa", "pb"):
            add(f"{gate}_{branch}", "pfet_01v8", PMIN, 0.15, 1, "minimum of the latch")


def size_dac():
    print("size_comparator: sizing the DAC switches from the 50 mV rows of the tables", flush=True)

    # High switch, with its n-well on VREF so that |Vgs| = VREF
    worst_p = max(resistance_width("pfet_01v8_lvt", 0.35, VREF, corner) for corner in CORNERS)
    w_high = math.ceil(worst_p / SWITCH_TARGET / 4 / 0.5) * 0.5 * 4
    add("XMhighp", "pfet_01v8_lvt", w_high, 0.35, 4,
        f"{worst_p / w_high:.0f} Ohm at |Vgs| = VREF, slow_cold")
    add("XMhighn", "pfet_01v8_lvt", w_high, 0.35, 4, "matches XMhighp")

    # Low switch, gate at the lowest VDD
    worst_n = max(resistance_width("nfet_01v8", 0.15, VDD_LOW, corner) for corner in CORNERS)
    w_low = snap(worst_n / SWITCH_TARGET)
    add("XMlowp", "nfet_01v8", w_low, 0.15, 1, f"{worst_n / w_low:.0f} Ohm at Vgs = 1.62 V, worst corner")
    add("XMlown", "nfet_01v8", w_low, 0.15, 1, "matches XMlowp")

    # Output buffers of the comparator, which drive the switch gates
    load = (gate_capacitance("pfet_01v8_lvt", 0.35, w_high, gm_id=5) + gate_capacitance("nfet_01v8", 0.15, w_low, gm_id=5)
            + DAC_GATE_WIRE)
    resistance = EDGE_TARGET / (2.2 * load)
    w_out_n = snap(resistance_width("nfet_01v8", 0.15, VDD_LOW, "slow_cold") / resistance)
    w_out_p = snap(resistance_width("pfet_01v8", 0.15, VDD_LOW, "slow_cold") / resistance)
    for name in ("XMout1", "XMout2"):
        add(f"{name}_n", "nfet_01v8", w_out_n, 0.15, 1, f"{load * 1e15:.0f} fF DAC gate load, 10-90% edge under "
            f"{EDGE_TARGET * 1e9:.2f} ns")
        add(f"{name}_p", "pfet_01v8", w_out_p, 0.15, 1, "same edge as the NMOS at slow_cold")

    # Bit pin buffer, twice the minimum for the pin's 50 fF, and its matched dummy on q
    # The pin has its own buffer so that its load cannot skew the DAC drives.
    for name in ("XMpin", "XMdummy"):
        add(f"{name}_n", "nfet_01v8", 2 * 0.42, 0.15, 1, "1 ns edges into the 50 fF bit pin")
        add(f"{name}_p", "pfet_01v8", 4 * 0.42, 0.15, 1, "twice the NMOS")


def cell_devices(path):
    """Name to (W, L, nf) of every MOS in a cell file"""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if not line.upper().startswith("XM"):
                continue
            fields = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            found[line.split()[0]] = (float(fields["w"]), float(fields["l"]), int(fields.get("nf", 1)))
    return found


def main():
    size_comparator()
    size_dac()

    # Print the device table
    print(f"{'name':<12} {'device':<15} {'W/um':>7} {'L/um':>6} {'nf':>3}  reason")
    for name, device, w, length, fingers, reason in devices:
        print(f"{name:<12} {device:<15} {w:7.2f} {length:6.2f} {fingers:3d}  {reason}")

    # Compare with the cell files
    in_cells = {}
    for path in CELLS.values():
        if os.path.exists(os.path.join(ROOT, path)):
            in_cells.update(cell_devices(path))
    errors = 0
    for name, device, w, length, fingers, reason in devices:
        if name not in in_cells:
            print(f"size_comparator: {name} is missing from the cells")
            errors += 1
        elif (round(in_cells[name][0], 2), in_cells[name][1], in_cells[name][2]) != (w, length, fingers):
            print(f"size_comparator: {name} is {in_cells[name]} in the cell, {(w, length, fingers)} here")
            errors += 1
    extra = sorted(set(in_cells) - {d[0] for d in devices})
    for name in extra:
        print(f"size_comparator: {name} is in a cell but not sized here")
    errors += len(extra)
    print(f"size_comparator: {len(devices)} devices, {errors} differences from the cells", flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
