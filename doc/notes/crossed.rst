Crossed corners
===============

The locked corners pair slow devices with heat and fast devices with cold, and move
the resistors, capacitors and supply with the devices.  Inside the specification's
ranges (1.2 V +-5 %, -40 to 125 C) four other pairings can hurt a block, and we run
them outside CI with ``make crossed``:

=============  =======  ===============  ======  =======
crossing       devices  res / cap / hbt  supply  temp
=============  =======  ===============  ======  =======
slow_cold      ss       wcs              1.14 V  -40 C
fast_hot_lowv  ff       bcs              1.14 V  125 C
ss_bcs         ss       bcs              1.14 V  125 C
ff_wcs         ff       wcs              1.26 V  -40 C
=============  =======  ===============  ======  =======

VDDQ equals VDD at each crossing.  The table is ``benches/crossed_corners.toml``, with
the keys of the locked corner table; ``blams.spice`` reads it only for names that are
not locked, so a bench takes a crossing as ``--corner NAME``.  The IP holds no HBT.

Running
-------

``make crossed`` runs ``benches/crossed.py``: the five block benches (sampler, pi,
serdes, pad, vref) once at each crossing, each as its own process, with its run
folders under ``build/runs/crossed/CROSSING/BENCH`` and at most two ngspice at once.
It prints one line a figure (bench, crossing, value, bound, pass or miss) and a line
a run with its CPU (the bench and its ngspice).  A bench that exits non-zero, prints
a line that is neither a figure nor a comment, or leaves out a bounded figure is a
FAIL, and the target exits 1 on any FAIL or miss.  The bounds are the specification's
rows, held at every crossing although the rows name slow (dead zone 30 ps, aperture
skew 15 ps, INL 15 deg, 64 monotonic codes), and the plan's block budgets (C2Q0 250 ps,
C2Q0/tau 14, trim LSB 4 mV, relative INL 4 deg, duty error 1.6 %, interpolator swing
300 mV, pad node 500 fF, termination 60 ohm and driver 40 ohm +-15 %, pad edges 60 to
150 ps, predriver skew 15 ps, termination off-leakage 1 uA, retiming margin 200 ps,
settling 200 ns).

Results
-------

One ``make crossed`` on 2026-12-20, schematic, ngspice 45, every bench at every
crossing, 1220 CPU s in all: 129 figures pass, 15 miss, no run failed.

============= ======= ======================================================= ==========================
crossing      bench   figures                                                 result
============= ======= ======================================================= ==========================
slow_cold     sampler dead zone 48.2 ps, C2Q0/tau 1.54, skew 0.29 ps,         miss: dead zone, C2Q0/tau
                      C2Q0 133 ps, trim LSB 1.88 mV
fast_hot_lowv sampler dead zone 64.5 ps, C2Q0/tau 2.87, skew 0.10 ps,         miss: dead zone, C2Q0/tau
                      C2Q0 76 ps, trim LSB 3.12 mV
ss_bcs        sampler dead zone 67.9 ps, C2Q0/tau 2.08, skew 0.05 ps,         miss: dead zone, C2Q0/tau
                      C2Q0 114 ps, trim LSB 2.34 mV
ff_wcs        sampler dead zone 40.8 ps, C2Q0/tau 2.69, skew 0.10 ps,         miss: dead zone, C2Q0/tau
                      C2Q0 66 ps, trim LSB 2.92 mV
slow_cold     pi      INL 7.94 deg, rel. INL 0.60, 0 of 64 non-monotonic,     pass
                      duty 0.47 %, swing 323 mV, settle 60 ns
fast_hot_lowv pi      INL 3.19 deg, rel. INL 0.15, 0 non-monotonic,           pass
                      duty 0.37 %, swing 342 mV, settle 12 ns
ss_bcs        pi      INL 5.15 deg, rel. INL 0.18, 0 non-monotonic,           pass
                      duty 0.48 %, swing 315 mV, settle 24 ns
ff_wcs        pi      INL 3.01 deg, rel. INL 0.18, 0 non-monotonic,           pass
                      duty 0.64 %, swing 411 mV, settle 27 ns
slow_cold     serdes  TX 0/96, RX 0/128 errors, retiming 369 / 456 ps,        pass
                      flop to flop 276 / 186 ps
