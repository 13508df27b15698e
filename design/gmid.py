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
