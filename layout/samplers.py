"""Layout of the sampler group of one phase (lane/samplers.sp): one function a
sub-cell, placed in the group's floorplan.  Writes build/layout/samplers.gds.

Floorplan: two slice columns 24 um wide, data on the left and edge on the right (the
edge column is the data column mirrored about the group's centre line), the bias cell
between them.  A column holds, from the bottom up, mux, pre (with the trim DAC), lim2,
lim3, sa and sr.  Every stage cell is 24 um wide with a vss rail (over a substrate tie)
along its bottom and a vdd rail along its top; the differential chain runs straight up
on Metal3 at x = 11 (p side) and 13 (n side).  Cells use Metal1 to Metal3; Metal4 and
Metal5 carry the supplies, nb and the clocks over the columns."""

import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import *  # noqa: E402,F401,F403

WS = 24.0          # slice column width
XP, XN = 11.0, 13.0  # Metal3 tracks of the p and n sides
XNB = 22.5         # nb pin track
RAIL = 0.48        # supply rail height


def rails(cell, height, ntap=False):
    """vss rail over a substrate tie along the bottom, vdd rail along the top."""
    rect(cell, M1, 0.3, 0, WS - 0.3, RAIL)
    tap(cell, 'p', 0.4, 0.06, WS - 0.4, RAIL - 0.06)
    rect(cell, M1, 0.3, height - RAIL, WS - 0.3, height)
    if ntap:
        tap(cell, 'n', 0.4, height - RAIL + 0.06, WS - 0.4, height - 0.06)


# ---- input mux and local bias ---------------------------------------------------------
def _gate(cell, x, y0, y1):
    """A poly bridge between two rows' gates at x."""
    rect(cell, GATPOLY, x - 0.065, y0, x + 0.065, y1)


def sampler_mux():
    """Pad / VREF mux of one slicer: a stage cell at the foot of the slice column.

    sig side (x < 12) and ref side (x > 12) are mirror images: the always-on gate sits
    where the pad gate sits, the always-off dummy where the VREF gate sits, so sig and
    ref carry the same diffusion, gate overlap and wiring."""
    cell = gdstk.Cell('sampler_mux')
    W, H = 24.0, 5.4
    yn, wn = 1.2, 0.6              # NMOS rows
    yp, wp = 2.64, 1.5             # PMOS rows: 0.84 over the NMOS, heads between
    ycal = yn - 0.33               # bottom head line
    ytop = yp + wp + 0.33          # top head line
    ymid0, ymid1 = yn + wn + 0.2, yp - 0.2   # band between the rows

    def mx(x):
        return W - x

    # rails
    rect(cell, M1, 0.3, 0, W - 0.3, 0.48)
    tap(cell, 'p', 0.6, 0.06, W - 0.6, 0.42)
    rect(cell, M1, 0.3, H - 0.48, W - 0.3, H)
    tap(cell, 'n', 0.6, H - 0.54, W - 0.6, H - 0.24)
    rect(cell, NWELL, 0.36, yp - NW_ENC, W - 0.36, H)

    # ---- switches: sig side, x0 = 8.16; ref side its mirror -------------------------
    x0 = 8.16
    # pad NMOS (calb) and VREF NMOS (cal) share sig
    n_sig = Row(cell, x0, yn, 'n', wn, 0.13, ['calb', 'cal'], ['inp', 'sig', 'vref'], ['t', 'b'])
    # pad PMOS (cal) and VREF PMOS (calb), two fingers each, sig strips inside
    p_sig = Row(cell, x0, yp, 'p', wp, 0.13, ['cal', 'calb', 'calb', 'cal'],
                ['inp', 'sig', 'vref', 'sig', 'inp'], ['t', 'b', 'b', 't'])
    # ref side: always-on (vdd / vss gates) mirrors the pad gate, dummy mirrors VREF
    n_ref = Row(cell, mx(n_sig.x1), yn, 'n', wn, 0.13, ['vss', 'vdd'], ['vref', 'ref', 'vref'], ['b', 't'])
    p_ref = Row(cell, mx(p_sig.x1), yp, 'p', wp, 0.13, ['vss', 'vdd', 'vdd', 'vss'],
                ['vref', 'ref', 'vref', 'ref', 'vref'], ['t', 'b', 'b', 't'])

    s0, s1, s2, s3, s4 = p_sig.sx         # NMOS strips lie under s0..s2
    g = p_sig.gx
    yv, ys, yi = yp + 0.25, yp + 0.75, yp + 1.25   # PMOS tracks: vref, sig, inp
    ydev = yn + wn / 2                    # NMOS strip vias
    yin, yref = 0.45, 0.95                # bottom feeds (Metal3)

    # cal inverter, outer side: one poly through both rows, output on the mid band
    xi = 6.34
    inv_n = Row(cell, xi, yn, 'n', 0.3, 0.13, ['cal'], ['vss', 'calb'], ['b'])
    inv_p = Row(cell, xi, yp, 'p', 0.6, 0.13, ['cal'], ['vdd', 'calb'], [''])
    xg, (xs, xd) = inv_n.gx[0], inv_n.sx
    _gate(cell, xg, yn + 0.3 + GATE_EXT, yp - GATE_EXT)
    rect(cell, M1, xd - 0.08, yn, xd + 0.08, yp + 0.6)          # calb, both drains
    rect(cell, M1, xs + 0.08, yn, xs - 0.49, yn + 0.3)          # vss: jog clear of the head
    rect(cell, M1, xs - 0.49, 0.3, xs - 0.25, yn + 0.3)
    rect(cell, M1, xs - 0.08, yp + 0.6, xs + 0.08, H - 0.3)     # vdd

    xv = 7.6                              # cal riser, and the cal pin below it
    for side in (0, 1):
        f = (lambda x: x) if side == 0 else mx
        # bottom head line (cal / vss) from the inverter's head to the NMOS head
        rect(cell, M1, f(xg - 0.13), ycal - 0.13, f(g[1] + 0.13), ycal + 0.13)
        # mid band (calb / vdd): NMOS head 0, PMOS heads 1, 2
        rect(cell, M1, f(xd - 0.08), ymid0, f(g[2] + 0.13), ymid1)
        # top head line (cal / vss) and its riser to the bottom line
        rect(cell, M1, f(xv - 0.145), ytop - 0.13, f(g[3] + 0.13), ytop + 0.13)
        via(cell, f(xv), ycal, 1, 2)
        via(cell, f(xv), ytop, 1, 2)
        vwire(cell, M2, f(xv), ycal, ytop)
        # strip risers: outer (inp / vref), output (sig / ref), inner (vref)
        for s in (s0, s1, s2):
            via(cell, f(s), ydev, 1, 2)
        via(cell, f(s0), yi, 1, 2)
        via(cell, f(s4), yi, 1, 2)
        via(cell, f(s1), ys, 1, 2)
        via(cell, f(s3), ys, 1, 2)
        via(cell, f(s2), yv, 1, 2)
        vwire(cell, M2, f(s0), yref, yi)
        vwire(cell, M2, f(s1), ydev, ys)
        vwire(cell, M2, f(s2), yref, yv)
        hwire(cell, M2, f(s0), f(s4), yi)
        hwire(cell, M2, f(s1), f(11.0), ys)
        via(cell, f(11.0), ys, 2, 3)
        vwire(cell, M3, f(11.0), ys, H)
        via(cell, f(s2), yref, 2, 3)
    # sig side's outer strips are inp: its riser goes on down to the inp feed
    vwire(cell, M2, s0, yin, yref)
    via(cell, s0, yin, 2, 3)
    via(cell, mx(s0), yref, 2, 3)

    # ref side's gate lines tie to the rails
    rect(cell, M1, mx(xg - 0.13), 0.3, mx(xg + 0.13), ycal)     # vss
    via(cell, mx(xd), (ymid0 + ymid1) / 2, 1, 2)                 # vdd
    via(cell, mx(xd), H - 0.3, 1, 2)
    vwire(cell, M2, mx(xd), (ymid0 + ymid1) / 2, H - 0.3)

    # feeds from the bottom edge (Metal3): cal at x = 7.6, inp at 17.0, vref at 18.0
    xinp, xref = 17.0, 18.0
    via(cell, xv, ycal, 2, 3)
    vwire(cell, M3, xv, 0, ycal)
    hwire(cell, M3, s0 - 0.145, xinp + 0.1, yin)
    vwire(cell, M3, xinp, 0, yin)
    # vref passes under both outputs' strips alike
    hwire(cell, M3, s0 - 0.145, xref + 0.1, yref)
    vwire(cell, M3, xref, 0, yref)

    rect(cell, BOUNDARY, 0, 0, W, H)
    pins = {'sig': (M3, 11.0, H), 'ref': (M3, 13.0, H), 'cal': (M3, xv, 0.0),
            'inp': (M3, xinp, 0.0), 'vref': (M3, xref, 0.0),
            'vdd': (M1, 12.0, H - 0.24), 'vss': (M1, 12.0, 0.24)}
    return cell, pins