fast_hot_lowv serdes  0/96, 0/128, retiming 395 / 478 ps, flop 398 / 135 ps   pass
ss_bcs        serdes  0/96, 0/128, retiming 372 / 455 ps, flop 272 / 194 ps   pass
ff_wcs        serdes  0/96, 0/128, retiming 397 / 483 ps, flop 437 / 107 ps   pass
slow_cold     pad     cap 472 fF, term 64.6 ohm, driver 43.5 / 42.0 ohm,      miss: predriver skew
                      edges 104 / 119 ps, predriver skew 52.2 ps
fast_hot_lowv pad     cap 483 fF, term 54.1 ohm, driver 36.4 / 37.7 ohm,      miss: skew, off-leakage
                      edges 74 / 85 ps, skew 23.4 ps, term off 5.7 uA
ss_bcs        pad     cap 490 fF, term 57.0 ohm, driver 38.8 / 39.2 ohm,      pass
                      edges 96 / 106 ps, skew 0.9 ps
ff_wcs        pad     cap 467 fF, term 61.8 ohm, driver 41.1 / 40.4 ohm,      pass
                      edges 79 / 85 ps, skew 4.1 ps
slow_cold     vref    settles in 188 ns                                       pass
fast_hot_lowv vref    66 ns                                                   pass
ss_bcs        vref    66 ns                                                   pass
ff_wcs        vref    191 ns                                                  pass
============= ======= ======================================================= ==========================

CPU a run: sampler 98 to 113 s, pi 98 to 113 s, serdes 82 to 110 s, pad 4 s, vref
under 1 s.

What the crossings found, and what was mended:

1. The pi and pad benches refused the crossing names (their corner argument listed tt,
   slow and fast only).  Mended: they take every corner of the two tables.
2. The serdes bench's input-capacitance deck failed at every corner, tt included: it
   included des1to8 without the leaf cells demux2, dout_inv and dout_buf.  Mended.
3. The serdes TX deck found no operating point with ss devices at -40 C: a
   clocked-inverter latch holding at t = 0 leaves its storage node tied to the rails
   through off devices alone, whose leakage is then too small.  Mended with a 1 Tohm
   shunt on every node of the serdes decks (figures at tt moved by under 1 ps).  The
   lane at this crossing was not run.
4. VREF took 200.5 ns to settle at ff_wcs, against its 200 ns budget: rhigh is highest
   cold at wcs.  Mended: the decap is 9.6 pF (191 ns).
5. The interpolators' short deck did not settle within its slot at slow_cold and ff_wcs
   (0.8 deg over the last period) and its 50 ns enable run was too short at slow_cold.
   Mended: four WCK periods a code and a 90 ns enable run.
6. Pre-driver skew is 52.2 ps at slow_cold and 23.4 ps at fast_hot_lowv against the
   plan's 15 ps (3 to 11 ps at the locked corners).  ss with cold raises the threshold
   on both counts and ff with heat lowers it on both, where each locked corner pairs
   shifts that cancel; the pull-down's gate ramps through a resistor, so a threshold
   shift delays one pad edge and advances the other.  Listed (signoff/pending), not
   mended: the write eye at these crossings was not simulated.
7. Termination off-leakage is 5.7 uA at fast_hot_lowv against the plan's 1 uA, the
   subthreshold current of the 360 um PMOS switch.  A longer switch would add pad
   capacitance, already 467 to 490 fF of its 500 fF.  Listed.
8. The sampler's dead zone and C2Q0/tau miss at every crossing as at the locked
   corners; ss with bcs passives gives the widest dead zone of all seven corners
   (67.9 ps).  That row is pending.  The other sampler figures pass everywhere.

Two crossings are a locked corner at another temperature and supply: slow_cold is the
slow corner at -40 C, fast_hot_lowv the fast corner at 125 C and 1.14 V.  Their cases
stay in the sign-off as project rows with ``at`` (signoff/blams.toml): the serialiser's
errors and the interpolators' monotonic steps at slow and -40 C (both mended), the
pre-driver skew at both and the termination's off-leakage at the second (both listed in
signoff/pending).  ss devices with bcs passives and ff devices with wcs cannot be
stated on a locked corner; their one mend (VREF settling at ff_wcs) is kept by the
vref bench's figures here.
