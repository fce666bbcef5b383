#!/usr/bin/env python3
"""Builder of the bench channel: three coupled single-ended RLGC lines.

    python3 channel/build_channel.py

Lines A, V (victim, in the middle) and B, each of length LENGTH, over a common return
(global node 0).  Per-unit-length parameters, the reference model:

    Z(f) = (R0 + Rs*sqrt(f)*(1+j)) * I + j*2*pi*f*L
    Y(f) = 2*pi*f*tan(d) * C + j*2*pi*f*C

R(f) = R0 + Rs*sqrt(f) is the skin resistance; the j*Rs*sqrt(f) term is its internal
inductance, which any causal R ~ sqrt(f) carries (the same skin term as the W element's
Rs(1+j)sqrt(f)); G(f) = 2*pi*f*C*tan(d) is the dielectric loss.  L and C are the
coupled (Maxwell) 3x3 matrices.  The line is solved exactly at each frequency with
numpy (chain matrix from the eigen-decomposition of ZY, no discretisation); the
end caps, the port references and the plots use scikit-rf Networks.

The builder
  1. solves Rs and the inductive coupling kl (bounded Newton, 30 steps at most) so that
     the reference model has |S(v_far, v_near)| = -6.0 dB and
     |S(v_near, a_far)| = |S(v_near, b_far)| = -30.0 dB at 800 MHz, with 200 fF to
     ground at each end of every line and 50 ohm at all six ports;
  2. fits the dielectric term with a series R-C branch beside every capacitance (G
     about proportional to f, linear least squares), then the skin term with parallel
     R-L pairs in series (R rises about as sqrt f, with its internal inductance): their
     values are fitted so that the whole ladder matches the exact line in ac and in
     its pulse response (see fit_ladder);
  3. writes channel/channel3.sp, an N-section pi ladder (half shunts at both ends) of
     plain R, L, C and K elements, and channel/channel.png (loss and FEXT to 3.2 GHz).

Port order everywhere (the subcircuit and every 6-port here):
    0 a_near, 1 v_near, 2 b_near, 3 a_far, 4 v_far, 5 b_far
near = controller (IP) end, far = DRAM end; the reference of every port is node 0.
"""
from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # one core: the machine is shared
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
SUBCKT = HERE / "channel3.sp"
PNG = HERE / "channel.png"

PORTS = ["a_near", "v_near", "b_near", "a_far", "v_far", "b_far"]
LINES = ["a", "v", "b"]
F_SPEC = 800e6          # the specification's frequency for loss and FEXT
C_END = 200e-15         # pad + ESD estimate at each end of every line (bench)
Z_REF = 50.0            # port reference of the specification's S-parameters
LOSS_TARGET_DB = -6.0
FEXT_TARGET_DB = -30.0


@dataclass(frozen=True)
class Params:
    """Channel parameters; per-unit-length values derive from these totals."""
    length: float = 0.066        # m: 66 mm of microstrip, eps_eff 3.3 -> 6.06 ps/mm
    delay: float = 400e-12       # s: lossless delay sqrt(L*C)*length of the victim
    z0: float = 50.0             # ohm: lossless sqrt(L/C) of the victim (high-f limit)
    r0_total: float = 1.5        # ohm: DC resistance of each line
    rs_total: float = 3.1e-3     # ohm/sqrt(Hz) over the whole line (solved)
    tand: float = 0.02           # loss tangent (FR4 class)
    kc: float = 0.05             # capacitive coupling Cm/C_vv, victim to each neighbour
    kl: float = 0.17             # inductive coupling Lm/L, victim to each neighbour (solved)
    kl_ab: float = 1 / 3         # A-B inductive coupling as a fraction of kl (2 pitches)
    kc_ab: float = 1 / 6         # A-B coupling capacitance as a fraction of Cm
    sections: int = 16           # ladder sections (pi, half shunts at the ends)
    skin_pairs: int = 5          # parallel R-L pairs per line per section

    # per-unit-length matrices -------------------------------------------------
    def l_matrix(self) -> np.ndarray:
        ls = self.z0 * self.delay / self.length
        k, k2 = self.kl, self.kl * self.kl_ab
        return ls * np.array([[1, k, k2], [k, 1, k], [k2, k, 1]])

    def c_matrix(self) -> np.ndarray:
        cvv = self.delay / (self.z0 * self.length)
        cm = self.kc * cvv
        cab = cm * self.kc_ab
        cg = cvv - 2 * cm           # same ground capacitance under each trace
        return np.array([[cg + cm + cab, -cm, -cab],
                         [-cm, cg + 2 * cm, -cm],
                         [-cab, -cm, cg + cm + cab]])

    @property
    def r0(self) -> float:
        return self.r0_total / self.length

    @property
    def rs(self) -> float:
        return self.rs_total / self.length

    def describe(self) -> str:
        return (f"length={self.length * 1e3:g}mm delay={self.delay * 1e12:g}ps "
                f"z0={self.z0:g}ohm R0={self.r0:.6g}ohm/m Rs={self.rs:.6g}ohm/m/sqrtHz "
                f"tand={self.tand:g} kl={self.kl:.6g} kc={self.kc:g} "
                f"kl_ab={self.kl_ab:.4g} kc_ab={self.kc_ab:.4g} sections={self.sections} "
                f"skin_pairs={self.skin_pairs}")