def sampler_bias():
    """Bias reference between the two slice columns: enable inverter, switch, bent
    rppd and diode in two bands under the 10 um x 10 um MIM (Metal5 / TopMetal1 over
    everything; the MIM sets the height)."""
    cell = gdstk.Cell('sampler_bias')
    W, H = 13.0, 11.2
    yd = 0.75                     # diode row: its gates 0.3 clear of the tap's pSD (pSD.j)
    ynb = yd + 1.0 + 0.33         # nb: the diode's head line, and the Metal3 line

    # rails
    rect(cell, M1, 0, 0, W, 0.48)
    tap(cell, 'p', 0.3, 0.06, W - 0.3, 0.42)
    rect(cell, M1, 0, H - 0.48, W, H)
    tap(cell, 'n', 0.3, H - 0.54, W - 0.3, H - 0.24)

    # ---- NMOS band ----------------------------------------------------------------------
    # diode: 5 fingers of 1 um x 0.5 um, drains tied to the head line (nb)
    mb = Row(cell, 7.7, yd, 'n', 1.0, 0.5, ['nb'] * 5, ['vss', 'nb'] * 3, ['t'] * 5)
    for x in mb.strips('vss'):
        rect(cell, M1, x - 0.08, 0.3, x + 0.08, yd)
    for x in mb.strips('nb'):
        rect(cell, M1, x - 0.08, yd + 1.0, x + 0.08, ynb)
    # pull-down (gate enb below), its source jogs into the diode's first source strip
    pd = Row(cell, 6.6, 1.2, 'n', 0.3, 0.13, ['enb'], ['nb', 'vss'], ['b'])
    xpn, xps = pd.sx
    rect(cell, M1, xps - 0.08, 1.2, mb.sx[0], 1.5)
    rect(cell, M1, xpn - 0.08, 1.5, xpn + 0.08, ynb)
    rect(cell, M1, xpn - 0.08, ynb - 0.13, mb.gx[-1], ynb + 0.13)   # nb head line
    # enable inverter NMOS (gate en above); its drain meets the pull-down's gate below
    inv_n = Row(cell, 5.2, 1.0, 'n', 0.3, 0.13, ['en'], ['vss', 'enb'], ['t'])
    xns, xnd = inv_n.sx
    xg = inv_n.gx[0]
    rect(cell, M1, xns - 0.08, 0.3, xns + 0.08, 1.0)
    rect(cell, M1, xnd - 0.08, 0.74, xnd + 0.08, 1.0)
    rect(cell, M1, xnd - 0.08, 0.74, pd.gx[0] + 0.13, 1.0)

    # ---- reference resistor: bent rppd, rt end at the left, nb end at the right ----------
    rb = pcell('rppd', w='0.5u', l='10u', b='4')
    # its SalBlock 0.2 clear of the diode's heads and the switch's (Sal.d, Sal.e)
    tx, ty = 12.05, 2.65
    cell.add(gdstk.Reference(rb, (tx, ty), rotation=1.5707963267948966))
    xrn, yrn = tx + 0.28, ty + 0.25           # nb pad
    xrt, yrt = tx - 11.42, ty + 2.97          # rt pad
    rect(cell, M1, xrn - 0.15, ynb - 0.13, xrn + 0.15, yrn)

    # ---- PMOS band ----------------------------------------------------------------------
    yp = 6.75                     # pSD 0.31 clear of the resistor's EXTBlock (EXTB.c)
    # reference switch: 4 fingers of 2 um, gates enb below, vdd strips to the rail
    sw = Row(cell, 0.9, yp, 'p', 2.0, 0.13, ['enb'] * 4, ['vdd', 'rt', 'vdd', 'rt', 'vdd'], ['b'] * 4)
    for x in sw.strips('vdd'):
        rect(cell, M1, x - 0.08, yp + 2.0, x + 0.08, H - 0.3)
    xenb = 6.3                                # enb riser
    ysw = yp - 0.33
    rect(cell, M1, sw.gx[0] - 0.13, ysw - 0.13, xenb + 0.145, ysw + 0.13)
    yrt2 = yp + 0.5
    for x in sw.strips('rt'):
        via(cell, x, yrt2, 1, 2)
    hwire(cell, M2, xrt - 0.1, sw.strips('rt')[-1], yrt2)
    vwire(cell, M2, xrt, yrt, yrt2)
    via(cell, xrt, yrt, 1, 2)
    # enable inverter PMOS, gate en below, on the en riser
    inv_p = Row(cell, 5.2, 8.0, 'p', 0.6, 0.13, ['en'], ['vdd', 'enb'], ['b'])
    rect(cell, M1, inv_p.sx[0] - 0.08, 8.6, inv_p.sx[0] + 0.08, H - 0.3)
    rect(cell, M1, inv_p.sx[1] - 0.08, 8.0, xenb + 0.145, 8.6)
    rect(cell, NWELL, 0.59, yp - NW_ENC, W - 0.59, H)

    # risers: enb, and en (Metal3 above, to the top edge)
    for y in (0.87, ysw, 8.3):
        via(cell, xenb, y, 1, 2)
    vwire(cell, M2, xenb, 0.87, 8.3)
    yen = 9.5
    via(cell, xg, inv_n.head_y[xg], 1, 2)
    via(cell, xg, inv_p.head_y[inv_p.gx[0]], 1, 2)
    # Metal1 area of a lone head with its via (M1.d)
    rect(cell, M1, xg - 0.145, inv_n.head_y[xg] - 0.145, xg + 0.145, inv_n.head_y[xg] + 0.215)
    rect(cell, M1, xg - 0.145, inv_p.head_y[inv_p.gx[0]] - 0.215, xg + 0.145, inv_p.head_y[inv_p.gx[0]] + 0.145)
    vwire(cell, M2, xg, inv_n.head_y[xg], yen)
    via(cell, xg, yen, 2, 3)
    vwire(cell, M3, xg, yen, H)

    # ---- decap: MIM over everything, bottom plate (Metal5) on vss ------------------------
    cm = pcell('cmim', w='10u', l='10u')
    cell.add(gdstk.Reference(cm, (0.9, 0.6)))
    via(cell, 3.0, 0.24, 1, 5, nx=2)
    # top plate: TopMetal1 tab beside the plate, TopVia1 to a Metal5 island, down to nb
    xt = 12.16
    rect(cell, TM1, 10.5, ynb - 0.82, xt + 0.63, ynb + 0.82)
    rect(cell, TV1, xt - 0.21, ynb - 0.21, xt + 0.21, ynb + 0.21)
    rect(cell, M5, xt - 0.31, ynb - 0.31, xt + 0.31, ynb + 0.31)
    via(cell, xt, ynb, 3, 5)

    # nb: Metal3 line edge to edge, tied to the diode's head line
    hwire(cell, M3, 0, W, ynb)
    via(cell, 9.6, ynb, 1, 3)
    via(cell, xrn, ynb, 1, 3)

    rect(cell, BOUNDARY, 0, 0, W, H)
    pins = {'nb': (M3, 0.0, ynb), 'nb_right': (M3, W, ynb), 'en': (M3, xg, H),
            'vdd': (M1, W / 2, H - 0.24), 'vss': (M1, W / 2, 0.24)}
    return cell, pins


# ---- stage 1 with the trim DAC ---------------------------------------------------------
def _pre_row(cell, x, y, kind, w, l, gates, sd, heads, bare=(), top=(), foot=()):
    """A Row whose strips of the nets in bare keep no contact or Metal1 (a node
    inside one diffusion), and those in top / foot keep one contact at the top /
    foot of the finger, so that a drain's Metal1 and its neighbours' do not face
    each other along the finger."""
    scratch = gdstk.Cell('scratch')
    row = Row(scratch, x, y, kind, w, l, gates, sd, heads)
    strip = dict(zip(row.sx, row.sd))
    for p in scratch.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        if (p.layer, p.datatype) in (CONT, M1) and y0 > y - 1e-6 and y1 < y + w + 1e-6:
            net = next((n for xs, n in strip.items() if abs(xs - (x0 + x1) / 2) < 0.01), None)
            if net in bare or net in top or net in foot:
                continue
        cell.add(p)
    for xs, net in strip.items():
        if net in top:
            c0 = y + w - CNT_ACT - CNT
            contacts(cell, xs - CNT / 2, c0, xs + CNT / 2, y + w - CNT_ACT)
            rect(cell, M1, xs - M1_W / 2, c0 - M1_END, xs + M1_W / 2, y + w)
        elif net in foot:
            contacts(cell, xs - CNT / 2, y + CNT_ACT, xs + CNT / 2, y + CNT_ACT + CNT)
            rect(cell, M1, xs - M1_W / 2, y, xs + M1_W / 2, y + CNT_ACT + CNT + M1_END)
    return row


