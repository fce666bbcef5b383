"""IHP SG13G2 layers, the rules the drawing keeps, and the few shapes the sampler
layout is drawn from: a transistor row, contacts and vias, taps, wires, and the kit's
own resistor and MIM PCells (through KLayout's Python module).

Units are um.  Every coordinate is snapped to the kit's 5 nm grid.  The rule values
below are the kit's (SG13G2 layout rules, sections 5.5 to 5.20, as the KLayout deck
checks them); where two apply the larger is kept, so that one number serves."""

import os
import sys
import tempfile

import gdstk

# ---- layers (GDS number, datatype) -------------------------------------------------
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
TM1, TV1 = (126, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN, LABEL = 2, 25            # datatypes of a metal's pin shape and its net label
SUBSTRATE_LABEL = (40, 25)    # a label here names the substrate's net
BOUNDARY = (189, 4)           # prBoundary: the block's outline

# ---- rules (um) ----------------------------------------------------------------------
GRID = 0.005
CNT = 0.16          # contact size (Cnt.a)
CNT_SP = 0.20       # contact space in arrays (Cnt.b1; Cnt.b is 0.18)
CNT_ACT = 0.07      # Activ enclosure of a contact (Cnt.c)
CNT_GATE = 0.11     # contact on Activ to gate (Cnt.f)
CNT_POLY = 0.07     # GatPoly enclosure of a contact (Cnt.d)
PCNT_ACT = 0.14     # contact on GatPoly to Activ (Cnt.e)
M1_END = 0.05       # Metal1 end-of-line enclosure of a contact (M1.c1)
GATE_EXT = 0.18     # gate past Activ (Gat.c)
POLY_SP = 0.18      # GatPoly space (Gat.b)
ACT_SP = 0.21       # Activ space (Act.b)
M1_W, M1_SP = 0.16, 0.18
MX_W, MX_SP = 0.20, 0.21   # Metal2..5
WIDE_SP = 0.24      # space beside a line wider than 0.39 um (Mn.e)
VIA = 0.19          # via size (Vn.a)
VIA_SP = 0.29       # via space in arrays (V1.b1; Vn.b is 0.22)
VIA_ENC = 0.05      # metal enclosure of a via on every side (covers the end-of-line rule)
MIN_PAD = 0.39      # a lone via pad's side: 0.152 um2, over the least metal area (Mn.d)
NW_ENC = 0.31       # NWell enclosure of P+Activ (NW.c) and space to N+Activ (NW.d)
PSD_ENC = 0.18      # pSD enclosure of P+Activ in NWell (pSD.c) and space to N+Activ (pSD.d)
NW_SP = 0.62        # NWell space (NW.b)
PSD_GATE = 0.30     # pSD enclosure of a PMOS gate (pSD.i)


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a layer, corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(cell, layer, x0, x1, y, w=None):
    """A horizontal wire centred on y."""
    w = w or (M1_W if layer == M1 else MX_W)
    rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def vwire(cell, layer, x, y0, y1, w=None):
    """A vertical wire centred on x."""
    w = w or (M1_W if layer == M1 else MX_W)
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def via(cell, x, y, lo, hi, nx=1, ny=1):
    """A via stack centred on (x, y) from metal lo to metal hi (indices 1..5), nx by ny
    cuts in each layer, with a pad on every metal between."""
    span_x = nx * VIA + (nx - 1) * VIA_SP
    span_y = ny * VIA + (ny - 1) * VIA_SP
    for k in range(lo, hi):
        for i in range(nx):
            for j in range(ny):
                cx = x - span_x / 2 + VIA / 2 + i * (VIA + VIA_SP)
                cy = y - span_y / 2 + VIA / 2 + j * (VIA + VIA_SP)
                rect(cell, VIAS[k - 1], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
    # pads; a pad between two vias, which no wire meets, has at least the metal's
    # least area (0.144 um2, Mn.d)
    for k in range(lo, hi + 1):
        px = span_x + 2 * VIA_ENC
        py = span_y + 2 * VIA_ENC
        if lo < k < hi:
            px, py = max(px, MIN_PAD), max(py, MIN_PAD)
        rect(cell, METALS[k - 1], x - px / 2, y - py / 2, x + px / 2, y + py / 2)


def contacts(cell, x0, y0, x1, y1):
    """As many contacts as fit in the box (its edges are the contacts' outer edges)."""
    nx = max(1, int((x1 - x0 + CNT_SP + 1e-9) // (CNT + CNT_SP)))
    ny = max(1, int((y1 - y0 + CNT_SP + 1e-9) // (CNT + CNT_SP)))
    sx = nx * CNT + (nx - 1) * CNT_SP
    sy = ny * CNT + (ny - 1) * CNT_SP
    bx, by = (x0 + x1 - sx) / 2, (y0 + y1 - sy) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(bx + i * (CNT + CNT_SP)), snap(by + j * (CNT + CNT_SP))
            rect(cell, CONT, cx, cy, cx + CNT, cy + CNT)


class Row:
    """A row of gates over one Activ strip: the geometry of a multi-finger transistor
    group, drawn here rather than by the kit's PCell so that two devices can share one
    diffusion (interdigitated pairs, dummies at the ends).

    gates: one entry a finger, the gate's net; sd: the nets of the len(gates) + 1
    source/drain strips.  Each gate gets a contact head above ('t') or below ('b') the
    Activ, or none (''), from heads.  x, y: lower-left corner of the Activ."""

    def __init__(self, cell, x, y, kind, w, l, gates, sd, heads):
        assert len(sd) == len(gates) + 1 and len(heads) == len(gates)
        self.kind, self.w, self.l, self.y0, self.y1 = kind, w, l, y, y + w
        end = CNT_ACT + CNT + CNT_GATE            # an end strip's width
        mid = 2 * CNT_GATE + CNT                  # a strip between two gates
        self.gx, self.sx = [], []                 # gate centres, strip centres
        xc = x + CNT_ACT + CNT / 2
        for k in range(len(gates)):
            self.sx.append(xc)
            g0 = xc + CNT / 2 + CNT_GATE
            self.gx.append(g0 + l / 2)
            xc = g0 + l + CNT_GATE + CNT / 2
        self.sx.append(xc)
        self.x0, self.x1 = x, xc + CNT / 2 + CNT_ACT
        self.gates, self.sd = gates, sd
        rect(cell, ACTIV, self.x0, y, self.x1, y + w)
        # source/drain strips: contacts over the finger, Metal1 over them
        for xs in self.sx:
            contacts(cell, xs - CNT / 2, y + CNT_ACT, xs + CNT / 2, y + w - CNT_ACT)
            rect(cell, M1, xs - M1_W / 2, y, xs + M1_W / 2, y + w)
        # gates, with a contact head 0.25 um clear of the Activ (its Metal1 pad stays
        # 0.2 um from the strips' ends)
        self.head_y = {}
        for xg, head in zip(self.gx, heads):
            top = y + w + GATE_EXT
            bot = y - GATE_EXT
            if head == 't':
                c0 = y + w + 0.25
                top = c0 + CNT + CNT_POLY
                self._head(cell, xg, c0)
                self.head_y[xg] = c0 + CNT / 2
            elif head == 'b':
                c0 = y - 0.25 - CNT
                bot = c0 - CNT_POLY
                self._head(cell, xg, c0)
                self.head_y[xg] = c0 + CNT / 2
            rect(cell, GATPOLY, xg - l / 2, bot, xg + l / 2, top)
        if kind == 'p':
            rect(cell, PSD, self.x0 - PSD_ENC, y - PSD_GATE, self.x1 + PSD_ENC, y + w + PSD_GATE)
            rect(cell, NWELL, self.x0 - NW_ENC, y - NW_ENC, self.x1 + NW_ENC, y + w + NW_ENC)

    def _head(self, cell, xg, c0):
        hw = max(self.l, CNT + 2 * CNT_POLY)
        rect(cell, GATPOLY, xg - hw / 2, c0 - CNT_POLY, xg + hw / 2, c0 + CNT + CNT_POLY)
        rect(cell, CONT, xg - CNT / 2, c0, xg + CNT / 2, c0 + CNT)
        rect(cell, M1, xg - CNT / 2 - M1_END, c0 - M1_END, xg + CNT / 2 + M1_END, c0 + CNT + M1_END)

    def strips(self, net):
        return [x for x, n in zip(self.sx, self.sd) if n == net]

    def gates_of(self, net):
        return [x for x, n in zip(self.gx, self.gates) if n == net]


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (kind 'p': P+ in pSD) or well (kind 'n': N+ in NWell) tie over the
    box, contacts along it and Metal1 over them."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0 + CNT_ACT, y0 + CNT_ACT, x1 - CNT_ACT, y1 - CNT_ACT)
    rect(cell, M1, x0, y0, x1, y1)
    if kind == 'p':
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        rect(cell, NWELL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def ring(cell, kind, x0, y0, x1, y1, w=0.36):
    """A guard ring of ties whose outer edge is the box."""
    tap(cell, kind, x0, y0, x1, y0 + w)
    tap(cell, kind, x0, y1 - w, x1, y1)
    tap(cell, kind, x0, y0 + w, x0 + w, y1 - w)
    tap(cell, kind, x1 - w, y0 + w, x1, y1 - w)


def label(cell, layer, text, x, y, w=0.2):
    """A port: a pin shape and the net's label on a metal, at (x, y)."""
    rect(cell, (layer[0], PIN), x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


# ---- the kit's PCells ----------------------------------------------------------------
_KLAYOUT = None


def _klayout():
    global _KLAYOUT
    if _KLAYOUT is None:
        base = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
        sys.path[:0] = [base, os.path.join(base, 'pycell4klayout-api/source/python')]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
        layout = pya.Layout()
        layout.technology_name = 'sg13g2'
        _KLAYOUT = (pya, layout)
    return _KLAYOUT


_PCELLS = {}


def pcell(name, **params):
    """One of the kit's PCells (library SG13_dev) as a gdstk cell, parameters as the kit
    takes them ('0.5u')."""
    key = name + '_' + '_'.join(f'{k}{v}' for k, v in sorted(params.items()))
    key = key.replace('.', 'p')
    if key not in _PCELLS:
        pya, layout = _klayout()
        made = layout.create_cell(name, 'SG13_dev', params)
        keep = layout.create_cell(key)
        keep.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
        keep.flatten(True)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'pcell.gds')
            options = pya.SaveLayoutOptions()
            options.add_cell(keep.cell_index())
            layout.write(path, options)
            lib = gdstk.read_gds(path)
        cell = next(c for c in lib.cells if c.name == key)
        # mask layers only: the PCell's texts, heat markers and pin shapes go
        cell.filter([(63, 0), (51, 0), (52, 0), (8, 2), (5, 2), (31, 2)], remove=True)
        cell.remove(*cell.labels)
        _PCELLS[key] = cell
    return _PCELLS[key]


def bbox(cell, layer):
    """The extent of a cell's shapes on one layer: (x0, y0, x1, y1)."""
    polys = [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)