# ----------------------------------------------------------------------------
# reference model: exact multiconductor line
# ----------------------------------------------------------------------------

def zy(f: float, p: Params) -> tuple[np.ndarray, np.ndarray]:
    """Per-unit-length series impedance and shunt admittance matrices at f (Hz)."""
    w = 2 * math.pi * f
    z = (p.r0 + p.rs * math.sqrt(f) * (1 + 1j)) * np.eye(3) + 1j * w * p.l_matrix()
    y = (w * p.tand + 1j * w) * p.c_matrix()
    return z, y


def _matfun(a: np.ndarray, ell: float) -> tuple[np.ndarray, np.ndarray]:
    """cosh(sqrt(A) l) and sinh(sqrt(A) l)/sqrt(A) by eigen-decomposition of A.

    Both are entire functions of A (even in sqrt), so the branch of the root does not
    matter and A = 0 (DC with G = 0) is exact: (I, l*I).
    """
    lam, t = np.linalg.eig(a)
    g = np.sqrt(lam.astype(complex)) * ell
    ch = np.cosh(g)
    small = np.abs(g) < 1e-6
    sc = np.where(small, 1 + g * g / 6, np.sinh(g) / np.where(small, 1, g)) * ell
    ti = np.linalg.inv(t)
    return (t * ch) @ ti, (t * sc) @ ti


def chain_to_y(a, b, c, d) -> np.ndarray:
    """6x6 admittance matrix (currents into the ports) from the chain matrix.

    [V(l); I(l)] = [[a, b], [c, d]] [V(0); I(0)], I flowing towards the far end.
    """
    bi = np.linalg.inv(b)
    return np.block([[-bi @ a, bi], [d @ bi @ a - c, -d @ bi]])


def line_y(f: float, p: Params) -> np.ndarray:
    """Exact 6x6 Y matrix of the bare three-line channel at f."""
    z, y = zy(f, p)
    ch, sh = _matfun(z @ y, p.length)       # functions of ZY; those of YZ are transposes
    a = ch
    b = -z @ sh.T
    c = -y @ sh
    d = ch.T
    return chain_to_y(a, b, c, d)


def network_from_y(freqs: np.ndarray, ymats: np.ndarray, name: str):
    import skrf
    fr = skrf.Frequency.from_f(np.asarray(freqs, float), unit="Hz")
    s = skrf.network.y2s(np.asarray(ymats), z0=Z_REF)
    ntw = skrf.Network(frequency=fr, s=s, z0=Z_REF, name=name)
    ntw.port_names = list(PORTS)
    return ntw


def with_end_caps(ntw, c_end: float = C_END):
    """The 6-port with a shunt capacitor to ground at each of its ports (scikit-rf)."""
    import skrf
    if c_end == 0:
        return ntw
    media = skrf.media.DefinedGammaZ0(frequency=ntw.frequency, z0=Z_REF)
    cap = media.shunt_capacitor(c_end)
    out = ntw
    for k in range(ntw.nports):
        out = skrf.network.connect(out, k, cap, 0)   # a 2-port keeps the port's index
    out.name = f"{ntw.name}+{c_end * 1e15:g}fF"
    out.port_names = list(PORTS)
    return out


def reference_network(freqs, p: Params, c_end: float = C_END):
    """scikit-rf 6-port of the exact RLGC channel, 50 ohm ports, end caps c_end."""
    ys = np.array([line_y(float(f), p) for f in freqs])
    return with_end_caps(network_from_y(freqs, ys, "rlgc"), c_end)