def sampler_pre():
    """Stage 1 with the trim DAC.  The chain's nodes are kept short: the pair sits
    under the magnitude switches, whose op / on drains lie on the two Metal2 risers
    at x = 11 / 13, and the loads lie across the cell under the vdd rail.  The DAC,
    the switch stack (pitch set by the t<k> heads) and the two load lines set the
    height."""
    cell = gdstk.Cell('sampler_pre')
    XC = 12.0
    XP, XN = 11.0, 13.0
    PAD = VIA / 2 + VIA_ENC

    def mx(x):
        return 2 * XC - x

    def stack(x, y, lo, hi):
        via(cell, x, y, lo, hi)

    def slim(x, y, down=0.0):
        """Via1 onto a Metal2 wire 0.2 um wide running through (x, y): the cut and a
        Metal1 pad 0.21 wide (V1.c 0.01 at the sides, V1.c1 0.05 at the ends),
        longer by down below where the strip alone is under M1.d's area."""
        rect(cell, V1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        rect(cell, M1, x - 0.105, y - PAD - down, x + 0.105, y + PAD)

    def lean(x, y, lo, hi):
        """Via stack whose middle pads are 0.29 x 0.5 (Mn.d) instead of 0.39 square."""
        for k in range(lo, hi):
            via(cell, x, y, k, k + 1)
        for k in range(lo + 1, hi):
            rect(cell, METALS[k - 1], x - 0.25, y - PAD, x + 0.25, y + PAD)

    # ---- floorplan (y) ----------------------------------------------------------
    yB, yA = 2.5, 3.95                 # DAC rows B (lower) and A, units 0.3 um wide
    track_b = {'a4': 0.85, 'a3': 1.35, 'a1': 1.85, 'a0': 2.35}   # under row B
    track_a = {'a2': 4.80, 'a3': 5.30, 'a4': 5.80, 'vss': 6.30}  # over row A
    y_nb = (yB + 0.5 + yA - 0.2) / 2   # nb bus between the rows' heads
    yP = 8.25                          # pair and tail Activ bottom
    y_gate = yP - 0.33                 # their gate heads
    y_sig = y_gate - 0.55              # sig's Metal1 bus
    y_ref = y_sig - 0.55               # ref's Metal2 jog, 0.38 over the DAC's vss
    y_tp = yP + 0.3                    # tp track in the tail halves
    y_vt = yP + 1.55                   # tail vss track
    y_on = yP + 1.45                   # on's Metal2 join just over the pair
    y_op = y_on + 0.45                 # op's Metal1 join, over on's
    # magnitude / sign switch rows, one a weight, from the pair up
    sw_w = {4: 1.2, 3: 0.6, 2: 0.3, 1: 0.3, 0: 0.3}
    sw_y = {}
    y = y_op + 0.25
    for k in (4, 3, 2, 1, 0):
        sw_y[k] = y
        y += sw_w[k] + 0.84            # head, then the next row's t<k> gate 0.18 clear
    y_t5g = sw_y[0] + sw_w[0] + 0.33 + 0.5   # heads of the t5 / t5b gate lines
    ya = y_t5g + 0.8                   # op's load line (SalBlock 0.2 over the heads)
    yb = ya + 1.4                      # on's load line (SalBlock 0.5 apart)
    H = snap(yb + 0.23 + 0.4 + 0.48)   # on's output pad 0.4 clear of the rail

    # ---- rails and substrate ties -----------------------------------------------
    rect(cell, M1, 0.3, 0, 23.7, 0.48)
    tap(cell, 'p', 0.35, 0.03, 23.65, 0.45)
    rect(cell, M1, 0.3, H - 0.48, 23.7, H)
    # p-tap spines up both sides: the vss feed of the tail and the DAC's row A
    spine = 0.65
    spine_top = ya - 0.45 - 0.5
    for x0 in (0.4, 23.1):
        tap(cell, 'p', x0, 0.45, x0 + 0.5, spine_top)

    # ---- trim DAC units: 31 x 0.3/0.8, common centroid over two rows ------------
    # row A: w4 w3 w4 w2 | w2 w4 w3 w4 (vss strip at the centre)
    A = ['vss', 'vss', 'a4', 'vss', 'a3', 'vss', 'a4', 'vss', 'a2', 'vss',
         'a2', 'vss', 'a4', 'vss', 'a3', 'vss', 'a4', 'vss', 'vss']
    rowA = Row(cell, XC - (0.3 + 18 * 1.18) / 2, yA, 'n', 0.3, 0.8,
               ['vss'] + ['nb'] * 16 + ['vss'], A, ['t'] + ['b'] * 16 + ['t'])
    # row B: w4 w3 w4 w1 | w0 | w1 w4 w3 w4; the single unit at the centre needs its
    # own Activ (an odd drain strip can only end a diffusion)
    Bl = ['vss', 'vss', 'a4', 'vss', 'a3', 'vss', 'a4', 'vss', 'a1']
    x_c0 = XC - 0.74
    rowBc = Row(cell, x_c0, yB, 'n', 0.3, 0.8, ['nb'], ['vss', 'a0'], ['t'])
    x_l1 = x_c0 - ACT_SP
    rowBl = Row(cell, x_l1 - (0.3 + 8 * 1.18), yB, 'n', 0.3, 0.8,
                ['vss'] + ['nb'] * 7, Bl, ['b'] + ['t'] * 7)
    rowBr = Row(cell, mx(x_l1), yB, 'n', 0.3, 0.8,
                ['nb'] * 7 + ['vss'], Bl[::-1], ['t'] * 7 + ['b'])
    rowsB = (rowBl, rowBc, rowBr)

    # nb bus over both rows' heads
    rect(cell, M1, 2.9, yB + 0.5, 22.645, yA - 0.2)
    # dummies: gate tied to the vss end strips
    for x0, x1 in ((rowA.sx[0], rowA.sx[1]), (rowA.sx[-2], rowA.sx[-1])):
        hwire(cell, M1, x0, x1, yA + 0.3 + 0.33)
    for row, k in ((rowBl, 0), (rowBr, -2)):
        hwire(cell, M1, row.sx[k], row.sx[k + 1], yB - 0.33)
    # row B strips down: vss to the rail, drains to their tracks
    for row in rowsB:
        for x, net in zip(row.sx, row.sd):
            if net == 'vss':
                vwire(cell, M1, x, 0.3, yB)
            else:
                vwire(cell, M1, x, track_b[net] - 0.145, yB)
                stack(x, track_b[net], 1, 2)
    # row A strips up to their tracks
    for x, net in zip(rowA.sx, rowA.sd):
        vwire(cell, M1, x, yA + 0.3, track_a[net] + 0.145)
        stack(x, track_a[net], 1, 2)

    # a<k> risers: Metal3 up each side to the switch rows (mirror pairs)
    x_a = {0: 2.7, 1: 3.2, 2: 3.7, 3: 4.2, 4: 4.7}
    for net, y in list(track_b.items()) + list(track_a.items()):
        if net == 'vss':
            hwire(cell, M2, spine, mx(spine), y, 0.29)
            for x in (spine, mx(spine)):
                stack(x, y, 1, 2)
            continue
        k = int(net[1])
        xs = [x for row in rowsB + (rowA,) for x, n in zip(row.sx, row.sd) if n == net]
        hwire(cell, M2, min(xs + [x_a[k]]) - 0.145, max(xs + [mx(x_a[k])]) + 0.145, y)
        for x in (x_a[k], mx(x_a[k])):
            stack(x, y, 2, 3)
    for k, xk in x_a.items():
        y0 = min(t[f'a{k}'] for t in (track_a, track_b) if f'a{k}' in t)
        y1 = sw_y[k] + min(sw_w[k] / 2, PAD)
        for x in (xk, mx(xk)):
            vwire(cell, M3, x, y0 - 0.145, y1 + 0.145)
            stack(x, y1, 2, 3)

    # ---- tail (two halves of 5 x 2 um / 0.5 um) beside the pair -------------------
    tails = []
    for x0, sd in ((4.1, ['vss', 'tp'] * 3), (15.2, ['tp', 'vss'] * 3)):
        t = Row(cell, x0, yP, 'n', 2.0, 0.5, ['nb'] * 5, sd, ['b'] * 5)
        rect(cell, M1, t.gx[0] - 0.13, y_gate - 0.13, t.gx[-1] + 0.13, y_gate + 0.13)
        tails.append(t)
    for xn in (6.45, mx(6.45)):        # tail gates down to the DAC's nb bus
        stack(xn, y_gate, 1, 3)
        vwire(cell, M3, xn, y_nb, y_gate)
        stack(xn, y_nb, 1, 3)
    stack(22.5, y_nb, 1, 3)            # nb pin
    vwire(cell, M3, 22.5, y_nb - 0.3, y_nb + 0.3, 0.29)

    # ---- input pair: D A A B B B B A A D, A = xp1 (sig, drain on) -----------------
    # drains contacted at the top, sources at the foot (the tp track's via)
    pair = _pre_row(cell, XC - 2.7, yP, 'n', 1.25, 0.13,
                ['tp', 'sig', 'sig', 'ref', 'ref', 'ref', 'ref', 'sig', 'sig', 'tp'],
                ['tp', 'tp', 'on', 'tp', 'op', 'tp', 'op', 'tp', 'on', 'tp', 'tp'],
                ['b'] * 10, top=('op', 'on'), foot=('tp',))
    # tp: the pair's sources joined on Metal1 along the foot of the row (the drains
    # have no Metal1 there), each tail half on a Metal2 track, bridged on Metal1
    hwire(cell, M1, tails[0].sx[-1], tails[1].sx[0], yP + 0.15)
    for t in tails:
        xs = t.strips('tp')
        hwire(cell, M2, xs[0] - PAD, xs[-1] + PAD, y_tp)
        for x in xs:
            stack(x, y_tp, 1, 2)
    # vss track: tail sources out to the spines
    for t, xs in ((tails[0], spine), (tails[1], mx(spine))):
        xv = t.strips('vss')
        hwire(cell, M2, min(xv + [xs]), max(xv + [xs]), y_vt, 0.38)
        for x in xv + [xs]:
            stack(x, y_vt, 1, 2)
    # dummies: gate on tp, the row's end net, so that LVS drops them
    for xs_, xd in ((pair.sx[0], pair.gx[0]), (pair.sx[-1], pair.gx[-1])):
        vwire(cell, M1, xs_, y_gate - 0.08, yP)
        rect(cell, M1, xs_ - 0.08 if xs_ < xd else xs_ + 0.08, y_gate - 0.13, xd, y_gate + 0.13)
    # gates: sig heads in two pairs, dropped to a Metal1 bus; ref heads on one Metal1
    # bus, dropped on Metal2 at the centre across sig's; ref's jog carries a stub
    # (0.6 um) that evens out sig's coupling to the dummies (sig and ref within 1 %)
    xs_sig, xs_ref = pair.gates_of('sig'), pair.gates_of('ref')
    x_sd = (pair.strips('on')[0], pair.strips('on')[1])      # sig drops
    for (x0, x1), xd in zip(((xs_sig[0], xs_sig[1]), (xs_sig[2], xs_sig[3])), x_sd):
        hwire(cell, M1, x0, x1, y_gate, 0.26)
        vwire(cell, M1, xd, y_sig, y_gate)
    hwire(cell, M1, x_sd[0] - 0.08, x_sd[1] + 0.08, y_sig)
    lean(XP, y_sig, 1, 3)
    hwire(cell, M1, xs_ref[0], xs_ref[-1], y_gate, 0.26)
    stack(XC, y_gate, 1, 2)
    vwire(cell, M2, XC, y_ref, y_gate)
    hwire(cell, M2, XC - 0.6, XN, y_ref)
    stack(XN, y_ref, 2, 3)
    vwire(cell, M3, XP, 0, y_sig + 0.145)
    vwire(cell, M3, XN, 0, y_ref + 0.145)
    # drains: on (outer strips) joined on Metal2 just over the row, its riser at
    # x = 13; op (inner strips) up under it, joined on Metal1 and up at x = 11 into
    # the first switch row.  on's join is 1.55 um the longer: op's load line sits
    # further out (below)
    xn_ = pair.strips('on')
    for x in xn_:
        vwire(cell, M1, x, yP + 1.25, y_on)
        slim(x, y_on)
    hwire(cell, M2, xn_[0] - PAD, xn_[1] + PAD, y_on)
    xo = pair.strips('op')
    for x in xo:
        vwire(cell, M1, x, yP + 1.25, y_op + 0.08)
    rect(cell, M1, XP - 0.08, y_op - 0.08, xo[1] + 0.08, y_op + 0.08)
    vwire(cell, M1, XP, y_op - 0.08, sw_y[4] + 0.05, 0.21)

    # ---- sign and magnitude switches: op rows left of x = 12, on rows mirrored -----
    # a<k> | t5 | bo<k> | t<k> | op: the op strip lies on the riser at x = 11
    xl = snap(XP - (CNT_ACT + CNT / 2) - 2 * (2 * CNT_GATE + CNT + 0.13))
    x_t5 = xl + 0.34 + 0.065
    x_tv = 9.5                         # t<k> down from Metal2
    for k in (4, 3, 2, 1, 0):
        y, w = sw_y[k], sw_w[k]
        # bo<k> / bn<k> join two gates inside the diffusion: no contact
        # wide rows: op / on and a<k> contacted at the foot, away from the t<k> line
        left = _pre_row(cell, xl, y, 'n', w, 0.13, ['t5', f't{k}'],
                    [f'a{k}', f'bo{k}', 'op'], ['', 't'], bare=(f'bo{k}',),
                    foot=('op', f'a{k}') if w > 0.5 else ())
        right = _pre_row(cell, mx(left.x1), y, 'n', w, 0.13, [f't{k}', 't5b'],
                     ['on', f'bn{k}', f'a{k}'], ['t', ''], bare=(f'bn{k}',),
                     foot=('on', f'a{k}') if w > 0.5 else ())
        ym = y + min(w / 2, PAD)
        # op / on strips onto their Metal2 risers
        slim(left.strips('op')[0], ym, 0.14)    # M1.d
        slim(right.strips('on')[0], ym, 0.14)
        # a<k> out to its riser on each side
        for row, xr in ((left, x_a[k]), (right, mx(x_a[k]))):
            xs = row.strips(f'a{k}')[0]
            hwire(cell, M2, min(xs, xr), max(xs, xr), ym)
            stack(xs, ym, 1, 2)
            vwire(cell, M1, xs, y - 0.1, y)            # M1.d
        # t<k>: Metal3 in from the outer edge, Metal2 to x_tv, Metal1 to the left
        # head; Metal3 over both risers to mx(x_tv), Metal1 back to the right head
        # (Metal1 over the op / on strips' ends would couple 3x more)
        yt = y + w + 0.33
        hwire(cell, M3, 0.3, 1.5, yt)
        stack(1.5, yt, 2, 3)
        hwire(cell, M2, 1.5, x_tv, yt)
        stack(x_tv, yt, 1, 2)
        stack(x_tv, yt, 2, 3)
        hwire(cell, M1, x_tv, left.gates_of(f't{k}')[0], yt)
        hwire(cell, M3, x_tv, mx(x_tv), yt)
        lean(mx(x_tv), yt, 1, 3)
        hwire(cell, M1, right.gates_of(f't{k}')[0], mx(x_tv), yt)
    # risers: Metal2 through the stack, Metal3 from the load links up
    y_m3 = ya + 0.7
    vwire(cell, M2, XP, sw_y[4], y_m3 + PAD)
    vwire(cell, M2, XN, y_on, y_m3 + PAD)
    for x in (XP, XN):
        rect(cell, V2, x - VIA / 2, y_m3 - VIA / 2, x + VIA / 2, y_m3 + VIA / 2)
        vwire(cell, M3, x, y_m3 - PAD, H)
    # t5 and t5b gate lines through all five rows, one head each
    for x in (x_t5, mx(x_t5)):
        rect(cell, GATPOLY, x - 0.065, sw_y[4] - GATE_EXT, x + 0.065, y_t5g)
        rect(cell, GATPOLY, x - 0.15, y_t5g - 0.15, x + 0.15, y_t5g + 0.15)
        rect(cell, CONT, x - 0.08, y_t5g - 0.08, x + 0.08, y_t5g + 0.08)
        rect(cell, M1, x - 0.13, y_t5g - 0.13, x + 0.13, y_t5g + 0.13)

    # ---- loads: rppd 0.5 x 14 um lying, quarter-turned ------------------------------
    # on's line upper, output end right (x = 15.29, 2.3 um from its riser); op's line
    # one pitch lower, output end left, 2.4 um further out than on's mirror image so
    # that op's link makes up for on's longer join over the pair (op, on within 1 %)
    res = pcell('rppd', w='0.5u', l='14u', b='0')
    x_body = 23.6 - 14.61              # on's line: mirror image of this
    x_opl = x_body - 2.4               # op's line
    for x0, y in ((x_opl, ya), (mx(x_body) - 14.0, yb)):
        cell.add(gdstk.Reference(res, (x0, y + 0.25), rotation=-math.pi / 2))
    xo_pad, xn_pad = x_opl - 0.28, mx(x_body - 0.28)
    xv_op, xv_on = x_opl + 14.28, mx(x_body + 14.28)
    # outputs: Metal2 up / down from each pad, Metal3 to its riser
    y_link = ya + 0.7                  # between the lines, clear of t5 / t5b
    stack(xo_pad, ya, 1, 2)
    vwire(cell, M2, xo_pad, ya, y_link + PAD)
    rect(cell, V2, xo_pad - VIA / 2, y_link - VIA / 2, xo_pad + VIA / 2, y_link + VIA / 2)
    hwire(cell, M3, xo_pad - PAD, XP + 0.1, y_link)
    stack(xn_pad, yb, 1, 2)
    vwire(cell, M2, xn_pad, y_link - PAD, yb)
    rect(cell, V2, xn_pad - VIA / 2, y_link - VIA / 2, xn_pad + VIA / 2, y_link + VIA / 2)
    hwire(cell, M3, XN - 0.1, xn_pad + PAD, y_link)
    # vdd ends straight up into the rail
    rect(cell, M1, xv_op - 0.15, ya, xv_op + 0.15, H - 0.2)
    rect(cell, M1, xv_on - 0.15, yb, xv_on + 0.15, H - 0.2)

    # ---- sign inverter, left of the op line under the on line ---------------------
    yi = y_t5g + 0.33                  # gate heads on the t5 line's level
    inv_n = Row(cell, 1.9, yi, 'n', 0.3, 0.13, ['t5'], ['vss', 't5b'], ['b'])
    inv_p = Row(cell, 3.4, yi, 'p', 0.6, 0.13, ['t5'], ['t5b', 'vdd'], ['b'])
    tap(cell, 'n', 4.7, yi, 5.2, yi + 0.6)
    # t5: Metal3 in from the edge, Metal1 through both gates to the left gate line
    y5 = y_t5g
    hwire(cell, M3, 0.3, 1.4, y5)
    lean(1.4, y5, 1, 3)
    hwire(cell, M1, 1.4, x_t5, y5)
    # t5b: drains joined, Metal2 down to the head line, Metal3 across the risers,
    # down onto the right gate line's head
    hwire(cell, M1, inv_n.sx[1], inv_p.sx[0], yi + 0.15)
    stack(3.05, yi + 0.15, 1, 2)
    vwire(cell, M2, 3.05, y_t5g - 0.1, yi + 0.15)
    hwire(cell, M2, 3.05, 9.6, y_t5g)
    stack(9.6, y_t5g, 2, 3)
    hwire(cell, M3, 9.6, 14.4, y_t5g)
    lean(14.4, y_t5g, 1, 3)
    hwire(cell, M1, mx(x_t5), 14.4, y_t5g)
    # vdd from on's load end; vss over Metal2 to the left spine
    y_vdd = yi + 0.9
    vwire(cell, M1, xv_on, y_vdd - 0.08, yb)
    hwire(cell, M1, xv_on - 0.08, 5.2, y_vdd)
    vwire(cell, M1, inv_p.sx[1], yi + 0.6, y_vdd)
    rect(cell, M1, 4.7, yi + 0.6, 5.2, y_vdd)
    stack(inv_n.sx[0], yi + 0.15, 1, 2)
    hwire(cell, M2, spine, inv_n.sx[0], yi + 0.15)
    vwire(cell, M2, spine, spine_top - 0.3, yi + 0.25)
    stack(spine, spine_top - 0.2, 1, 2)
    rect(cell, M1, inv_n.sx[0] - PAD, yi - 0.02, inv_n.sx[0] + PAD, yi + 0.295)   # M1.d

    rect(cell, BOUNDARY, 0, 0, 24.0, H)

    pins = {'sig': (M3, XP, 0.0), 'ref': (M3, XN, 0.0),
            'op': (M3, XP, H), 'on': (M3, XN, H),
            'nb': (M3, 22.5, y_nb),
            'vss': (M1, XC, 0.24), 'vdd': (M1, XC, H - 0.24)}
    for k in range(5):
        pins[f't{k}'] = (M3, 0.4, sw_y[k] + sw_w[k] + 0.33)
    pins['t5'] = (M3, 0.4, y5)
    return cell, pins


# ---- limiting stages 2 and 3 ----------------------------------------------------------
def _limiting_stage(name, pair_w, tail_w, tail_ng, leg_l):
    """A CML stage: NMOS pair (two fingers each, ABBA) over its tail (tail_ng fingers of
    L = 0.5 um), and two rppd loads folded once (legs of leg_l), lying over the pair
    with both ends next to it, mirror images about x = 12."""
    cell = gdstk.Cell(name)
    cx = WS / 2
    # tail: L = 0.5 um fingers of tail_w / tail_ng, vss and tp strips alternating, an
    # odd strip count so that the row is symmetric about x = 12
    tw, tl = tail_w / tail_ng, 0.5
    twidth = 2 * 0.34 + (tail_ng - 1) * 0.38 + tail_ng * tl
    yt = 1.2
    sd = ['vss' if k % 2 == 0 else 'tp' for k in range(tail_ng + 1)]
    tail = Row(cell, cx - twidth / 2, yt, 'n', tw, tl, ['nb'] * tail_ng, sd, ['t'] * tail_ng)
    for x in tail.strips('vss'):
        rect(cell, M1, x - M1_W / 2, RAIL - 0.05, x + M1_W / 2, yt + tw)
    ynb = yt + tw + 0.33
    hwire(cell, M1, tail.gx[0] - 0.13, XNB, ynb, 0.26)
    via(cell, XNB, ynb, 1, 3)
    rect(cell, M3, XNB - MIN_PAD / 2, ynb - MIN_PAD / 2, XNB + MIN_PAD / 2, ynb + MIN_PAD / 2)
    # pair: strips on | ip | tp | in | op | in | tp | ip | on (ABBA); ip heads below
    # (joined on Metal1 under the row), in heads above (joined on Metal1 over it)
    pw = pair_w / 2
    pwidth = 2 * 0.34 + 3 * 0.38 + 4 * 0.13
    yp = ynb + 0.13 + 0.18 + 0.345 + 0.25
    pair = Row(cell, cx - pwidth / 2, yp, 'n', pw, 0.13, ['ip', 'in', 'in', 'ip'],
               ['on', 'tp', 'op', 'tp', 'on'], ['b', 't', 't', 'b'])
    ya, yb = yp - 0.33, yp + pw + 0.33
    hwire(cell, M1, XP - 0.1 - 0.145, pair.gx[3] + 0.13, ya, 0.26)
    hwire(cell, M1, pair.gx[1] - 0.13, XN + 1.0 + 0.145, yb, 0.26)
    # ip: straight up on Metal3 from the bottom edge
    vwire(cell, M3, XP, 0, ya)
    via(cell, XP - 0.1, ya, 1, 3)
    # in: up on Metal3, then round the row's end to the heads above
    yj = yp - 0.55
    vwire(cell, M3, XN, 0, yj + 0.1)
    hwire(cell, M3, XN - 0.1, XN + 1.1, yj)
    vwire(cell, M3, XN + 1.0, yj - 0.1, yb)
    via(cell, XN + 1.0, yb, 1, 3)
    # tp: pair sources down to the tail's tp strips on Metal2
    ym = yt + tw / 2
    for x in tail.strips('tp'):
        via(cell, x, ym, 1, 2)
    hwire(cell, M2, tail.strips('tp')[0], tail.strips('tp')[-1], ym, MIN_PAD)
    ypm = yp + pw / 2
    for x in pair.strips('tp'):
        via(cell, x, ypm, 1, 2)
        vwire(cell, M2, x, ym, ypm)
    # loads: the PCell's U turned a quarter (op's counter-clockwise, on's its mirror),
    # legs along x away from the centre, ends at (xe, oy + 0.25) (output) and
    # (xe, oy + 0.93) (vdd), the SalBlock 0.2 um over the in heads' contacts
    res = pcell('rppd', w='0.5u', l=f'{leg_l:g}u', b='1')
    oy = yb + 1.0
    xe = {'op': cx - 1.42, 'on': cx + 1.42}
    cell.add(gdstk.Reference(res, (xe['op'] - 0.28, oy), rotation=math.pi / 2))
    cell.add(gdstk.Reference(res, (xe['on'] + 0.28, oy), rotation=math.pi / 2, x_reflection=True))
    height = oy + 1.38 + 0.2 + RAIL
    rails(cell, height)
    yout, yvdd = oy + 0.25, oy + 0.93
    for x in xe.values():
        rect(cell, M1, x - 0.15, yvdd, x + 0.15, height - RAIL + 0.05)     # vdd end
        via(cell, x, yout, 1, 2)
    # op: middle strip up on Metal2, over to its load, out on Metal3 at x = 11
    via(cell, pair.strips('op')[0], ypm, 1, 2)
    vwire(cell, M2, cx, ypm, yout)
    hwire(cell, M2, xe['op'], cx + 0.1, yout, 0.29)      # as tall as its via pads: no notch
    via(cell, XP, yout, 2, 3)
    vwire(cell, M3, XP, yout, height)
    # on: the two end strips lifted to Metal3 where they are (Metal2 pads 0.29 x 0.5, clear
    # of the tp pads beside them) and joined across the row, up at x = 13, over to its load
    for x in pair.strips('on'):
        via(cell, x, ypm, 1, 1)
        rect(cell, M2, x - 0.145, ypm - 0.25, x + 0.145, ypm + 0.25)
        rect(cell, V1, x - VIA / 2, ypm - VIA / 2, x + VIA / 2, ypm + VIA / 2)
        rect(cell, V2, x - VIA / 2, ypm - VIA / 2, x + VIA / 2, ypm + VIA / 2)
        rect(cell, M3, x - 0.145, ypm - 0.145, x + 0.145, ypm + 0.145)
    hwire(cell, M3, pair.strips('on')[0], pair.strips('on')[1], ypm, 0.29)
    vwire(cell, M3, XN, ypm, height)
    via(cell, XN, yout, 2, 3)
    hwire(cell, M2, XN - 0.1, xe['on'], yout, 0.29)
    pins = {'ip': (M3, XP, 0.1), 'in': (M3, XN, 0.1), 'op': (M3, XP, height - 0.1),
            'on': (M3, XN, height - 0.1), 'nb': (M3, XNB, ynb),
            'vdd': (M1, 1.0, height - RAIL / 2), 'vss': (M1, 1.0, RAIL / 2)}
    return cell, pins


def sampler_lim2():
    # 2 um pair in 2 fingers, 12 um / 0.5 um tail in 6, loads of two 8.635 um legs
    return _limiting_stage('sampler_lim2', 2.0, 12.0, 6, 8.635)


def sampler_lim3():
    # 3 um pair in 2 fingers, 24 um / 0.5 um tail in 12, loads of two 2.635 um legs
    return _limiting_stage('sampler_lim3', 3.0, 24.0, 12, 2.635)


# ---- StrongARM and SR latch: each mirrored about x = 12 (x side left, y side right) ----
WIDTH = 24.0
AXIS = 12.0
PITCH = 2 * CNT_GATE + CNT + 0.13       # gate pitch of a Row at l = 0.13
HEAD = 0.13                             # half size of a contact's Metal1 pad
PAD = VIA / 2 + VIA_ENC                 # half size of a via's landing pad
LONG = 0.25                             # half length of a lone pad (Mn.d area)
POLY = CNT / 2 + CNT_POLY               # half size of a poly contact's GatPoly pad
LV = 0.5                                # level pitch in the SR's gap (M2 track, M2 pad)


def _stack(cell, x, y, lo, hi):
    """Via stack lo..hi; a metal between the ends gets a pad 0.29 um tall and 0.5 um
    long (Mn.d), which fits between tracks 0.5 um apart (kit.via's 0.39 um does not)."""
    for k in range(lo, hi):
        via(cell, x, y, k, k + 1)
    for k in range(lo + 1, hi):
        rect(cell, METALS[k - 1], x - LONG, y - PAD, x + LONG, y + PAD)


def _pcont(cell, x, y, wide=False):
    """Contact on GatPoly with its poly pad and Metal1 pad; a lone pad under a via is
    0.39 um long (wide: M1.d)."""
    rect(cell, GATPOLY, x - POLY, y - POLY, x + POLY, y + POLY)
    rect(cell, CONT, x - CNT / 2, y - CNT / 2, x + CNT / 2, y + CNT / 2)
    if wide:
        rect(cell, M1, x - 0.195, y - PAD, x + 0.195, y + PAD)
    else:
        rect(cell, M1, x - HEAD, y - HEAD, x + HEAD, y + HEAD)


def _strip_to(cell, xs, y0, y1):
    """A source/drain strip's Metal1 carried on past its Activ."""
    rect(cell, M1, xs - M1_W / 2, y0, xs + M1_W / 2, y1)


def _rails(cell, height):
    """Supply rails and the cell outline."""
    rect(cell, M1, 0.35, 0.0, WIDTH - 0.35, 0.48)
    rect(cell, M1, 0.35, height - 0.48, WIDTH - 0.35, height)
    rect(cell, BOUNDARY, 0.0, 0.0, WIDTH, height)


def _tap(cell, kind, x0, y0, x1, y1, trim=0.0):
    """kit.tap, its contacts kept trim um clear of the box's ends (where another tap's
    contacts meet it)."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0 + CNT_ACT, y0 + CNT_ACT + trim, x1 - CNT_ACT, y1 - CNT_ACT - trim)
    rect(cell, M1, x0, y0, x1, y1)
    if kind == 'p':
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        rect(cell, NWELL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def _taps(cell, height, y_well, half):
    """Substrate tie under the vss rail, well tie under the vdd rail, and the sides of
    the block's guard: p-tap beside the NMOS, n-tap beside the PMOS (the two rows of
    the latch share gate columns, so no tap runs between them)."""
    w = 0.36
    tap(cell, 'p', 0.6, 0.06, WIDTH - 0.6, 0.06 + w)
    tap(cell, 'n', 0.6, height - 0.6, WIDTH - 0.6, height - 0.6 + w)
    for s in (-1, 1):
        x0, x1 = sorted((AXIS + s * half, AXIS + s * (half + w)))
        _tap(cell, 'p', x0, 0.06, x1, y_well - 0.44, trim=0.5)
        _tap(cell, 'n', x0, y_well + 0.24, x1, height - 0.24, trim=0.5)
    rect(cell, NWELL, AXIS - half - w - 0.24, y_well, AXIS + half + w + 0.24, height)


def _latch_row(cell, x, y, kind, w, gates, sd, exits, heads=None):
    """A Row whose strips keep Metal1 only over their contacts and on toward the side
    they leave by (exits, one letter a strip: u up, d down, b both, - neither): less
    facing Metal1 between neighbouring strips, so less coupling."""
    n = len(cell.polygons)
    row = Row(cell, x, y, kind, w, 0.13, gates, sd, heads or [''] * len(gates))
    strips = {(snap(xs - M1_W / 2), snap(y)) for xs in row.sx}
    for p in cell.polygons[n:]:
        (a, b), (c, d) = p.bounding_box()
        if (p.layer, p.datatype) == M1 and (snap(a), snap(b)) in strips and abs(d - b - w) < 1e-6:
            cell.remove(p)
    ny = max(1, int((w - 2 * CNT_ACT + CNT_SP + 1e-9) // (CNT + CNT_SP)))
    span = ny * CNT + (ny - 1) * CNT_SP
    c0 = y + (w - span) / 2 - M1_END
    c1 = y + (w + span) / 2 + M1_END
    for xs, e in zip(row.sx, exits):
        rect(cell, M1, xs - M1_W / 2, y if e in 'db' else c0, xs + M1_W / 2, y + w if e in 'ub' else c1)
    return row


def _half_row(cell, side, kind, w, y, d_first, gates, sd, exits):
    """A _row given from the axis outward on the right (side 1) and mirrored onto the
    left (side -1): d_first is the first strip's distance from the axis."""
    d_last = d_first + (len(sd) - 1) * PITCH
    if side > 0:
        return _latch_row(cell, AXIS + d_first - 0.15, y, kind, w, gates, sd, exits)
    return _latch_row(cell, AXIS - d_last - 0.15, y, kind, w, gates[::-1], sd[::-1], exits[::-1])


