"""Test string sizing"""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import gmid  # noqa: E402

VREF = 0.9
VDD_LOW = 1.62
UNIT_OHM = 2500.0
UNITS = 8
RIN = 200e3

# res_high_po typical sheet and head values from the kit's model card
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
LENGTH_EXTRA = 0.247
STRIP_WIDTH = 1.41

SWITCH = "nfet_01v8"
SWITCH_LENGTH = 0.3
TAP_SWITCH_OHM = 260.0
ENABLE_SWITCH_OHM = 50.0
FINGER_WIDTH = 5.0

LOGIC_NMOS = (0.42, 0.15)
LOGIC_PMOS = (0.84, 0.15)


def on_resistance_um(device, length, vgs, vsb, corner):
    """Channel resistance times width in ohm um, at zero drain-source voltage"""
    conductance = float(gmid.table(device, corner).lookup("GDS_W", VGS=vgs, VDS=0.0, VSB=vsb, L=length))
    return 1.0 / conductance


def off_current_um(device, length, vds, corner):
    return float(gmid.table(device, corner).lookup("ID_W", VGS=0.0, VDS=vds, VSB=0.0, L=length))


def main():
    devices = []

    # size the unit strip for 2.5 kOhm at typical
    print("test string sizing")
    head = HEAD_OHM_UM / (STRIP_WIDTH + 0.1558)
    length = (UNIT_OHM - head) * STRIP_WIDTH / SHEET_OHM - LENGTH_EXTRA
    length = round(length, 2)
    print(f"  unit strip: head {head:.0f} ohm, body {UNIT_OHM - head:.0f} ohm, l = {length:.2f} um")
    for index in range(1, UNITS + 1):
        devices.append((f"XR{index}", STRIP_WIDTH, length, 1, "one of eight 2.5 kOhm units"))

    # size the tap switches at the 5/8 tap, the worst gate drive, at slow_cold
    tap_high = VREF * 5 / UNITS
    tap_low = VREF * 3 / UNITS
    ohm_um = on_resistance_um(SWITCH, SWITCH_LENGTH, VDD_LOW - tap_high, tap_high, "slow_cold")
    tap_width = round(ohm_um / TAP_SWITCH_OHM / FINGER_WIDTH) * FINGER_WIDTH
    fingers = int(tap_width / FINGER_WIDTH)
    print(f"  tap switch: {ohm_um:.0f} ohm um at the 5/8 tap, slow_cold, W = {tap_width:.2f} um")
    for corner in ("slow_cold", "tt", "fast_hot"):
        vdd = {"slow_cold": 1.62, "tt": 1.8, "fast_hot": 1.98}[corner]
        high = on_resistance_um(SWITCH, SWITCH_LENGTH, vdd - tap_high, tap_high, corner) / tap_width
        low = on_resistance_um(SWITCH, SWITCH_LENGTH, vdd - tap_low, tap_low, corner) / tap_width
        print(f"    {corner:9s} on: {high:.0f} ohm at 5/8, {low:.0f} ohm at 3/8")
    leak = off_current_um(SWITCH, SWITCH_LENGTH, VREF, "fast_hot") * tap_width
    print(f"    fast_hot off with 0.9 V across: {leak * 1e9:.2f} nA each, {2 * leak * 1e9:.2f} nA a pin")
    for name, reason in (("XMposp", "5/8 tap to inp, 260 ohm at slow_cold"),
                         ("XMposn", "3/8 tap to inn, same as its partner"),
                         ("XMnegp", "3/8 tap to inp, same as its partner"),
                         ("XMnegn", "5/8 tap to inn, 260 ohm at slow_cold")):
        devices.append((name, tap_width, SWITCH_LENGTH, fingers, reason))

    # size the enable switch for a small share of the string
    ohm_um = on_resistance_um(SWITCH, SWITCH_LENGTH, VDD_LOW, 0.0, "slow_cold")
    enable_width = round(ohm_um / ENABLE_SWITCH_OHM / FINGER_WIDTH) * FINGER_WIDTH
    enable_fingers = int(enable_width / FINGER_WIDTH)
    enable_ohm = ohm_um / enable_width
    print(f"  enable switch: {ohm_um:.0f} ohm um, W = {enable_width:.2f} um, {enable_ohm:.0f} ohm, "
          f"{100 * enable_ohm / (UNITS * UNIT_OHM):.2f} % of the string")
    leak = off_current_um(SWITCH, SWITCH_LENGTH, VREF, "fast_hot") * enable_width
    print(f"    fast_hot off with 0.9 V across: {leak * 1e9:.2f} nA")
    devices.append(("XMen", enable_width, SWITCH_LENGTH, enable_fingers, "string enable, 50 ohm at slow_cold"))

    # estimate the source resistance and its count error
    for corner, factor in (("tt", 1.0), ("slow_cold", 370.0 / 325.0)):
        thevenin = factor * UNIT_OHM * UNITS * (3 / UNITS) * (5 / UNITS)
        vdd = 1.62 if corner == "slow_cold" else 1.8
        switch = on_resistance_um(SWITCH, SWITCH_LENGTH, vdd - tap_high, tap_high, corner) / tap_width
        total = thevenin + switch
        print(f"  source at {corner}: tap {thevenin:.0f} + switch {switch:.0f} = {total:.0f} ohm, "
              f"{32 * total / RIN:.2f} counts (sheet only, before temperature)")

    # add the control gates at minimum size
    for name, reason in (("XMinvenn", "test_en inverter"), ("XMbufenn", "enable buffer"),
                         ("XMinvnegn", "test_neg inverter"), ("XMnorposa", "select pos NOR"),
                         ("XMnorposb", "select pos NOR"), ("XMnornega", "select neg NOR"),
                         ("XMnornegb", "select neg NOR")):
        devices.append((name, LOGIC_NMOS[0], LOGIC_NMOS[1], 1, reason + ", minimum"))
    for name, reason in (("XMinvenp", "test_en inverter"), ("XMbufenp", "enable buffer"),
                         ("XMinvnegp", "test_neg inverter"), ("XMnorposc", "select pos NOR, series"),
                         ("XMnorposd", "select pos NOR, series"), ("XMnornegc", "select neg NOR, series"),
                         ("XMnornegd", "select neg NOR, series")):
        devices.append((name, LOGIC_PMOS[0], LOGIC_PMOS[1], 1, reason + ", minimum"))

    # print the device table
    gmid.print_table(devices)


if __name__ == "__main__":
    main()
