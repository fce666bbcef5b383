#!/usr/bin/env python3
"""Eye pictures of a lane run: the read burst at the IP's pad, the write at the DRAM's.

    python3 benches/plot_eye.py RUN_FOLDER [--corner tt] [--out doc/img/eyes_tt.png]

Reads RUN_FOLDER/lane.raw written by benches/lane_bench.py and folds the pad voltages
over two UI (noiseless transient, schematic).  The generated PNG names this script.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lane_bench as lb  # noqa: E402
from blams import measure as ms  # noqa: E402
from blams import spice  # noqa: E402
from blams.raw import read_raw  # noqa: E402


def fold(t, v, t0, t1, ui, phase):
    m = (t >= t0) & (t <= t1)
    x = ((t[m] - t0 - phase) % (2 * ui)) / ui
    return x, v[m]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args()
    r = read_raw(a.run / "lane.raw")
    t = r["time"]
    cv = spice.corner_values(a.corner)
    ui = lb.UI
    vr = float(np.median(ms.value_at(t, r["v(xlane.vref)"], [lb.T_READ0, lb.T_TA])))
    cdr = ms.crossings(t, r["v(pad_dr)"], vr, rising=False)
    cip = ms.crossings(t, r["v(pad)"], vr, rising=False)
    t_ch = cip[cip > lb.T_PRE][0] - cdr[cdr > lb.T_PRE][0]
    r0, r1 = lb.T_READ0 + t_ch, lb.T_READ0 + t_ch + lb.NBITS * ui
    launches, _, _ = lb.write_schedule()
    w0 = lb.T_TA + 1e-9
    ph_w = ms.edge_phase(t, r["v(pad_dr)"], 0.7 * cv["vddq"], launches[0], ui, w0, t[-1])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3), dpi=80, sharey=True)
    x, y = fold(t, r["v(pad)"], r0, r1, ui, -0.5 * ui)
    axs[0].plot(x, y, ",", color="tab:blue")
    axs[0].axhline(vr, color="gray", lw=0.5)
    # data clock pins' rising edges (mid-rail): ckd and ckdb, one UI apart
    for pin in ("ckd", "ckdb"):
        key = f"v(xlane.{pin})"
        if key in r:
            ph = ms.clock_phase(t, r[key], cv["vdd"] / 2, r0, 2 * ui, r0, r1)
            axs[0].axvline(((ph * 2 * ui + 0.5 * ui) % (2 * ui)) / ui, color="tab:green",
                           lw=0.8, ls="--")
    axs[0].set_title(f"read, IP pad, 64 bits ({a.corner}); -- data clock", fontsize=9)
    x, y = fold(t, r["v(pad_dr)"], w0, t[-1], ui, (ph_w - 0.5) * ui + (launches[0] - w0))
    axs[1].plot(x, y, ",", color="tab:orange")
    axs[1].axhline(0.7 * cv["vddq"], color="gray", lw=0.5)
    axs[1].set_title(f"write, DRAM pad, 64 bits ({a.corner})", fontsize=9)
    for ax in axs:
        ax.set_xlabel("UI")
    axs[0].set_ylabel("V")
    fig.suptitle("Lane transient, schematic, noiseless (benches/plot_eye.py)", fontsize=9)
    fig.tight_layout()
    out = a.out or ROOT / "doc" / "img" / f"eyes_{a.corner}.png"
    fig.savefig(out)
    print(f"# wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