def sampler_sa():
    cell = gdstk.Cell('sampler_sa')
    L = 0.13
    pins = {}
    X = lambda s, d: AXIS + s * d                      # noqa: E731
    D_CK = 3.57                               # clock columns: tail gates and precharge contacts
    G_BAR = 0.5                               # space between the input bars (ip-in)

    # ---- vertical plan (um), bottom up: input gate bars by the vss rail, input pair with
    # the tail fingers beside it, tl bus over the pair, p/q buses, cross-coupled NMOS, gap
    # (cross links), cross-coupled PMOS and precharge.  The inputs reach their gates
    # below the pair; tl and ck stay above it and outside it ------------------------------
    y_lo = 0.48 + M1_SP + PAD                 # ip's gate bar, its contact clear of the rail
    y_hi = y_lo + 2 * POLY + G_BAR            # in's gate bar over it
    y_in = y_hi + POLY + 2 * POLY_SP + GATE_EXT   # input pair: in's bar passes under a dummy
    t_lo, t_hi = y_in + 0.27, y_in + 0.77     # tracks in the pair: p (Metal3), q (Metal2)
    y_tl = y_in + 1.0 + PCNT_ACT + CNT / 2     # tl bus, on the dummy gates' contacts
    y_pq = y_tl + M1_W + 0.5                  # p and q buses, well clear of the tl bus
    y_t = y_in + 1.0 - 1.5                    # tail, level with the pair's top
    y_tc = y_tl + M1_W / 2 + M1_SP + PAD      # tail gate contacts over the tl bus
    y_n = y_pq + 0.26                         # cross-coupled NMOS
    h_r = y_n + 1.0 + 0.33                    # y's cross link and both precharge links
    h_l = h_r + 0.39                          # x's cross link
    y_p = h_l + 0.33                          # cross-coupled PMOS, precharge
    y_pc = y_p + 0.5 + 0.33                   # precharge gate contacts
    height = y_p + 1.0 + PSD_GATE + 0.18 + 0.6   # n-tap 0.18 clear of the rows' pSD
    _rails(cell, height)
    _taps(cell, height, y_p - NW_ENC, D_CK + 0.615)

    # ---- input pair ABBA (ip outside, in inside) with a tl-tied dummy at each end and
    # one on the axis, so that each input has two gates beside a dummy; tl strips rise to
    # the tl bus, p/q strips keep to their contacts and leave by vias -------------------
    gates = ['tl', 'ip', 'ip', 'in', 'in', 'tl', 'in', 'in', 'ip', 'ip', 'tl']
    sd = ['tl', 'tl', 'p', 'tl', 'q', 'tl', 'tl', 'q', 'tl', 'p', 'tl', 'tl']
    inp = _latch_row(cell, AXIS - 2.955, y_in, 'n', 1.0, gates, sd, 'uu-u-uu-u-uu')
    g, sx = inp.gx, inp.sx
    for xs in inp.strips('tl'):
        _strip_to(cell, xs, y_in + 1.0, y_tl)
    for xg in inp.gates_of('tl'):            # dummy gates: contact in the tl bus
        rect(cell, GATPOLY, xg - L / 2, y_in + 1.0, xg + L / 2, y_tl)
        rect(cell, GATPOLY, xg - POLY, y_tl - POLY, xg + POLY, y_tl + POLY)
        rect(cell, CONT, xg - CNT / 2, y_tl - CNT / 2, xg + CNT / 2, y_tl + CNT / 2)
    # gate bars under the pair: ip's outer fingers down to a bar under in's, each fed
    # straight up from its pin (mirror images about the axis)
    for k, y in ((1, y_lo), (2, y_lo), (3, y_hi), (4, y_hi), (6, y_hi), (7, y_hi),
                 (8, y_lo), (9, y_lo)):
        rect(cell, GATPOLY, g[k] - L / 2, y, g[k] + L / 2, y_in)
    for a, b, y, xc in ((1, 9, y_lo, 11.0), (3, 7, y_hi, 13.0)):
        rect(cell, GATPOLY, g[a] - L / 2, y - POLY, g[b] + L / 2, y + POLY)
        rect(cell, GATPOLY, xc - POLY, y - POLY, xc + POLY, y + POLY)
        _pcont(cell, xc, y, wide=True)
        _stack(cell, xc, y, 1, 3)
        vwire(cell, M3, xc, 0.0, y)
    pins['ip'] = (M3, 11.0, 0.0)
    pins['in'] = (M3, 13.0, 0.0)

    # tail: one finger each side of the pair (drain inward), gate up past the tl bus
    for s in (-1, 1):
        xg = X(s, D_CK)
        sdt = ['vss', 'tl'] if s < 0 else ['tl', 'vss']
        tail = _latch_row(cell, xg - 0.405, y_t, 'n', 1.5, ['ck'], sdt, 'du' if s < 0 else 'ud')
        _strip_to(cell, tail.strips('vss')[0], 0.3, y_t)
        _strip_to(cell, tail.strips('tl')[0], y_t + 1.5, y_tl)
        rect(cell, GATPOLY, xg - L / 2, y_t + 1.5, xg + L / 2, y_tc)
        _pcont(cell, xg, y_tc, wide=True)
        _stack(cell, xg, y_tc, 1, 3)
    hwire(cell, M1, X(-1, D_CK) + 0.255 - M1_W / 2, X(1, D_CK) - 0.255 + M1_W / 2, y_tl)

    # p, q: p's drains joined on Metal3 (the long track, where it meets no Metal2),
    # q's on Metal2 above it, on to a second riser at the q bus's outer end (so that
    # both carry about the same wire); risers to the buses on Metal2
    y_v = y_pq - M1_W / 2 + PAD               # bus vias, their pads flush with the bus's foot
    x_q = X(1, 1.32) + M1_W / 2 + M1_SP + PAD  # clear of the outer NMOS source
    for xs in (sx[2], sx[9]):
        _stack(cell, xs, t_lo, 1, 3)
    hwire(cell, M3, sx[2] - PAD, sx[9] + PAD, t_lo)
    for xs in (sx[4], sx[7]):
        via(cell, xs, t_hi, 1, 2)
    hwire(cell, M2, sx[4] - PAD, x_q + MX_W / 2, t_hi)
    for xs, t in ((sx[2], t_lo), (sx[7], t_hi), (x_q, t_hi)):
        vwire(cell, M2, xs, t, y_v)
        via(cell, xs, y_v, 1, 2)

    # ---- the two halves, mirror images: cross-coupled NMOS under cross-coupled PMOS
    # on shared gate columns, precharge pair beside the PMOS -----------------------------
    for s in (-1, 1):
        own, other, src = ('x', 'y', 'p') if s < 0 else ('y', 'x', 'q')
        nmos = _half_row(cell, s, 'n', 1.0, y_n, 0.30, [other] * 2, [src, own, src], 'dud')
        pmos = _half_row(cell, s, 'p', 1.0, y_p, 0.30, [other] * 2, ['vdd', own, 'vdd'], 'ubu')
        pre = _half_row(cell, s, 'p', 0.5, y_p, 1.83, ['ck', 'ck'], [own, 'vdd', src], 'dud')
        for xg in nmos.gx:                     # gate columns through the gap
            rect(cell, GATPOLY, xg - L / 2, y_n + 1.0 + GATE_EXT, xg + L / 2, y_p - GATE_EXT)
        # source bus under the NMOS (short: it runs beside the tl bus); the precharge
        # source joins the outer NMOS source in the row
        for xs in nmos.strips(src):
            _strip_to(cell, xs, y_pq, y_n)
        hwire(cell, M1, min(X(s, 0.22), X(s, 1.87)), max(X(s, 0.22), X(s, 1.87)), y_pq)
        _strip_to(cell, X(s, 2.85), y_n + 0.5, y_p)
        hwire(cell, M1, min(X(s, 1.32), X(s, 2.85)) - M1_W / 2,
              max(X(s, 1.32), X(s, 2.85)) + M1_W / 2, y_n + 0.5)
        # drain column NMOS to PMOS; precharge drain down to the link on h_r
        _strip_to(cell, X(s, 0.81), y_n + 1.0, y_p)
        _strip_to(cell, X(s, 1.83), h_r, y_p)
        hwire(cell, M1, min(X(s, 0.81), X(s, 1.83)) - M1_W / 2,
              max(X(s, 0.81), X(s, 1.83)) + M1_W / 2, h_r)
        # supplies to the rail
        for row in (pmos, pre):
            for xs in row.strips('vdd'):
                _strip_to(cell, xs, row.y1, height - 0.5)
        # precharge gates: bar over the pair, contact outside it on the clock column
        rect(cell, GATPOLY, min(pre.gx) - L / 2, y_pc - POLY, max(pre.gx) + L / 2, y_pc + POLY)
        rect(cell, GATPOLY, min(X(s, D_CK), X(s, 2.595)), y_pc - POLY,
             max(X(s, D_CK), X(s, 2.595)), y_pc + POLY)
        _pcont(cell, X(s, D_CK), y_pc, wide=True)
        _stack(cell, X(s, D_CK), y_pc, 1, 3)
        # output: via stack at the PMOS drain's top, Metal3 to the cell's top edge
        xo = 11.0 if s < 0 else 13.0
        ys = y_p + 1.0 - PAD
        _stack(cell, X(s, 0.81), ys, 1, 3)
        rect(cell, M3, min(xo - MX_W / 2, X(s, 0.81) - PAD), ys - PAD,
             max(xo + MX_W / 2, X(s, 0.81) + PAD), ys + PAD)
        vwire(cell, M3, xo, ys, height)
        pins[own] = (M3, xo, height)

    # cross links: y on h_r onto the left gate bar, x on h_l onto the right gate bar
    # (the one crossing of the block; each of x and y crosses two gate columns of the
    # other; p and q each have two strip ends under the h_r line)
    x_r, x_l = X(1, 0.30), X(-1, 0.30)
    rect(cell, GATPOLY, x_r - POLY, h_l - POLY, X(1, 1.065) + L / 2, h_l + POLY)
    _pcont(cell, x_r, h_l)
    hwire(cell, M1, X(-1, 0.81) - M1_W / 2, x_r, h_l)
    rect(cell, GATPOLY, X(-1, 1.065) - L / 2, h_r - POLY, x_l + POLY, h_r + POLY)
    _pcont(cell, x_l, h_r)
    hwire(cell, M1, x_l, X(1, 0.81), h_r)

    # ---- clock: feed over the vdd rail, down the clock columns to the precharge
    # contacts and on to the tail's (no clock wire between the halves) -------------------
    y_feed = height - 0.33
    hwire(cell, M2, X(-1, D_CK) - PAD, 19.0 + PAD, y_feed)
    for xc in (X(-1, D_CK), X(1, D_CK), 19.0):
        via(cell, xc, y_feed, 2, 3)
    rect(cell, M3, 19.0 - PAD, y_feed - 0.3, 19.0 + PAD, y_feed + 0.3)
    for s in (-1, 1):
        vwire(cell, M3, X(s, D_CK), y_tc, y_feed)
    pins['ck'] = (M3, 19.0, y_feed)
    pins['vdd'] = (M1, 5.0, height - 0.24)
    pins['vss'] = (M1, 5.0, 0.24)
    return cell, pins


