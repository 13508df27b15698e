"""gm/ID look-ups for device sizing"""
import functools
import os

from pygmid import Lookup

TABLES = os.environ.get("GMID_TABLES", os.path.join(os.path.dirname(__file__), "..", "build", "gmid"))


@functools.lru_cache(maxsize=None)
def table(device, corner="tt"):
    path = os.path.join(TABLES, f"{device}_{corner}.pkl")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing; run 'make gmid' first")
    return Lookup(path)


def junctions(width, fingers):
    """Drain and source areas and perimeters for a row of fingers with shared diffusions"""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    area = finger * 0.29
    perimeter = 2 * (finger + 0.29)
    return drains * area, sources * area, drains * perimeter, sources * perimeter


def print_table(devices):
    """Print the device table (name, W, L, nf, reason) and the junctions of its MOS sizes"""
    print()
    print(f"{'name':10s} {'W':>7s} {'L':>7s} {'nf':>3s}  reason")
    for name, width_um, length, fingers, reason in devices:
        print(f"{name:10s} {width_um:7.2f} {length:7.2f} {fingers:3d}  {reason}")
    print()
    print("junctions (ad as pd ps) by W and nf")
    for width_um, fingers in sorted({(d[1], d[3]) for d in devices if d[0].startswith("XM")}):
        ad, source_area, pd, ps = junctions(width_um, fingers)
        print(f"  W {width_um:.2f} nf {fingers}: ad={ad:.4g} as={source_area:.4g} pd={pd:.4g} ps={ps:.4g}")


def width(device, length, gm_id, current, vds=0.5, vsb=0.0, corner="tt"):
    """Width in um that carries current at gm_id"""
    current_density = float(table(device, corner).lookup("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb))
    return current / current_density


def vgs(device, length, gm_id, vds=0.5, vsb=0.0, corner="tt"):
    return float(table(device, corner).lookupVGS(GM_ID=gm_id, L=length, VDS=vds, VSB=vsb))


def gm_id_at(device, length, w, current, vds=0.5, vsb=0.0, corner="tt"):
    """gm/ID of a sized device carrying current, found by bisection on ID/W"""
    lookup = table(device, corner)
    target = current / w
    low, high = 2.0, 28.0
    for _ in range(40):
        middle = (low + high) / 2
        density = float(lookup.lookup("ID_W", GM_ID=middle, L=length, VDS=vds, VSB=vsb))
        low, high = (middle, high) if density > target else (low, middle)
    return (low + high) / 2


def intrinsic_gain(device, length, gm_id, vds=0.5, corner="tt"):
    return float(table(device, corner).lookup("GM_GDS", GM_ID=gm_id, L=length, VDS=vds))


def transit_frequency(device, length, gm_id, vds=0.5, corner="tt"):
    import math
    return float(table(device, corner).lookup("GM_CGG", GM_ID=gm_id, L=length, VDS=vds)) / (2 * math.pi)
