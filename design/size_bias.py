"""Bias mirror sizing"""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import gmid  # noqa: E402

INPUT_CURRENT = 10e-6
UNIT_CURRENT = 2.5e-6
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
SUPPLY = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98, "slow_hot": 1.62, "fast_cold": 1.98}

NMOS = "nfet_01v8"
NMOS_LENGTH = 4.0
NMOS_GM_ID = 8.0
PMOS = "pfet_01v8_lvt"
PMOS_LENGTH = 4.0
PMOS_GM_ID = 8.0
PMOS_FINGERS = 4
LOAD = "pfet_01v8_lvt"


def main():
    devices = []
    print("bias mirror sizing")

    # size the NMOS unit for 2.5 uA in strong inversion
    unit_width = round(gmid.width(NMOS, NMOS_LENGTH, NMOS_GM_ID, UNIT_CURRENT, vds=0.8), 2)
    gain = gmid.intrinsic_gain(NMOS, NMOS_LENGTH, NMOS_GM_ID, vds=0.8)
    print(f"  NMOS unit: {NMOS} L = {NMOS_LENGTH} gm/ID = {NMOS_GM_ID}, W = {unit_width:.2f} um, gm/gds = {gain:.0f}")
    for corner in CORNERS:
        actual = gmid.gm_id_at(NMOS, NMOS_LENGTH, unit_width, UNIT_CURRENT, vds=0.8, corner=corner)
        vgs = gmid.vgs(NMOS, NMOS_LENGTH, actual, vds=0.8, corner=corner)
        print(f"    {corner:9s} gm/ID {actual:5.2f}, Vgs {vgs:.3f} V")
    for index in "abcd":
        devices.append((f"XMdiode{index}", unit_width, NMOS_LENGTH, 1, "NMOS diode, one of four units"))
    for index in "abcd":
        devices.append((f"XMib1{index}", unit_width, NMOS_LENGTH, 1, "ib1 mirror, one of four units"))
    devices.append(("XMib2", unit_width, NMOS_LENGTH, 1, "ib2 mirror, one unit"))

    # size the PMOS input diode and its copy
    pmos_width = gmid.width(PMOS, PMOS_LENGTH, PMOS_GM_ID, INPUT_CURRENT, vds=0.8)
    pmos_width = round(pmos_width / PMOS_FINGERS, 2) * PMOS_FINGERS
    gain = gmid.intrinsic_gain(PMOS, PMOS_LENGTH, PMOS_GM_ID, vds=0.8)
    print(f"  PMOS: {PMOS} L = {PMOS_LENGTH} gm/ID = {PMOS_GM_ID}, W = {pmos_width:.2f} um, gm/gds = {gain:.0f}")
    for corner in CORNERS:
        actual = gmid.gm_id_at(PMOS, PMOS_LENGTH, pmos_width, INPUT_CURRENT, vds=0.8, corner=corner)
        vsg = gmid.vgs(PMOS, PMOS_LENGTH, actual, vds=0.8, corner=corner)
        vgs_nmos = gmid.vgs(NMOS, NMOS_LENGTH, NMOS_GM_ID, vds=0.8, corner=corner)
        copy_vsd = SUPPLY[corner] - vgs_nmos
        print(f"    {corner:9s} gm/ID {actual:5.2f}, ibias pin at {SUPPLY[corner] - vsg:.3f} V, "
              f"copy Vsd {copy_vsd:.3f} V against diode {vsg:.3f} V")
    devices.append(("XMinput", pmos_width, PMOS_LENGTH, PMOS_FINGERS, "ibias diode, 10 uA"))
    devices.append(("XMcopy", pmos_width, PMOS_LENGTH, PMOS_FINGERS, "copy of the ibias diode into the NMOS diode"))

    # estimate the output error from the drain voltage difference
    for corner in CORNERS:
        vgs_nmos = gmid.vgs(NMOS, NMOS_LENGTH, NMOS_GM_ID, vds=0.8, corner=corner)
        for current, label in ((10e-6, "ib1"), (2.5e-6, "ib2")):
            load_vsg = gmid.vgs(LOAD, 1.0, 10.0, vds=0.5, corner=corner)
            output = SUPPLY[corner] - load_vsg
            gain = gmid.intrinsic_gain(NMOS, NMOS_LENGTH, NMOS_GM_ID, vds=0.8, corner=corner)
            error = (output - vgs_nmos) * NMOS_GM_ID / gain
            print(f"    {corner:9s} {label} at {output:.3f} V, diode at {vgs_nmos:.3f} V, "
                  f"output conductance error {100 * error:+.1f} %")

    # print the device table
    gmid.print_table(devices)


if __name__ == "__main__":
    main()