def sampler_sr():
    cell = gdstk.Cell('sampler_sr')
    L = 0.13
    pins = {}
    X = lambda s, d: AXIS + s * d                      # noqa: E731

    # ---- vertical plan (um): NMOS row, gap with three levels (a: qa's contacts and
    # track, b: xb/yb's, c: qb's and the drain jogs), PMOS row ---------------------------
    y_n = 1.135                               # NMOS; input contacts under it
    y_ic = y_n - 0.33
    lv_a = y_n + 0.8 + 0.25                   # qa (right) level
    lv_b = lv_a + LV                          # xb, yb level
    lv_c = lv_b + LV                          # qb (left) level and the drain jogs
    y_p = lv_c + 0.33                         # PMOS
    height = y_p + 1.2 + PSD_GATE + 0.18 + 0.6   # n-tap 0.18 clear of the rows' pSD
    _rails(cell, height)
    _taps(cell, height, y_p - NW_ENC, 6.6)
    y_s = y_p + 0.6                           # output via stack on the output NOR's drain
    y_qo = height - 0.3                       # q over the vdd rail
    y_m = y_p + 1.2 + 0.15                    # series-node bar over the output NOR
    y_g = y_p + 1.2 + 0.07 + 0.075            # qa's gate bar over the rows (right)

    for s in (-1, 1):
        right = s > 0
        inp, inv, cross, out, mid = (('y', 'yb', 'qa', 'qb', 'm2') if right else
                                     ('x', 'xb', 'qb', 'qa', 'm1'))
        # columns: inverter at 0.555; NOR and output-NOR NMOS share four columns with
        # the NOR's PMOS (cross input outside, own input inside); output-NOR PMOS (or
        # its dummy image) beyond, its qa pair next to the NOR's outer qa column
        n_inv = _half_row(cell, s, 'n', 0.6, y_n, 0.30, [inp], ['vss', inv], 'du')
        p_inv = _half_row(cell, s, 'p', 1.2, y_p, 0.30, [inp], ['vdd', inv], 'ud')
        if right:
            n4 = _half_row(cell, s, 'n', 0.8, y_n, 1.32, ['qa', 'yb', 'yb', 'qa'],
                           ['vss', 'qb', 'vss', 'q', 'vss'], 'dudud')
            p2 = _half_row(cell, s, 'p', 1.2, y_p, 3.87, ['qa', 'qa', 'yb', 'yb'],
                           ['m3', 'q', 'm3', 'vdd', 'm3'], 'udbud')
        else:                                  # xdn, a dummy in qa's place; xdp, dummies
            n4 = _half_row(cell, s, 'n', 0.8, y_n, 1.32, ['qb', 'xb', 'xb', 'xdum'],
                           ['vss', 'qa', 'vss', 'xdum', 'xdum'], 'dudbd')
            p2 = _half_row(cell, s, 'p', 1.2, y_p, 3.87, ['xdum2', 'xdum2', 'xb', 'xb'],
                           ['xdum2', 'xdum2', 'xdum2', 'vdd', 'xdum2'], 'ubbud')
        p1 = _half_row(cell, s, 'p', 0.8, y_p, 1.32, [cross, inv, inv, cross],
                       ['vdd', mid, out, mid, 'vdd'], 'uuduu')

        # supplies straight to the rails
        for row in (n_inv, n4):
            for xs in row.strips('vss'):
                _strip_to(cell, xs, 0.3, y_n)
        for row in (p_inv, p1, p2):
            for xs in row.strips('vdd'):
                _strip_to(cell, xs, row.y1, height - 0.5)

        # gate columns through the gap (the dummy's own gate at 3.105 stops at its row)
        for d in (0.555, 1.575, 2.085, 2.595) + ((3.105,) if right else ()):
            rect(cell, GATPOLY, X(s, d) - L / 2, y_n + 0.6, X(s, d) + L / 2, y_p)
        if not right:
            rect(cell, GATPOLY, X(s, 3.105) - L / 2, lv_c, X(s, 3.105) + L / 2, y_p)

        # input: contact under the inverter's drain, Metal3 from the bottom edge
        xi, xo = X(s, 0.81), (13.0 if right else 11.0)
        rect(cell, GATPOLY, X(s, 0.555) - L / 2, y_ic, X(s, 0.555) + L / 2, y_n)
        rect(cell, GATPOLY, min(X(s, 0.555), xi), y_ic - POLY, max(X(s, 0.555), xi), y_ic + POLY)
        _pcont(cell, xi, y_ic, wide=True)
        _stack(cell, xi, y_ic, 1, 3)
        rect(cell, M3, min(xo - MX_W / 2, xi - PAD), y_ic - PAD, max(xo + MX_W / 2, xi + PAD), y_ic + PAD)
        vwire(cell, M3, xo, 0.0, y_ic)
        pins[inp] = (M3, xo, 0.0)

        # inverter output: drain column, Metal3 track on level b to its gate bars (on
        # Metal3, between the qa and qb tracks on Metal2: less coupling to them)
        _strip_to(cell, xi, y_n + 0.6, y_p)
        for d0, d1, dc, y1 in ((2.085, 2.595, 2.34, lv_b + POLY), (5.145, 5.655, 5.40, y_p)):
            for d in (d0, d1):
                rect(cell, GATPOLY, X(s, d) - L / 2, lv_b, X(s, d) + L / 2, y1)
            rect(cell, GATPOLY, min(X(s, d0), X(s, d1)) - L / 2, lv_b - POLY,
                 max(X(s, d0), X(s, d1)) + L / 2, lv_b + POLY)
            _pcont(cell, X(s, dc), lv_b, wide=True)
            _stack(cell, X(s, dc), lv_b, 1, 3)
        hwire(cell, M3, min(xi, X(s, 5.40)) - PAD, max(xi, X(s, 5.40)) + PAD, lv_b)
        _stack(cell, xi, lv_b, 1, 3)

        # NOR output: NMOS drain up to level c, jog, PMOS drain down to it
        _strip_to(cell, X(s, 1.83), y_n + 0.8, lv_c)
        hwire(cell, M1, min(X(s, 1.83), X(s, 2.34)) - M1_W / 2, max(X(s, 1.83), X(s, 2.34)) + M1_W / 2, lv_c)
        _strip_to(cell, X(s, 2.34), lv_c, y_p)
        # PMOS series nodes: the NOR's over its row; the output NOR's over its row (two
        # strips) and on level a (the third, past the vdd strip)
        for d0, d1, row, y in ((1.83, 2.85, p1, y_p + 0.8 + 0.17), (3.87, 4.89, p2, y_m)):
            for d in (d0, d1):
                _strip_to(cell, X(s, d), row.y1, y + M1_W / 2)
            hwire(cell, M1, min(X(s, d0), X(s, d1)) - M1_W / 2, max(X(s, d0), X(s, d1)) + M1_W / 2, y)
        for d in (4.89, 5.91):
            _strip_to(cell, X(s, d), lv_a - M1_W / 2, y_p)
        hwire(cell, M1, min(X(s, 4.89), X(s, 5.91)) - M1_W / 2, max(X(s, 4.89), X(s, 5.91)) + M1_W / 2, lv_a)
        # output NOR's drain (or the dummy's) and its via stack; q over the vdd rail
        _strip_to(cell, X(s, 2.85), y_n + 0.8, lv_c)
        _strip_to(cell, X(s, 4.38), lv_c, y_p)
        _stack(cell, X(s, 4.38), y_s, 1, 3)
        vwire(cell, M3, X(s, 4.38), y_s, y_qo)
        if right:
            hwire(cell, M1, X(s, 2.85) - M1_W / 2, X(s, 4.38) + M1_W / 2, lv_c)
            hwire(cell, M3, AXIS - MX_W / 2, X(s, 4.38) + MX_W / 2, y_qo)
            rect(cell, M3, AXIS - MX_W / 2, y_qo, AXIS + MX_W / 2, height)
            pins['q'] = (M3, AXIS, height)
            # output NOR's qa pair onto the NOR's outer qa column, over the rows
            rect(cell, GATPOLY, X(s, 3.105) - L / 2, y_p + 0.8, X(s, 3.105) + L / 2, y_g + 0.075)
            rect(cell, GATPOLY, X(s, 3.105) - L / 2, y_g - 0.075, X(s, 4.635) + L / 2, y_g + 0.075)
        else:
            hwire(cell, M3, X(s, 4.38) - MX_W / 2, AXIS - 0.4, y_qo)
            _strip_to(cell, X(s, 4.38), y_p + 1.2, y_m + M1_W / 2)
            # dummy gates: xdn's neighbour tied under the row, xdp's pair onto xdum2
            rect(cell, GATPOLY, X(s, 3.105) - L / 2, y_ic, X(s, 3.105) + L / 2, y_n)
            _pcont(cell, X(s, 3.105), y_ic)
            for d in (2.85, 3.36):
                _strip_to(cell, X(s, d), y_ic - HEAD, y_n)
            hwire(cell, M1, X(s, 3.36) - M1_W / 2, X(s, 2.85) + M1_W / 2, y_ic, w=2 * HEAD)
            for d in (4.125, 4.635):
                rect(cell, GATPOLY, X(s, d) - L / 2, lv_c - POLY, X(s, d) + L / 2, y_p)
            rect(cell, GATPOLY, X(s, 4.635) - L / 2, lv_c - POLY, X(s, 4.125) + L / 2, lv_c + POLY)
            _pcont(cell, X(s, 4.38), lv_c)

    # cross input contacts: qa's on level a (right), qb's on level c (left); each a
    # Metal2 track from the other side's NOR output
    for s, lv in ((1, lv_a), (-1, lv_c)):
        for dg, dc in ((1.575, 1.32), (3.105, 3.36)):
            rect(cell, GATPOLY, min(X(s, dg), X(s, dc)), lv - POLY, max(X(s, dg), X(s, dc)), lv + POLY)
            _pcont(cell, X(s, dc), lv, wide=True)
            via(cell, X(s, dc), lv, 1, 2)
        hwire(cell, M2, min(X(-s, 1.83), X(s, 3.36)) - PAD, max(X(-s, 1.83), X(s, 3.36)) + PAD, lv)
        via(cell, X(-s, 1.83), lv, 1, 2)
    pins['vdd'] = (M1, 5.0, height - 0.24)
    pins['vss'] = (M1, 2.0, 0.24)
    return cell, pins


