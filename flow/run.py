"""testcount through the OpenROAD flow on sky130hd, with route violations and corner slacks"""
import glob
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
DESIGN = "testcount"
VARIANT = "base"
DERATE = 0.05
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

STA = """read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "clocks = [llength [all_clocks]]"
foreach clock [all_clocks] {{ puts "period_ns = [get_property $clock period]" }}
puts "registers = [llength [all_registers]]"
puts "clocked_registers = [llength [all_registers -clock [all_clocks]]]"
check_setup -verbose
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
"""

class FlowError(RuntimeError):
    """A flow step or report that cannot give its figure"""


def environment(name):
    value = os.environ.get(name)
    if not value or not os.path.isdir(value):
        raise FlowError(f"{name} is not set to a folder")
    return value


def run_flow(flow_home, work):
    """The stock flow to the final database, every output under work"""
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"]
    print(f"flow: {' '.join(command)}", flush=True)
    started = time.time()
    with open(os.path.join(work, "make.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow: make finished with code {result.returncode} in {time.time() - started:.0f} s", flush=True)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see {work}/make.log")


def route_violations(work):
    """Detailed-route violations from the route step's metrics, checked against its log"""
    logs = os.path.join(work, "logs", "sky130hd", DESIGN, VARIANT)
    metrics = glob.glob(os.path.join(logs, "5_*route*.json"))
    values = []
    for path in metrics:
        with open(path) as handle:
            data = json.load(handle)
        if "detailedroute__route__drc_errors" in data:
            values.append(int(data["detailedroute__route__drc_errors"]))
    if not values:
        raise FlowError(f"no detailedroute__route__drc_errors in {logs}")

    # The log's last count of violations must agree
    counts = []
    for path in glob.glob(os.path.join(logs, "5_*route*.log")):
        with open(path) as handle:
            counts += [int(match) for match in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", handle.read())]
    if counts and counts[-1] != values[-1]:
        raise FlowError(f"route log counts {counts[-1]} violations, its metrics {values[-1]}")
    print(f"flow: route metrics {values[-1]} violations, route log {counts[-1] if counts else 'no DRT-0199 line'}",
          flush=True)
    return values[-1]


def corner_slack(work, pdk_root, corner):
    """Worst setup and hold slack at one corner, with extracted parasitics and the derate"""
    liberty_name, rules_name = CORNERS[corner]
    liberty = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", liberty_name)
    rules = os.path.join(pdk_root, "sky130A", "libs.tech", "openlane", f"rules.openrcx.sky130A.{rules_name}.calibre")
    odb = os.path.join(work, "results", "sky130hd", DESIGN, VARIANT, "6_final.odb")
    for path in (liberty, rules, odb):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")
    script = os.path.join(work, f"sta_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA.format(odb=odb, liberty=liberty, sdc=SDC, rules=rules,
                                spef=os.path.join(work, f"{DESIGN}_{corner}.spef"),
                                early=1 - DERATE, late=1 + DERATE))
    result = subprocess.run(["openroad", "-no_init", "-exit", script], capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    with open(os.path.join(work, f"sta_{corner}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\[ERROR", output, re.MULTILINE):
        raise FlowError(f"openroad failed at the {corner} corner, see sta_{corner}.log")
    setup, hold = read_timing(output, corner)
    print(f"flow: {corner} corner, setup {setup:.3f} ns, hold {hold:.3f} ns", flush=True)
    return setup, hold


def read_timing(output, corner):
    """Worst setup and hold slack of one corner's STA report, refused unless every register is timed

    A clock that reaches no port becomes a virtual clock, and OpenSTA then reports 1e39 of slack, so
    the report must show one clock with a period, every register on it and no check_setup warning.
    """
    figures = {}
    for name in ("clocks", "period_ns", "registers", "clocked_registers", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the {corner} corner's report holds {len(found)} lines of {name}, not 1")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"the {corner} corner's {name} is {found[0]}, not a number") from None

    # Check the clock and its registers
    if figures["clocks"] != 1:
        raise FlowError(f"the SDC defines {figures['clocks']:g} clocks at the {corner} corner, not 1")
    if figures["registers"] < 1 or figures["clocked_registers"] != figures["registers"]:
        raise FlowError(f"the clock reaches {figures['clocked_registers']:g} of {figures['registers']:g} registers "
                        f"at the {corner} corner")
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", output, re.MULTILINE)
    if warnings:
        raise FlowError(f"check_setup at the {corner} corner: {' '.join(warnings)}")

    # Refuse a slack that no constrained path could give
    period = figures["period_ns"]
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = figures[name]
        if not math.isfinite(value) or abs(value) > period:
            raise FlowError(f"the {corner} corner's {name} is {value:g}, beyond the {period:g} ns period")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def area_power(work):
    """Standard-cell area and total power from the flow's final report"""
    path = os.path.join(work, "logs", "sky130hd", DESIGN, VARIANT, "6_report.json")
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        data = json.load(handle)
    figures = {}
    for name, key, scale in (("area_um2", "finish__design__instance__area__stdcell", 1.0),
                             ("power_uw", "finish__power__total", 1e6)):
        if key not in data:
            raise FlowError(f"no {key} in {path}")
        figures[name] = float(data[key]) * scale
    return figures


def main():
    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")
        work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "orfs")
        os.makedirs(work, exist_ok=True)
        run_flow(flow_home, work)
        violations = route_violations(work)
        slacks = {corner: corner_slack(work, pdk_root, corner) for corner in CORNERS}
        figures = area_power(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")

    # Power comes at the SDC's 10 MHz clock and the flow's default activity
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"power_uw = {figures['power_uw']:.2f}")


if __name__ == "__main__":
    main()