def transfer(ntw, src: int, obs: int, z_ports) -> np.ndarray:
    """Voltage at port obs over the source EMF at port src (Thevenin, z_ports[src]).

    Every port k is loaded by the real resistance z_ports[k] (the source's included).
    Uses scikit-rf renormalisation to those references: V_obs/E = S'_obs,src *
    sqrt(z_obs/z_src)/2.
    """
    z_ports = np.asarray(z_ports, float)
    if z_ports.shape != (ntw.nports,) or np.any(z_ports <= 0):
        raise ValueError("one positive real reference per port")
    n2 = ntw.copy()
    n2.renormalize(z_ports, s_def="power")
    return n2.s[:, obs, src] * math.sqrt(z_ports[obs] / z_ports[src]) / 2


# ----------------------------------------------------------------------------
# ladder: fits and the lumped model
# ----------------------------------------------------------------------------

@dataclass
class Fits:
    """Element values of one ladder section, per metre of line."""
    skin_r: np.ndarray      # ohm/m of each parallel R-L pair (L = R / (2 pi fc))
    skin_fc: np.ndarray     # Hz: corner R/(2 pi L) of each pair
    l_scale: float          # external inductance as a fraction of L (about 1)
    diel_c_inf: float       # fraction of each capacitance kept as a plain capacitor
    diel_c: np.ndarray      # fraction of each capacitance in each R-C branch
    diel_fc: np.ndarray     # Hz: 1/(2 pi R C) of each branch
    err_thru_db: float = float("nan")   # worst ladder-vs-RLGC error of the fit (model)
    err_fext_db: float = float("nan")
    err_phase_rad: float = float("nan")


def fit_freqs() -> np.ndarray:
    """Frequencies on which the ladder is fitted: 40 log points, 10 MHz to 3.2 GHz."""
    return np.geomspace(10e6, 3.2e9, 40)


def fit_dielectric(p: Params, corners=None) -> tuple[float, np.ndarray, np.ndarray, float]:
    """Split each capacitance C into x0*C plain plus x*C in series with R (one branch).

    Target admittance j w C (1 - j tan d) from 0.5 to 3.2 GHz, where the dielectric
    loss is large enough to matter (below 0.5 GHz it is under 0.1 dB).  The corner is
    picked from a fixed list, x0 and x by linear least squares (no iteration).
    Returns x0, x, corner and the worst relative error of G in that band.
    """
    f = np.geomspace(0.5e9, 3.2e9, 60)
    tgt = 1j * f * (1 - 1j * p.tand)
    best = None
    for fc in (corners if corners is not None else np.geomspace(0.5e9, 8e9, 9)):
        cols = np.stack([1j * f, 1j * f / (1 + 1j * f / fc)], axis=1)
        wr = 1 / (p.tand * f)     # conductance to its own scale
        wi = 10 / f               # capacitance held ten times tighter
        a = np.vstack([cols.real * wr[:, None], cols.imag * wi[:, None]])
        rhs = np.concatenate([tgt.real * wr, tgt.imag * wi])
        x, *_ = np.linalg.lstsq(a, rhs, rcond=None)
        if np.any(x <= 0):
            continue
        y = cols @ x
        err = float(np.max(np.abs(y.real - tgt.real) / tgt.real))
        if best is None or err < best[3]:
            best = (float(x[0]), np.array([x[1]]), np.array([fc]), err)
    if best is None:
        raise RuntimeError("dielectric fit found no positive branch")
    return best


def fit_skin_linear(p: Params, corners: np.ndarray) -> np.ndarray:
    """R of each R||L pair so that sum_k R_k (jf/fc_k)/(1 + jf/fc_k) ~ Rs sqrt(f)(1+j).

    Non-negative least squares on fixed corners, 3 MHz to 6 GHz, relative weights: the
    start of the ladder fit.
    """
    from scipy.optimize import nnls
    f = np.geomspace(3e6, 6e9, 200)
    tgt = p.rs * np.sqrt(f) * (1 + 1j)
    basis = (1j * f[:, None] / corners) / (1 + 1j * f[:, None] / corners)
    w = 1 / np.abs(tgt)
    a = np.vstack([(basis * w[:, None]).real, (basis * w[:, None]).imag])
    rhs = np.concatenate([(tgt * w).real, (tgt * w).imag])
    r, _ = nnls(a, rhs)
    return np.maximum(r, 1e-3 * p.rs * math.sqrt(corners[0]))


