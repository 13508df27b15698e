"""Integrator OTA sizing from the gm/ID tables"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
SUPPLY = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98, "slow_hot": 1.62, "fast_cold": 1.98}
# MIM capacitance per area relative to nominal at each corner's cap setting
CAP_SCALE = {"tt": 1.0, "slow_cold": 2.23 / 2.0, "fast_hot": 1.78 / 2.0, "slow_hot": 2.23 / 2.0, "fast_cold": 1.78 / 2.0}

BIAS = 10e-6
VCMI = 0.45
VCMO = 0.9
C1 = 6e-12
CROSSOVER = 8e6
MIM_DENSITY = 2e-15          # F per um^2, nominal
MIM_DW = 0.15                # um added to each side by the model
POLY_SHEET = 325.0           # res_high_po body, ohm per square
POLY_HEAD = 345.8312         # res_high_po head, ohm um
STRIP_CAP = 0.106e-15        # res_high_po strip to substrate, F per um^2


def log(message):
    print(f"size_integrators: {message}", flush=True)


def snap(value, grid=0.05):
    return round(math.ceil(value / grid - 1e-9) * grid, 2)


def finger_width(device, length, gm_id, current):
    return snap(gmid.width(device, length, gm_id, current))


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_DW, 2)


def poly_length(resistance, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = POLY_HEAD / (effective + 0.1558)
    return round((resistance - head) * effective / POLY_SHEET - 0.247, 2)


def poly_area(resistance, width):
    return width * (poly_length(resistance, width) + 2.08)


def at_corners(device, length, width, current, vds=0.5, vsb=0.0):
    """gm/ID, gm, |Vgs|, Vdsat and fT of a sized device at every corner"""
    result = {}
    for corner in CORNERS:
        gm_id = gmid.gm_id_at(device, length, width, current, vds, vsb, corner)
        vgs = gmid.vgs(device, length, gm_id, vds, vsb, corner)
        vdsat = float(gmid.table(device, corner).lookup("VDSAT", VGS=vgs, L=length, VDS=vds, VSB=vsb))
        ft = gmid.transit_frequency(device, length, gm_id, vds, corner)
        result[corner] = dict(gm_id=gm_id, gm=gm_id * current, vgs=vgs, vdsat=vdsat, ft=ft)
    return result


class Table:
    def __init__(self, cell):
        self.cell = cell
        self.rows = []

    def add(self, name, width, length, fingers, reason, value=None):
        self.rows.append((name, width, length, fingers, reason, value))

    def print(self):
        print(f"\n{self.cell}")
        print(f"{'device':<22}{'W':>9}{'L':>9}{'nf':>5}  reason")
        for name, width, length, fingers, reason, _ in self.rows:
            print(f"{name:<22}{width:>9.2f}{length:>9.2f}{fingers:>5}  {reason}")


def size_ota1():
    one = Table("integrator1")

    # Input pair from its flicker-noise area
    pair_area = 160.0
    pair_length = 4.0
    pair_width = pair_area / pair_length
    pair_fingers = 8
    pair_current = BIAS
    pair = at_corners("pfet_01v8_lvt", pair_length, pair_width, pair_current)
    for corner in CORNERS:
        log(f"input pair at {corner}: gm/ID {pair[corner]['gm_id']:.1f}, gm {pair[corner]['gm'] * 1e6:.0f} uS, "
            f"|Vgs| {pair[corner]['vgs']:.3f} V")
    one.add("XM1p XM1n", pair_width, pair_length, pair_fingers,
            "160 um2 each for 1/f noise and offset, L = 4 keeps |Vgs| and ro up at fast_hot")

    # Feedback factor from the gate and strip capacitance at the virtual ground
    gate_cap = pair["tt"]["gm"] / (2 * math.pi * pair["tt"]["ft"])
    input_resistor_width = 1.41
    strip = 2 * 0.5 * poly_area(50e3, input_resistor_width) * STRIP_CAP
    virtual_ground_cap = gate_cap + strip + 10e-15
    beta = C1 / (C1 + virtual_ground_cap)
    log(f"virtual ground {virtual_ground_cap * 1e15:.0f} fF (gate {gate_cap * 1e15:.0f} fF), feedback factor {beta:.2f}")

    # Miller capacitor from the crossover at slow_hot with 20 % margin, because the hot pair
    # has its lowest gm there and high capacitance slows the loop further. The zero below
    # lifts the loop gain near crossover, so 20 % gives the extracted crossover of 30 % without it.
    target = 1.2 * CROSSOVER
    miller_hot = beta * pair["slow_hot"]["gm"] / (2 * math.pi * target)
    miller = miller_hot / CAP_SCALE["slow_hot"]
    miller_side = mim_side(miller)
    miller = MIM_DENSITY * (miller_side + MIM_DW) ** 2
    log(f"Cc {miller * 1e12:.2f} pF for {target / 1e6:.1f} MHz at slow_hot")
    one.add("XCcp XCcn", miller_side, miller_side, 1, f"Miller {miller * 1e12:.2f} pF, crossover set at slow_hot", miller)

    # Load estimate at each output
    series = C1 * virtual_ground_cap / (C1 + virtual_ground_cap)
    load = series + 0.12e-12 + 0.10e-12 + 0.08e-12
    log(f"load estimate {load * 1e12:.2f} pF (C1 in series with the virtual ground, plate, strips, drains)")

    # Second stage: enough gm for the output pole at slow_cold, and a Vgs low enough
    # that the input pair stays saturated at fast_hot, where the PMOS threshold is lowest
    stage2_current = 2 * BIAS
    stage2_length = 2.0
    stage2_finger = 5.0
    crossover_cold = beta * pair["slow_cold"]["gm"] / (2 * math.pi * miller * CAP_SCALE["slow_cold"])
    gm6 = 2 * math.pi * 2.5 * crossover_cold * (load * CAP_SCALE["slow_cold"] + 0.1e-12)
    for stage2_fingers in (8, 12, 16):
        stage2_width = stage2_fingers * stage2_finger
        stage2 = at_corners("nfet_01v8_lvt", stage2_length, stage2_width, stage2_current, vds=VCMO)
        hot = pair["fast_hot"]
        pair_margin = VCMI + hot["vgs"] - stage2["fast_hot"]["vgs"] - hot["vdsat"]
        if pair_margin >= 0.1 and stage2["slow_cold"]["gm"] >= gm6:
            break
    log(f"second stage needs {gm6 * 1e6:.0f} uS at slow_cold (crossover {crossover_cold / 1e6:.1f} MHz), "
        f"gets {stage2['slow_cold']['gm'] * 1e6:.0f} uS with {stage2_fingers} fingers")
    one.add("XM6p XM6n", stage2_width, stage2_length, stage2_fingers,
            "LVT and wide for a low Vgs at fast_hot, L = 2 for gain against the summer load")

    # Zero at three times the crossover at fast_hot
    # Rz is set at fast_hot, where gm6 and the pair's gm are lowest, because a zero on the output
    # pole at typical left 57.8 deg of extracted margin there. The zero sits at 1/(2 pi Cc (Rz - 1/gm6))
    # and the crossover at beta gm1/(2 pi Cc), so Rz - 1/gm6 = 1/(3 beta gm1) whatever Cc is.
    zero_resistor = 1 / stage2["fast_hot"]["gm"] + 1 / (3 * beta * pair["fast_hot"]["gm"])
    zero_width = 0.69
    zero_length = poly_length(zero_resistor, zero_width)
    log(f"Rz {zero_resistor / 1e3:.1f} kOhm")
    one.add("XRzp XRzn", zero_width, zero_length, 1,
            f"{zero_resistor / 1e3:.1f} kOhm, zero at three times the crossover at fast_hot", zero_resistor)

    # PMOS current mirrors, one 2.5 uA finger as the unit
    unit = BIAS / 4
    pmos_length = 2.0
    pmos_finger = finger_width("pfet_01v8_lvt", pmos_length, 10.5, unit)
    pmos = at_corners("pfet_01v8_lvt", pmos_length, pmos_finger, unit)
    log(f"PMOS unit {pmos_finger} um, |Vgs| {pmos['slow_cold']['vgs']:.3f} V at slow_cold leaves ib1 at "
        f"{SUPPLY['slow_cold'] - pmos['slow_cold']['vgs']:.2f} V")
    one.add("XMb0", 4 * pmos_finger, pmos_length, 4, "diode for the 10 uA reference, LVT keeps ib1 high at slow_cold")
    one.add("XM5", 8 * pmos_finger, pmos_length, 8, "20 uA tail")
    one.add("XM7p XM7n", 8 * pmos_finger, pmos_length, 8, "20 uA second-stage source, low Vdsat for the upper swing")

    # NMOS mirrors, L = 4, in 2 um fingers
    nmos_length = 4.0
    nmos_finger = finger_width("nfet_01v8", nmos_length, 9.6, unit)
    nmos = at_corners("nfet_01v8", nmos_length, nmos_finger, unit)
    one.add("XMnd", nmos_finger, nmos_length, 1, "undegenerated bias diode for the CMFB tail, 2.5 uA")
    one.add("XM9", 2 * nmos_finger, nmos_length, 2, "CMFB tail, 5 uA")
    one.add("XMbn XMbf", pmos_finger, pmos_length, 1, "2.5 uA into each NMOS bias diode")

    # First-stage loads: their 1/f noise reaches the input as (gm3/gm1)^2, so
    # they are wide and degenerated by DEGENERATION volts, which divides their
    # gm by 1 + gm R at no cost in current
    degeneration = 0.15
    load_current = 0.75 * 4 * unit
    load_fingers = 12
    load_width = load_fingers * nmos_finger
    load = at_corners("nfet_01v8", nmos_length, load_width, load_current)
    load_resistor = degeneration / load_current
    for corner in CORNERS:
        factor = 1 + load[corner]["gm"] * load_resistor
        log(f"fixed load at {corner}: gm {load[corner]['gm'] * 1e6:.0f} uS, gm R + 1 = {factor:.2f}, "
            f"input pair gm {pair[corner]['gm'] * 1e6:.0f} uS")
    one.add("XM3fp XM3fn", load_width, nmos_length, load_fingers, "fixed 7.5 uA of the first-stage load, wide for 1/f")
    one.add("XMnf", load_fingers / 3 * nmos_finger, nmos_length, load_fingers // 3,
            "degenerated diode for the fixed loads, 2.5 uA")
    one.add("XRfp XRfn", 0.35, poly_length(load_resistor, 0.35), 1,
            f"{load_resistor / 1e3:.0f} kOhm, 0.15 V of degeneration", load_resistor)
    one.add("XRnf", 0.35, poly_length(3 * load_resistor, 0.35), 1, "three times XRfp for a third of the current",
            3 * load_resistor)
    steered = 4 * unit - load_current
    steered_resistor = degeneration / steered
    one.add("XM3cp XM3cn XM12", nmos_finger, nmos_length, 1, "CMFB-steered 2.5 uA of the load and its diode")
    one.add("XRcp XRcn XR12", 0.35, poly_length(steered_resistor, 0.35), 1,
            f"{steered_resistor / 1e3:.0f} kOhm, the same 0.15 V", steered_resistor)

    # CMFB error amplifier
    sense_length = 1.0
    sense_width = snap(gmid.width("nfet_01v8_lvt", sense_length, 16.0, unit, vds=0.5, vsb=0.3))
    sense = at_corners("nfet_01v8_lvt", sense_length, sense_width, unit, vsb=0.3)
    one.add("XM8a XM8b", sense_width, sense_length, 1, "CMFB pair at the 0.9 V output common mode")
    diode_length = 1.0
    diode_width = snap(gmid.width("pfet_01v8_lvt", diode_length, 8.0, unit))
    diode = at_corners("pfet_01v8_lvt", diode_length, diode_width, unit)
    one.add("XM10a XM10b XM11", diode_width, diode_length, 1, "CMFB loads and mirror, short for a high pole")

    # Passives
    unit_side = mim_side(1e-12)
    one.add("XC1p1-6 XC1n1-6", unit_side, unit_side, 1, "six 1 pF units per side, 6 pF")
    resistor_segment = poly_length(50e3, input_resistor_width)
    one.add("XRin*1-4 XRdac*1-4", input_resistor_width, resistor_segment, 1,
            "four 50 kOhm segments, 200 kOhm, wide for matching")
    sense_resistor_width = 0.35
    sense_segment = poly_length(250e3, sense_resistor_width)
    one.add("XRs*1-4", sense_resistor_width, sense_segment, 1, "four 250 kOhm segments, 1 MOhm sensing")
    sense_cap_side = mim_side(100e-15)
    one.add("XCsp XCsn", sense_cap_side, sense_cap_side, 1, "100 fF across each sensing resistor")

    # Headroom at each corner
    for corner in CORNERS:
        tail = VCMI + pair[corner]["vgs"]
        first = stage2[corner]["vgs"]
        pair_margin = tail - first - pair[corner]["vdsat"]
        tail_margin = SUPPLY[corner] - tail - pmos[corner]["vdsat"]
        load_margin = first - degeneration - load[corner]["vdsat"]
        common = VCMO - sense[corner]["vgs"] - nmos[corner]["vdsat"]
        log(f"{corner}: margins pair {pair_margin * 1e3:.0f} mV, tail {tail_margin * 1e3:.0f} mV, "
            f"load {load_margin * 1e3:.0f} mV, CMFB tail {common * 1e3:.0f} mV")
        if min(pair_margin, tail_margin, load_margin, common) < 0.05:
            log(f"{corner}: a saturation margin is under 50 mV")

    return one


def quarter(one):
    """OTA2: widths and currents a quarter, lengths kept, R times four and C a quarter"""
    two = Table("integrator2")
    for name, width, length, fingers, reason, value in one.rows:
        if name.startswith(("XC1", "XRin", "XRs", "XCs")):
            continue
        if name.startswith("XCc"):
            side = mim_side(value / 4)
            two.add(name, side, side, 1, f"Miller {value / 4 * 1e12:.2f} pF, a quarter of OTA1's", value / 4)
            continue
        if name.startswith("XRz"):
            two.add(name, width, poly_length(4 * value, width), 1, f"{4 * value / 1e3:.1f} kOhm, four times OTA1's",
                    4 * value)
            continue
        if name.startswith("XMbn"):
            # a quarter finger would move the mirror ratio, so the bias branches keep
            # OTA1's whole finger and their diodes take 2.5 uA at OTA1's density
            two.add(name, width, length, fingers, "whole finger, 2.5 uA, keeps the mirror ratio")
            continue
        if name == "XMnd":
            two.add(name, 4 * width, length, 4 * fingers, "2.5 uA, twice XM9 for its 1.25 uA")
            continue
        if name == "XM9":
            # OTA1's tail at a quarter of its current: a quarter-width tail left 36 mV of
            # saturation margin at slow_hot, where its Vdsat is highest
            two.add(name, width, length, fingers, "OTA1's CMFB tail at 1.25 uA, low Vdsat at slow_hot")
            continue
        if name == "XMnf":
            two.add(name, width, length, fingers, "2.5 uA, OTA1's diode")
            continue
        if name == "XRnf":
            two.add(name, width, length, 1, "OTA1's, with XMnf", value)
            continue
        if name.startswith(("XRf", "XRc")):
            two.add(name, width, poly_length(4 * value, width), 1, f"{4 * value / 1e3:.0f} kOhm, four times OTA1's",
                    4 * value)
            continue
        if name.startswith("XM1p"):
            two.add(name, round(width / 4, 2), length, fingers // 2, "a quarter of OTA1's, four fingers to cross-couple")
            continue
        if name.startswith("XM3fp"):
            two.add(name, round(width / 4, 2), length, fingers // 4, "a quarter of OTA1's, fingers as XMnf")
            continue
        new_fingers = fingers // 4 if fingers % 4 == 0 else fingers
        two.add(name, round(width / 4, 2), length, new_fingers, "a quarter of OTA1's")
    # Draw C2 as six of Cc's units, for a common-centroid array
    miller = next(value for name, *_, value in one.rows if name.startswith("XCc"))
    side = mim_side(miller / 4)
    two.add("XC2p1-6 XC2n1-6", side, side, 1, f"{6 * miller / 4 * 1e12:.2f} pF per side as six of Cc's units")
    segment = poly_length(200e3, 0.35)
    two.add("XR2*1-4 XRb*1-4", 0.35, segment, 1, "four 200 kOhm segments, 800 kOhm input and bleed")
    # eight segments, because a folded 500 kOhm segment would be wider than the cell
    sense_segment = poly_length(250e3, 0.35)
    two.add("XRs*1-8", 0.35, sense_segment, 1, "eight 250 kOhm segments, 2 MOhm sensing")
    # OTA1's 100 fF rather than a quarter, because the wiring on vcms does not scale
    sense_cap_side = mim_side(100e-15)
    two.add("XCsp XCsn", sense_cap_side, sense_cap_side, 1, "OTA1's 100 fF, above the wiring on vcms")
    return two


def main():
    log("sizing OTA1")
    one = size_ota1()
    log("scaling OTA2")
    two = quarter(one)
    one.print()
    two.print()


if __name__ == "__main__":
    main()