# ---- one slicer and the group ----------------------------------------------------------
GAP = 1.0          # between stage cells: their rails 1 um apart
XVSS, XVDD = 0.9, 2.0    # Metal4 supply straps over the column's outer edge, 0.3 um apart
XCK, XQ = 19.0, 12.0     # clock (Metal4) and output (Metal3) tracks


def _top(pins):
    """A stage cell's height: the top of its vdd rail."""
    return pins['vdd'][2] + RAIL / 2


def _at(pins, port, dy):
    layer, x, y = pins[port]
    return layer, x, y + dy


def sampler_slice():
    """pre, lim2, lim3, sa and sr stacked 1 um apart; the chain joined on Metal3 across
    the gaps, the supplies on Metal4 straps with a via stack on every rail, nb on a
    Metal4 line at x = 22.5, the clock on Metal4 at x = 19 from the top edge."""
    cell = gdstk.Cell('sampler_slice')
    stages = [sampler_pre(), sampler_lim2(), sampler_lim3(), sampler_sa(), sampler_sr()]
    y, placed = 0.0, []
    for sub, pins in stages:
        cell.add(gdstk.Reference(sub, (0, y)))
        placed.append((y, pins))
        y += _top(pins) + GAP
    height = y - GAP
    # chain across the gaps: pre -> lim2 -> lim3 -> sa (p/n) -> sr (x/y)
    outs = [('op', 'on'), ('op', 'on'), ('op', 'on'), ('x', 'y')]
    ins = [('ip', 'in'), ('ip', 'in'), ('ip', 'in'), ('x', 'y')]
    for k in range(4):
        y0, p0 = placed[k]
        y1, p1 = placed[k + 1]
        for o, i in zip(outs[k], ins[k]):
            _, xo, yo = _at(p0, o, y0)
            _, xi, yi = _at(p1, i, y1)
            assert abs(xo - xi) < 1e-6, (k, o, i)
            vwire(cell, M3, xo, yo, yi)
    # supplies: a via stack on each rail to the straps
    for y0, pins in placed:
        for net, xs in (('vss', XVSS), ('vdd', XVDD)):
            _, _, yr = _at(pins, net, y0)
            via(cell, xs, yr, 1, 4)
    vwire(cell, M4, XVSS, 0, height, 0.8)
    vwire(cell, M4, XVDD, 0, height, 0.8)
    # nb: a via from each stage's Metal3 pin to the Metal4 line
    ys = []
    for y0, pins in placed:
        if 'nb' in pins:
            _, x, yn = _at(pins, 'nb', y0)
            via(cell, x, yn, 3, 4)
            ys.append(yn)
    vwire(cell, M4, XNB, min(ys) - 0.2, max(ys) + 0.2)
    # clock: from the top edge down to the sa's pin
    ysa, psa = placed[3]
    _, xc, yc = _at(psa, 'ck', ysa)
    via(cell, xc, yc, 3, 4)
    vwire(cell, M4, xc, yc, height)
    # output: the sr's q straight up to the top edge (the group's edge adds the rest)
    ysr, psr = placed[4]
    _, xq, yq = _at(psr, 'q', ysr)
    pre = placed[0][1]
    pins = {'sig': pre['sig'], 'ref': pre['ref'], 'ck': (M4, xc, height - 0.1),
            'q': (M3, xq, yq), 'nb': (M4, XNB, ys[0]), 'height': height,
            'vss': (M4, XVSS, 0.5), 'vdd': (M4, XVDD, 0.5)}
    for b in range(6):
        pins[f't{b}'] = pre[f't{b}']
    pins['gaps'] = [placed[k][0] + _top(placed[k][1]) + GAP / 2 for k in range(4)]
    return cell, pins