def ladder_y(freqs, p: Params, ft: Fits) -> np.ndarray:
    """6x6 Y matrices (one per frequency) of the lumped ladder as written to channel3.sp."""
    f = np.atleast_1d(np.asarray(freqs, float))
    nf = len(f)
    n = p.sections
    dx = p.length / n
    w = 2 * np.pi * f
    skin = np.sum(ft.skin_r * (1j * f[:, None] / ft.skin_fc)
                  / (1 + 1j * f[:, None] / ft.skin_fc), axis=1)
    eye = np.broadcast_to(np.eye(3), (nf, 3, 3))
    zero = np.zeros((nf, 3, 3))
    zs = ((p.r0 + skin)[:, None, None] * np.eye(3)
          + 1j * w[:, None, None] * p.l_matrix() * ft.l_scale) * dx
    yf = 1j * w * (ft.diel_c_inf + np.sum(ft.diel_c / (1 + 1j * f[:, None] / ft.diel_fc), axis=1))
    ys = yf[:, None, None] * p.c_matrix() * dx

    def blk(a, b, c, d):
        return np.concatenate([np.concatenate([a, b], 2), np.concatenate([c, d], 2)], 1)

    ser = blk(eye, -zs, zero, eye)
    half = blk(eye, zero, -ys / 2, eye)
    full = blk(eye, zero, -ys, eye)
    phi = half
    for k in range(n):
        phi = (half if k == n - 1 else full) @ (ser @ phi)
    a, b, c, d = phi[:, :3, :3], phi[:, :3, 3:], phi[:, 3:, :3], phi[:, 3:, 3:]
    bi = np.linalg.inv(b)
    return np.concatenate([np.concatenate([-bi @ a, bi], 2),
                           np.concatenate([d @ bi @ a - c, -d @ bi], 2)], 1)


def s_from_y(freqs, ymats, c_end: float = C_END, z0: float = Z_REF) -> np.ndarray:
    """S matrices (reference z0 at every port) of Y plus c_end to ground at each port."""
    f = np.asarray(freqs, float)
    y = np.asarray(ymats) + 1j * 2 * np.pi * f[:, None, None] * c_end * np.eye(6)
    eye = np.eye(6)
    return np.linalg.solve(eye + z0 * y, eye - z0 * y)


def ladder_network(freqs, p: Params, ft: Fits, c_end: float = C_END):
    return with_end_caps(network_from_y(freqs, ladder_y(freqs, p, ft), "ladder"), c_end)


def _ladder_errors(p: Params, ft: Fits, f: np.ndarray, s_ref: np.ndarray) -> np.ndarray:
    s = s_from_y(f, ladder_y(f, p, ft))
    out = []
    for i, j in ((4, 1), (1, 3)):
        out.append(s[:, i, j] / s_ref[:, i, j] - 1)
    return np.array(out)      # complex relative errors, thru and FEXT A


def _pulses(s: np.ndarray, f: np.ndarray, n: int) -> list[np.ndarray]:
    """Thru (v_far -> v_near) and FEXT (a_far -> v_near) pulses, 50 ohm ports, by FFT."""
    import pulse
    out = []
    for src, obs in ((4, 1), (3, 1)):
        _, y = pulse.fft_response(s[:, obs, src] / 2, f, n=n)
        out.append(y[: int(12e-9 / pulse.DT)])
    return out


