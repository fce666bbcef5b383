#!/usr/bin/env python3
"""Writes tests/cases/model_params_synthetic.json, a self-made block-parameter set.

    python3 tests/cases/model_make_synthetic.py

Not a measurement.  The read and crosstalk responses are the exact RLGC channel of
channel/build_channel.py (no ladder, no transistors) between a 40 ohm source with
linear edges (rise 100 ps, fall 80 ps, 0-100 %; the two differ so the double-edge
path is exercised) and a linear 60 ohm termination to VDDQ with 475 fF on the victim's
pad.  Sampler, interpolator and settling figures are typed in from the tt columns of
the datasheet, with a bow of 4.1 degrees a quadrant as the interpolators' INL.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "channel"))
import build_channel as bc  # noqa: E402

OUT = Path(__file__).resolve().parent / "model_params_synthetic.json"
VDDQ = 1.2
UI = 625e-12
R_SRC, R_TERM = 40.0, 60.0
C_PAD_EXTRA = 275e-15        # 475 fF pad node in place of the channel's 200 fF
EDGE_RISE, EDGE_FALL = 100e-12, 80e-12
DT_FFT = 5e-12
N_FFT = 1 << 17              # 655 ns period: the tail's wrap is under 0.3 mV in 32 ns
DT = 10e-12
SPAN = 32e-9
T_EDGE = 1e-9                # edge centre inside the FFT frame


def transfer_functions():
    import skrf
    p = bc.solve(bc.Params())
    f = np.fft.rfftfreq(N_FFT, DT_FFT)
    f = f[f <= 25e9]
    fe = f.copy()
    fe[0] = 1e3               # the exact line at DC: a near-zero frequency
    ntw = bc.reference_network(fe, p)
    media = skrf.media.DefinedGammaZ0(frequency=ntw.frequency, z0=bc.Z_REF)
    ntw = skrf.network.connect(ntw, 1, media.shunt_capacitor(C_PAD_EXTRA), 0)
    z = [R_TERM] * 3 + [R_SRC] * 3
    return f, {"victim": bc.transfer(ntw, 4, 1, z), "a": bc.transfer(ntw, 3, 1, z),
               "b": bc.transfer(ntw, 5, 1, z)}


def step(f, h, edge):
    """Response to a 0 -> 1 V source step with a linear edge centred on t = 0."""
    f_all = np.fft.rfftfreq(N_FFT, DT_FFT)
    hh = np.zeros(f_all.size, complex)
    hh[: h.size] = h
    slope = np.sinc(f_all * edge) * np.exp(-2j * np.pi * f_all * T_EDGE)
    y = np.cumsum(np.fft.irfft(hh * slope, N_FFT))
    k0 = int(round(T_EDGE / DT_FFT))
    every = int(round(DT / DT_FFT))
    n = int(round(SPAN / DT))
    # the constant loss tangent is not causal: about 1 mV arrives before the edge
    return y[k0: k0 + n * every: every] - y[k0]


def pi_tables():
    code = np.arange(64)
    bow = 4.1 * np.sin(np.pi * (code % 16) / 16)
    ckd = 150.9 + 5.625 * code + bow - bow.mean()          # 524 ps at code 0
    duty = 0.94                                            # 0.26 % of a WCK period
    cke = ckd + 0.2 * np.cos(2 * np.pi * code / 64)        # relative error 0.2 degrees
    wrap = lambda a: np.round(np.mod(a, 360.0), 3).tolist()  # noqa: E731
    return {"ckd": wrap(ckd), "ckdb": wrap(ckd + 180 + duty),
            "cke": wrap(cke), "ckeb": wrap(cke + 180 + duty)}


def trims():
    codes = [-31, -16, -1, 0, 1, 16, 31]
    lsb, offset = 2.49, 1.2
    trip = [-offset + c * lsb * (1 - 0.03 * abs(c) / 31) for c in codes]
    return codes, [round(x, 3) for x in trip]


def main() -> int:
    f, h = transfer_functions()
    dc = float(abs(h["victim"][0]))
    v_high = VDDQ
    v_low = VDDQ * (1 - dc)
    rise = v_low + VDDQ * step(f, h["victim"], EDGE_RISE)
    fall = v_high - VDDQ * step(f, h["victim"], EDGE_FALL)
    fx = {f"{k}_{e}_v": (1 if e == "rise" else -1) * VDDQ * step(f, h[k], edge)
          for k in ("a", "b") for e, edge in (("rise", EDGE_RISE), ("fall", EDGE_FALL))}
    codes, trip = trims()
    r5 = lambda a: [round(float(x), 6) for x in a]  # noqa: E731
    params = {
        "note": "self-made synthetic set (tests/cases/model_make_synthetic.py), not a measurement",
        "corner": "tt", "vdd": 1.2, "vddq": VDDQ, "temp": 27.0, "ui_s": UI,
        "vref_v": 0.8397,
        "read": {"dt_s": DT, "t_span_s": SPAN, "rise_v": r5(rise), "fall_v": r5(fall),
                 "v_high": round(v_high, 6), "v_low": round(v_low, 6)},
        "fext": {**{k: r5(v) for k, v in fx.items()}, "victim_level": "high"},
        "sampler": {"vstar_mv": 7.8, "c2q0_ps": 84.8, "tau_ps": 33.8,
                    "aperture_data_ps": -119.3, "aperture_edge_ps": -119.1,
                    "offset_data_mv": 1.2, "offset_edge_mv": -0.8, "trim_lsb_mv": 2.49,
                    "trim_codes": codes, "trim_trip_mv": trip},
        "pi": {"phase_deg": pi_tables()},
        "settle_ns": {"pi": 17.5, "cml2cmos": 25.0, "term": 5.0, "vref": 126.0,
                      "samplers": 15.0},
        "idle_ua": {"vddq_term": 0.02, "vdd_pi": 2.0, "vdd_samp": 1.0},
        "active_ua": {"vddq_term": 5930.0, "vdd_pi": 2680.0, "vdd_samp": 1570.0},
        "cpu_s": 0.0,
    }
    OUT.write_text(json.dumps(params, separators=(",", ":")) + "\n")
    swing = v_high - v_low
    print(f"{OUT.name}: v_low {v_low:.4f} V, swing {swing * 1e3:.1f} mV, "
          f"residual at {SPAN * 1e9:.0f} ns {(swing - (rise[-1] - v_low)) * 1e3:.1f} mV, "
          f"FEXT peak {min(fx['a_rise_v']) * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