def samplers():
    """The group: data column on the left, edge column mirrored on the right, bias
    between.  Inputs and cal arrive on the bottom edge at the centre, clocks and
    outputs leave on the top edge, trims on the side edges."""
    top = gdstk.Cell('samplers')
    sl, sp = sampler_slice()
    mx, mp = sampler_mux()
    bi, bp = sampler_bias()
    (bx0, _), (bx1, _) = bi.bounding_box()
    wb = bx1 - bx0
    width = 2 * WS + wb + 2.0
    xc = width / 2
    ymux = 0.0
    ysl = _top(mp) + GAP

    def mirror(x):
        return width - x

    # columns: the edge column is the data column mirrored about the centre line
    top.add(gdstk.Reference(mx, (0, ymux)))
    top.add(gdstk.Reference(mx, (width, ymux), rotation=3.141592653589793, x_reflection=True))
    top.add(gdstk.Reference(sl, (0, ysl)))
    top.add(gdstk.Reference(sl, (width, ysl), rotation=3.141592653589793, x_reflection=True))
    height = ysl + sp['height']
    # mux -> pre across the gap, both columns
    for o, i in (('sig', 'sig'), ('ref', 'ref')):
        _, x, yo = _at(mp, o, ymux)
        _, _, yi = _at(sp, i, ysl)
        for xx in (x, mirror(x)):
            vwire(top, M3, xx, yo, yi)
    # bias in the centre, its nb line level with the gap between lim2 and lim3
    ynb = ysl + sp['gaps'][1]
    yb = ynb - bp['nb'][2]
    xb = xc - wb / 2 - bx0
    top.add(gdstk.Reference(bi, (xb, yb)))
    for side, xs in (('nb', XNB), ('nb_right', mirror(XNB))):
        _, x, y = _at(bp, side, yb)
        hwire(top, M3, min(x + xb, xs) - 0.1, max(x + xb, xs) + 0.1, y)
        via(top, xs, y, 3, 4)
    for xs in (XNB, mirror(XNB)):
        vwire(top, M4, xs, ysl + sp['nb'][2], ynb + 0.2)
    # supplies: Metal5 buses along the bottom (vss) and top (vdd) edges join both
    # columns' straps and the bias cell (its rails reached on Metal3 just outside it,
    # clear of its MIM on Metal5)
    yvss, yvdd = -4.2, height + 1.2
    hwire(top, M5, XVSS - 0.4, mirror(XVSS) + 0.4, yvss, 0.8)
    hwire(top, M5, XVDD - 0.4, mirror(XVDD) + 0.4, yvdd, 0.8)
    for x in (XVSS, mirror(XVSS)):
        vwire(top, M4, x, yvss - 0.4, ysl, 0.8)
        via(top, x, yvss, 4, 5, 2, 2)
    for x in (XVDD, mirror(XVDD)):
        vwire(top, M4, x, ymux, yvdd + 0.4, 0.8)
        via(top, x, yvdd, 4, 5, 2, 2)
    # the muxes' rails to the straps (the columns' own straps start above them)
    for x, xv in ((XVSS, XVDD), (mirror(XVSS), mirror(XVDD))):
        _, _, yr = _at(mp, 'vss', ymux)
        via(top, x, yr, 1, 4)
        _, _, yr = _at(mp, 'vdd', ymux)
        via(top, xv, yr, 1, 4)
    for net, xv, y1 in (('vss', xc - wb / 2 - 0.5, yvss), ('vdd', xc + wb / 2 + 0.5, yvdd)):
        _, _, by = _at(bp, net, yb)
        edge = xc - wb / 2 + 0.3 if net == 'vss' else xc + wb / 2 - 0.3
        hwire(top, M1, min(xv, edge) - 0.2, max(xv, edge) + 0.2, by, RAIL)
        via(top, xv, by, 1, 3)
        vwire(top, M3, xv, min(by, y1), max(by, y1))
        via(top, xv, y1, 3, 5)
    # en: up the centre to the top edge
    _, ex, ey = _at(bp, 'en', yb)
    vwire(top, M3, xb + ex, ey, yvdd + 1.0)
    label(top, M3, 'en', xb + ex, yvdd + 0.9)
    # inputs: Metal4 buses under the columns, equal branches to both muxes
    for net, yy in (('inp', -1.0), ('vref', -2.0)):
        _, x, y = _at(mp, net, ymux)
        for xx in (x, mirror(x)):
            vwire(top, M3, xx, yy, y)
            via(top, xx, yy, 3, 4)
        hwire(top, M4, x, mirror(x), yy)
        label(top, M4, net, xc, yy)
    _, x, y = _at(mp, 'cal', ymux)
    for xx in (x, mirror(x)):
        vwire(top, M3, xx, -3.0, y)
        via(top, xx, -3.0, 2, 3)
    hwire(top, M2, x, mirror(x), -3.0)
    label(top, M2, 'cal', xc, -3.0)
    # clocks and outputs to the top edge; trims on the side edges
    for name, xx in (('ckd', XCK), ('cke', mirror(XCK))):
        vwire(top, M4, xx, ysl + sp['height'] - 0.2, yvdd + 1.0)
        label(top, M4, name, xx, yvdd + 0.9)
    _, xq, yq = sp['q']
    for name, xx in (('qd', xq), ('qe', mirror(xq))):
        vwire(top, M3, xx, ysl + yq, yvdd + 1.0)
        label(top, M3, name, xx, yvdd + 0.9)
    for b in range(6):
        _, x, y = sp[f't{b}']
        label(top, M3, f'trimd{b}', x + 0.15, ysl + y)
        label(top, M3, f'trime{b}', mirror(x) - 0.15, ysl + y)
    label(top, M5, 'vss', xc, yvss)
    label(top, M5, 'vdd', xc, yvdd)
    _, _, yr = _at(mp, 'vss', ymux)
    top.add(gdstk.Label('vss', (5.0, yr), layer=SUBSTRATE_LABEL[0], texttype=SUBSTRATE_LABEL[1]))
    rect(top, BOUNDARY, 0, yvss - 0.6, width, yvdd + 1.0)
    return top