def fit_ladder(p: Params, nfev: int = 300) -> Fits:
    """Element values of the ladder section.

    The dielectric branch comes from fit_dielectric.  The skin pairs (R and corner
    of each) and the scale of the external inductance are then fitted so that the
    whole N-section ladder, end caps and 50 ohm ports included, matches the exact
    RLGC line: the victim thru and FEXT from 10 MHz to 3.2 GHz (complex; 0.1 dB of
    magnitude weighs as 0.3 rad of phase) and the thru pulse (1 % of its peak weighs
    as 0.1 dB; the FEXT pulse at 10 %).  The fit also takes up part of the ladder's
    own discretisation error.  Least squares bounded to `nfev` evaluations.
    """
    from scipy.optimize import least_squares
    import pulse
    x0d, xd, fcd, _ = fit_dielectric(p)
    nsk = p.skin_pairs
    fc0 = np.geomspace(3e6, 8e9, nsk)
    r0 = fit_skin_linear(p, fc0)
    f = fit_freqs()
    s_ref = s_from_y(f, np.array([line_y(float(x), p) for x in f]))
    n_p = 1 << 13                                   # 41 ns period is enough for the fit
    f_p = pulse.fft_bins(n=n_p, f_max=15e9)
    y_ref = _pulses(s_from_y(f_p, np.array([line_y(float(x), p) for x in f_p])), f_p, n_p)
    peaks = [float(np.max(np.abs(y))) for y in y_ref]

    def unpack(x):
        return Fits(skin_r=np.exp(x[:nsk]), skin_fc=np.exp(x[nsk:2 * nsk]),
                    l_scale=1 + x[2 * nsk], diel_c_inf=x0d, diel_c=xd, diel_fc=fcd)

    def resid(x):
        ft = unpack(x)
        e = _ladder_errors(p, ft, f, s_ref)
        y = _pulses(s_from_y(f_p, ladder_y(f_p, p, ft)), f_p, n_p)
        return np.concatenate([(20 / math.log(10)) * e.real.ravel() / 0.1,
                               e.imag.ravel() / 0.3,
                               (y[0] - y_ref[0]) / peaks[0] / 0.02,
                               (y[1] - y_ref[1]) / peaks[1] / 0.2])

    x = np.concatenate([np.log(r0), np.log(fc0), [0.0]])
    sol = least_squares(resid, x, max_nfev=nfev)
    ft = unpack(sol.x)
    e = _ladder_errors(p, ft, f, s_ref)
    s = s_from_y(f, ladder_y(f, p, ft))
    db = lambda v: 20 * np.log10(np.abs(v))  # noqa: E731
    ft.err_thru_db = float(np.max(np.abs(db(s[:, 4, 1]) - db(s_ref[:, 4, 1]))))
    ft.err_fext_db = float(np.max(np.abs(db(s[:, 1, 3]) - db(s_ref[:, 1, 3]))))
    ft.err_phase_rad = float(np.max(np.abs(np.angle(1 + e))))
    return ft


# ----------------------------------------------------------------------------
# solving the two free parameters
# ----------------------------------------------------------------------------

def spec_numbers(ntw) -> dict[str, float]:
    """loss and FEXT (dB) of a 6-port at its first frequency (50 ohm, caps included)."""
    s = ntw.s[0]
    db = lambda x: 20 * math.log10(abs(x))  # noqa: E731
    return {"loss_db": db(s[4, 1]), "fext_a_db": db(s[1, 3]), "fext_b_db": db(s[1, 5])}


def solve(p: Params, steps: int = 30) -> Params:
    """Newton on (log Rs, log kl) for loss -6.0 dB and FEXT -30.0 dB at 800 MHz."""
    def err(q: Params) -> np.ndarray:
        m = spec_numbers(reference_network([F_SPEC], q))
        return np.array([m["loss_db"] - LOSS_TARGET_DB, m["fext_a_db"] - FEXT_TARGET_DB])

    x = np.log([p.rs_total, p.kl])
    for _ in range(steps):
        q = replace(p, rs_total=math.exp(x[0]), kl=math.exp(x[1]))
        e = err(q)
        if np.max(np.abs(e)) < 1e-4:
            return q
        jac = np.zeros((2, 2))
        for j in range(2):
            dx = np.zeros(2)
            dx[j] = 1e-4
            qj = replace(p, rs_total=math.exp(x[0] + dx[0]), kl=math.exp(x[1] + dx[1]))
            jac[:, j] = (err(qj) - e) / 1e-4
        step = np.linalg.solve(jac, -e)
        x = x + np.clip(step, -0.3, 0.3)
    raise RuntimeError(f"solve did not converge in {steps} steps: error {e}")


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def _v(x: float) -> str:
    return f"{x:.6g}"


