#!/usr/bin/env python3
"""Junction areas and perimeters for an sg13_lv device, as the kit's model computes them.

    python3 sizing/junction.py W_um NG      prints  as=.. ad=.. ps=.. pd=..

Same expressions as the kit's sg13_lv_nmos/pmos subcircuits use when as=0 (outer
diffusion z1 = 0.34 um, shared diffusion z2 = 0.38 um, finger width w/ng), written out
so that every schematic device carries them explicitly.  For odd ng source and drain are
alike; for even ng the drain is the inner (shared) side.
"""
import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15


def junction(w: float, ng: int = 1) -> dict[str, float]:
    wf = max(w / ng, WMIN)
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return {"as": a, "ad": a, "ps": p, "pd": p}
    return {"as": wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2),
            "ad": wf * Z2 / 2 * ng,
            "ps": 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2),
            "pd": (wf + Z2) * ng}


def fmt(w: float, ng: int = 1) -> str:
    j = junction(w, ng)
    return (f"as={j['as']:.4g}p ad={j['ad']:.4g}p ps={j['ps']:.4g}u pd={j['pd']:.4g}u")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: junction.py W_um NG")
    print(fmt(float(sys.argv[1]), int(sys.argv[2])))