def labelled(cell, pins, name=None):
    """A top cell over one sub-cell with a label on each port, for checks of that
    sub-cell alone."""
    top = gdstk.Cell(name or cell.name + '_top')
    top.add(gdstk.Reference(cell))
    for port, (layer, x, y) in pins.items():
        # text only: a pin point may lie on the cell's edge, where a pin box would not
        # be enclosed by its metal (Pin.f)
        top.add(gdstk.Label(port.split('_')[0], (x, y), layer=layer[0], texttype=LABEL))
    if 'vss' in pins:
        _, x, y = pins['vss']
        top.add(gdstk.Label('vss', (x, y), layer=SUBSTRATE_LABEL[0], texttype=SUBSTRATE_LABEL[1]))
    return top


def write(cells, path):
    lib = gdstk.Library('samplers', unit=1e-6, precision=1e-9)
    lib.add(*cells)
    lib.add(*{c.name: c for top in cells for c in top.dependencies(True)}.values())
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    lib.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--cell', help='write one sub-cell alone, labelled, named as the sub-cell')
    parser.add_argument('--out', default='build/layout/samplers.gds')
    args = parser.parse_args()
    makers = ('sampler_mux', 'sampler_bias', 'sampler_pre', 'sampler_lim2', 'sampler_lim3',
              'sampler_sa', 'sampler_sr', 'sampler_slice')
    if args.cell:
        if args.cell not in makers:
            parser.error(f'no sub-cell {args.cell}; one of {", ".join(makers)}')
        cell, pins = globals()[args.cell]()
        cell.name = args.cell + '_body'
        pins = {k: v for k, v in pins.items() if isinstance(v, tuple) and len(v) == 3}
        write([labelled(cell, pins, args.cell)], args.out)
        return
    write([samplers()], args.out)


if __name__ == '__main__':
    main()