def subckt_text(p: Params, ft: Fits) -> str:
    n = p.sections
    dx = p.length / n
    lm = p.l_matrix() * dx
    cm = p.c_matrix() * dx
    ls = lm[0, 0] * ft.l_scale
    k_adj = lm[0, 1] / lm[0, 0]
    k_ab = lm[0, 2] / lm[0, 0]
    c_g = [cm[i].sum() for i in range(3)]          # to ground: row sums of Maxwell C
    c_av, c_vb, c_ab = -cm[0, 1], -cm[1, 2], -cm[0, 2]
    r0 = p.r0 * dx
    pairs = [(r * dx, r * dx / (2 * math.pi * fc)) for r, fc in zip(ft.skin_r, ft.skin_fc)]
    dcap = [(x, 1 / (2 * math.pi * fc)) for x, fc in zip(ft.diel_c, ft.diel_fc)]  # (frac, tau)

    def node(line: str, k: int) -> str:
        if k == 0:
            return f"{line}_near"
        if k == n:
            return f"{line}_far"
        return f"{line}{k}"

    out = []
    out.append(f"* Generated by channel/build_channel.py (do not edit) from: {p.describe()}")
    out.append("* channel3: bench channel, three coupled single-ended lines over node 0.")
    out.append("* Lines a (neighbour A), v (victim, middle), b (neighbour B).  near = controller")
    out.append("* (IP) end, far = DRAM end; every port is referred to the global node 0.")
    out.append(f"* {n} pi sections (half shunts at the ends), each series arm per line:")
    out.append("*   DC resistance, skin pairs R||L (R rises about as sqrt f, with its internal")
    out.append("*   inductance), the external inductance coupled by K to the other lines;")
    out.append("* each shunt: capacitance to ground and between lines, every capacitor split")
    out.append("*   into a plain part and R-C branches (dielectric loss G about proportional to f).")
    out.append("* Element values fitted so that the whole ladder matches the exact RLGC line")
    out.append(f"* (victim thru, FEXT) from 10 MHz to 3.2 GHz, 50 ohm ports, 200 fF ends: worst "
               f"{ft.err_thru_db:.3f} dB thru, {ft.err_fext_db:.3f} dB FEXT (model).")
    out.append("* No end caps here: the bench or the IP's pad node adds them.")
    out.append(".subckt channel3 a_near v_near b_near a_far v_far b_far")
    count = {"R": 0, "L": 0, "C": 0, "K": 0}
    for k in range(1, n + 1):
        out.append(f"* section {k}")
        for li in LINES:
            a = node(li, k - 1)
            nxt = f"{li}{k}_r"
            out.append(f"r{li}{k} {a} {nxt} {_v(r0)}")
            count["R"] += 1
            cur = nxt
            for j, (r, l) in enumerate(pairs):
                nxt = f"{li}{k}_s{j}"
                out.append(f"rs{j}{li}{k} {cur} {nxt} {_v(r)}")
                out.append(f"ls{j}{li}{k} {cur} {nxt} {_v(l)}")
                count["R"] += 1
                count["L"] += 1
                cur = nxt
            out.append(f"l{li}{k} {cur} {node(li, k)} {_v(ls)}")
            count["L"] += 1
        out.append(f"kav{k} la{k} lv{k} {_v(k_adj)}")
        out.append(f"kvb{k} lv{k} lb{k} {_v(k_adj)}")
        out.append(f"kab{k} la{k} lb{k} {_v(k_ab)}")
        count["K"] += 3
    for k in range(0, n + 1):
        h = 0.5 if k in (0, n) else 1.0
        out.append(f"* shunt {k}")
        caps = [(f"g{li}", node(li, k), "0", c_g[i] * h) for i, li in enumerate(LINES)]
        caps += [("av", node("a", k), node("v", k), c_av * h),
                 ("vb", node("v", k), node("b", k), c_vb * h),
                 ("ab", node("a", k), node("b", k), c_ab * h)]
        for nm, n1, n2, c in caps:
            out.append(f"c{nm}{k} {n1} {n2} {_v(c * ft.diel_c_inf)}")
            count["C"] += 1
            for j, (x, tau) in enumerate(dcap):
                cj = c * x
                mid = f"d{nm}{k}_{j}"
                out.append(f"cd{j}{nm}{k} {n1} {mid} {_v(cj)}")
                out.append(f"rd{j}{nm}{k} {mid} {n2} {_v(tau / cj)}")
                count["C"] += 1
                count["R"] += 1
    out.append(".ends channel3")
    total = sum(count.values())
    out.insert(out.index(".subckt channel3 a_near v_near b_near a_far v_far b_far"), f"* Elements: {total} ({count['R']} R, {count['L']} L, {count['C']} C, "
                   f"{count['K']} K).")
    return "\n".join(out) + "\n"


