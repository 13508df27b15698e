"""gm/ID tables from ngspice sweeps of the kit's devices"""
import os
import pickle
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.3, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": (+1, [0.15, 0.3, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": (-1, [0.15, 0.3, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0, 4.0]),
}
CORNERS = {"tt": ("tt", 27), "slow_cold": ("ss", -40), "fast_hot": ("ff", 125),
           "slow_hot": ("ss", 125), "fast_cold": ("ff", -40)}
WIDTH = 5.0
VGS = np.round(np.arange(0.0, 1.8001, 0.025), 4)
VDS = np.round(np.arange(0.0, 1.8001, 0.05), 4)
VSB = np.array([0.0, 0.2, 0.4, 0.6])
QUANTITIES = ["id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd"]
KEYS = {"id": "ID", "gm": "GM", "gds": "GDS", "gmbs": "GMB", "vth": "VT",
        "vdsat": "VDSAT", "cgg": "CGG", "cgs": "CGS", "cgd": "CGD", "cdd": "CDD"}


def deck(device, sign, lengths, process, temp, vsb, out):
    """One DC sweep of every length of one device at one body bias"""
    lines = [f"gm/ID sweep {device} {process} {temp} C",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             f"Vd d 0 0", "Vg g 0 0", f"Vb b 0 {-sign * vsb}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"XM{index} d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{q}]" for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg 0 {sign * VGS[-1]} {sign * 0.025} vd 0 {sign * VDS[-1]} {sign * 0.05}",
              f"wrdata {out} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, folder):
    """Sweep one device at one corner, return its pygmid table"""
    sign, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    table = {k: np.zeros((len(lengths), len(VGS), len(VDS), len(VSB))) for k in KEYS.values()}
    for bias, vsb in enumerate(VSB):
        name = f"{folder}/{device}_{corner}_{bias}"
        with open(name + ".sp", "w") as handle:
            handle.write(deck(device, sign, lengths, process, temp, vsb, name + ".dat"))
        result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(name + ".dat"):
            sys.exit(f"gmid_sweep: ngspice failed on {name}.sp\n{result.stdout[-2000:]}")
        data = np.loadtxt(name + ".dat", skiprows=1)
        if data.shape[0] != len(VGS) * len(VDS):
            sys.exit(f"gmid_sweep: {name}.dat has {data.shape[0]} rows")
        columns = data[:, 1:]
        for index in range(len(lengths)):
            for q_index, quantity in enumerate(QUANTITIES):
                column = columns[:, index * len(QUANTITIES) + q_index]
                grid = column.reshape(len(VDS), len(VGS)).T
                if quantity in ("id", "vth", "vdsat"):
                    grid = np.abs(grid)
                if quantity in ("cgs", "cgd"):
                    grid = -grid
                table[KEYS[quantity]][index, :, :, bias] = grid
    table.update({"L": np.array(lengths), "VGS": VGS, "VDS": VDS, "VSB": VSB, "W": WIDTH,
                  "INFO": f"sky130_fd_pr__{device}, {process}, {temp} C, W = {WIDTH} um"})
    return table


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gmid"
    os.makedirs(out, exist_ok=True)
    jobs = [(d, c) for d in DEVICES for c in CORNERS]

    # Sweep every device and corner, one ngspice thread each
    def job(item):
        device, corner = item
        table = run(device, corner, out)
        with open(f"{out}/{device}_{corner}.pkl", "wb") as handle:
            pickle.dump(table, handle)
        print(f"gmid_sweep: {device} at {corner} written", flush=True)

    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        list(pool.map(job, jobs))


if __name__ == "__main__":
    main()