def element_count(text: str) -> dict[str, int]:
    """Count R, L, C, K element lines inside the channel3 subcircuit text."""
    cnt = {"R": 0, "L": 0, "C": 0, "K": 0}
    inside = False
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith(".subckt channel3"):
            inside = True
            continue
        if s.startswith(".ends"):
            inside = False
            continue
        if inside and s and s[0] in "rlck":
            cnt[s[0].upper()] += 1
    cnt["total"] = sum(cnt.values())
    return cnt


# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------

def build(p: Params | None = None) -> tuple[Params, Fits, str]:
    """Solved parameters, fits and the subcircuit text (deterministic)."""
    p = solve(p or Params())
    ft = fit_ladder(p)
    return p, ft, subckt_text(p, ft)


def zc_victim(f: float, p: Params) -> complex:
    """Characteristic impedance of the victim line alone (diagonal terms) at f."""
    z, y = zy(f, p)
    return complex(np.sqrt(z[1, 1] / y[1, 1]))


def plot(p: Params, ft: Fits, path: Path = PNG) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 3.2e9, 320)
    ref = reference_network(f, p)
    lad = ladder_network(f, p, ft)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for (m, n_, lab, col) in [(4, 1, "victim thru |S(v_far,v_near)|", "C0"),
                              (1, 3, "FEXT |S(v_near,a_far)|", "C1"),
                              (1, 5, "FEXT |S(v_near,b_far)|", "C2")]:
        ref.plot_s_db(m=m, n=n_, ax=ax, color=col, label=f"{lab} RLGC")
        lad.plot_s_db(m=m, n=n_, ax=ax, color=col, ls="--", label=f"{lab} ladder")
    ax.axvline(F_SPEC, color="0.6", lw=0.8)
    ax.set_ylabel("dB")
    ax.set_title("channel3: 50 ohm ports, 200 fF at each end; FEXT A and B coincide\n"
                 "(model: exact RLGC and numpy model of the ladder netlist)", fontsize=8)
    ax.legend(fontsize=6, loc="center right")
    ax.grid(True, lw=0.3)
    fig.text(0.01, 0.005, "python3 channel/build_channel.py: RLGC exact and the "
             f"{p.sections}-section ladder, same terminations", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main() -> int:
    p, ft, text = build()
    SUBCKT.write_text(text)
    plot(p, ft)
    m = spec_numbers(reference_network([F_SPEC], p))
    cnt = element_count(text)
    zc = zc_victim(F_SPEC, p)
    lsec = p.length / p.sections
    print(f"# wrote {SUBCKT.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    print(f"# parameters: {p.describe()}")
    print(f"rlgc_loss_db_800mhz = {m['loss_db']:.4f}")
    print(f"rlgc_fext_a_db_800mhz = {m['fext_a_db']:.4f}")
    print(f"rlgc_fext_b_db_800mhz = {m['fext_b_db']:.4f}")
    print(f"rs_total_ohm_per_sqrthz = {p.rs_total:.6g}")
    print(f"kl = {p.kl:.6g}")
    print(f"r_dc_ohm = {p.r0_total:.6g}")
    print(f"delay_ps = {p.delay * 1e12:.6g}")
    print(f"zc_victim_800mhz_ohm = {abs(zc):.4g}")
    print(f"r_800mhz_ohm = {p.r0_total + p.rs_total * math.sqrt(F_SPEC):.4g}")
    print(f"sections = {p.sections}")
    print(f"section_delay_ps = {p.delay / p.sections * 1e12:.4g}")
    print(f"section_length_mm = {lsec * 1e3:.4g}")
    print(f"fit_thru_err_db = {ft.err_thru_db:.4f}")
    print(f"fit_fext_err_db = {ft.err_fext_db:.4f}")
    print(f"fit_phase_err_rad = {ft.err_phase_rad:.4f}")
    print(f"l_scale = {ft.l_scale:.5f}")
    for k, (r, fc) in enumerate(zip(ft.skin_r, ft.skin_fc)):
        print(f"# skin pair {k}: R = {r * p.length:.4g} ohm over the line, corner {fc / 1e6:.4g} MHz")
    print(f"# dielectric: plain {ft.diel_c_inf:.4f} C, branch {ft.diel_c[0]:.4f} C, "
          f"corner {ft.diel_fc[0] / 1e9:.3g} GHz")
    print(f"elements = {cnt['total']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
