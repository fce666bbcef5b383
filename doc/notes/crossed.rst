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

One ``make crossed`` on 2026-12-20, schematic, ngspice 45, 905 CPU s in all.  The
pi and pad benches refuse the crossing names, and the serdes bench fails at every
crossing (items 1 to 3 below), so we ran those three again as a diagnostic: each
bench file unchanged, started through a wrapper that lifts the ``--corner`` choice
list, and for serdes with the two deck mends named below (917 CPU s).  That wrapper
is not part of the project.  Their figures and CPU are in the table as "diagnostic
run" and in brackets; the bound column lists the bounds in the order of the figures.

.. list-table::
   :header-rows: 1
   :widths: 12 8 44 14 16 6

   * - crossing
     - bench
     - figures
     - bound
     - result
     - CPU (s)
   * - slow_cold
     - sampler
     - dead zone 48.2 ps, C2Q0/tau 1.54, skew 0.29 ps, C2Q0 133 ps, v* 5.0 mV
     - 30, 14, 15, 250
     - miss: dead zone, C2Q0/tau
     - 125
   * - slow_cold
     - pi
     - INL 7.95 deg, rel. INL 0.45 deg, 0 of 64 steps non-monotonic, duty 0.66 %, swing 326 mV, settle 54 ns
     - 15, 4, 0, 1.6, 300, 200
     - FAIL: corner refused; diagnostic run: pass
     - 0 (113)
   * - slow_cold
     - serdes
     - TX 0 of 96, RX 0 of 128 errors, retiming 369 / 456 ps, flop to flop 276 / 186 ps
     - 0, 0, 200, > 0
     - FAIL: TX operating point; diagnostic run with rshunt: pass
     - 40 (89)
   * - slow_cold
     - pad
     - cap 472 fF, term 64.1..65.2 ohm, driver 43.5 / 42.0 ohm, edges 104 / 119 ps, predriver skew 52.2 ps, term off 0.00002 uA
     - 500, 51..69, 34..46, 60..150, 15, 1
     - FAIL: corner refused; diagnostic run: miss (skew)
     - 0 (5)
   * - slow_cold
     - vref
     - settle 197.2 ns, 0.6992 VDDQ
     - 200
     - pass
     - 1
   * - fast_hot_lowv
     - sampler
     - dead zone 64.5 ps, C2Q0/tau 2.87, skew 0.10 ps, C2Q0 76 ps, v* 15.7 mV
     - 30, 14, 15, 250
     - miss: dead zone, C2Q0/tau
     - 122
   * - fast_hot_lowv
     - pi
     - INL 3.22 deg, rel. INL 0.15 deg, 0 of 64, duty 0.17 %, swing 343 mV, settle 8.6 ns
     - 15, 4, 0, 1.6, 300, 200
     - FAIL: corner refused; diagnostic run: pass
     - 0 (98)
   * - fast_hot_lowv
     - serdes
     - TX 0 of 96, RX 0 of 128, retiming 395 / 478 ps, flop to flop 398 / 135 ps
     - 0, 0, 200, > 0
     - FAIL: input-capacitance deck; diagnostic run: pass
     - 107 (103)
   * - fast_hot_lowv
     - pad
     - cap 483 fF, term 53.9..54.4 ohm, driver 36.4 / 37.7 ohm, edges 74 / 85 ps, predriver skew 23.4 ps, term off 5.72 uA
     - 500, 51..69, 34..46, 60..150, 15, 1
     - FAIL: corner refused; diagnostic run: miss (skew, leakage)
     - 0 (5)
   * - fast_hot_lowv
     - vref
     - settle 69.2 ns, 0.7019 VDDQ
     - 200
     - pass
     - 1
   * - ss_bcs
     - sampler
     - dead zone 67.9 ps, C2Q0/tau 2.08, skew 0.05 ps, C2Q0 114 ps, v* 13.6 mV
     - 30, 14, 15, 250
     - miss: dead zone, C2Q0/tau
     - 135
   * - ss_bcs
     - pi
     - INL 5.19 deg, rel. INL 0.13 deg, 0 of 64, duty 0.23 %, swing 317 mV, settle 17.5 ns
     - 15, 4, 0, 1.6, 300, 200
     - FAIL: corner refused; diagnostic run: pass
     - 0 (101)
   * - ss_bcs
     - serdes
     - TX 0 of 96, RX 0 of 128, retiming 372 / 455 ps, flop to flop 272 / 194 ps
     - 0, 0, 200, > 0
     - FAIL: input-capacitance deck; diagnostic run: pass
     - 111 (125)
   * - ss_bcs
     - pad
     - cap 490 fF, term 56.3..57.9 ohm, driver 38.8 / 39.2 ohm, edges 96 / 106 ps, predriver skew 0.9 ps, term off 0.17 uA
     - 500, 51..69, 34..46, 60..150, 15, 1
     - FAIL: corner refused; diagnostic run: pass
     - 0 (6)
   * - ss_bcs
     - vref
     - settle 69.2 ns, 0.7022 VDDQ
     - 200
     - pass
     - 1
   * - ff_wcs
     - sampler
     - dead zone 40.8 ps, C2Q0/tau 2.69, skew 0.10 ps, C2Q0 66 ps, v* 5.6 mV
     - 30, 14, 15, 250
     - miss: dead zone, C2Q0/tau
     - 143
   * - ff_wcs
     - pi
     - INL 3.21 deg, rel. INL 0.36 deg, 0 of 64, duty 0.91 %, swing 414 mV, settle 19.9 ns
     - 15, 4, 0, 1.6, 300, 200
     - FAIL: corner refused; diagnostic run: pass
     - 0 (131)
   * - ff_wcs
     - serdes
     - TX 0 of 96, RX 0 of 128, retiming 397 / 483 ps, flop to flop 437 / 107 ps
     - 0, 0, 200, > 0
     - FAIL: input-capacitance deck; diagnostic run: pass
     - 118 (137)
   * - ff_wcs
     - pad
     - cap 467 fF, term 61.7..62.0 ohm, driver 41.1 / 40.4 ohm, edges 79 / 85 ps, predriver skew 4.1 ps, term off 0.003 uA
     - 500, 51..69, 34..46, 60..150, 15, 1
     - FAIL: corner refused; diagnostic run: pass
     - 0 (6)
   * - ff_wcs
     - vref
     - settle 200.5 ns, 0.6989 VDDQ
     - 200
     - miss: settle
     - 1

What failed
-----------

1. pi and pad refuse every crossing.  Both benches restrict ``--corner`` to tt, slow
   and fast (an argparse choice list), so they exit 2 before any simulation.  Mend:
   take the choices from ``blams.spice.corners()``.  The diagnostic runs pass every
   pi bound; the pad misses items 4 and 5.

2. serdes fails at every corner, tt included, in its input-capacitance deck.  The deck
   includes ``des1to8.sp`` but lists only dff, div2 and mux2to1, so ngspice stops on
   the unknown subcircuit demux2 (des1to8 also needs dout_inv and dout_buf).  The
   same deck alone at tt fails the same way.  Mend: add the three cells to its
   ``netlist(only=...)``.  With them the bench passes at the three crossings that
   reach that deck.

3. serdes at slow_cold fails earlier, in the TX deck: no operating point (gmin
   stepping, source stepping and the transient operating point all fail, every node
   NaN).  Two clock buffers alone converge at this crossing; ser8to2 behind them does
   not, with or without the driver.  Its clocked-inverter latches that hold at t = 0
   leave their storage nodes tied to the rails only through off devices, whose
   leakage at ss and -40 C is the smallest of every corner (two clock buffers draw
   about 110 times less at this crossing than at slow, which is hot).  ``.option rshunt=1e12`` (1 pA per volt on every node) makes the
   operating point converge in dynamic gmin stepping, and with it the whole bench
   passes (hold droop 0.06 mV over 5 ns).  Mend: rshunt, or a ``.nodeset`` of the
   held nodes, in the serdes decks.  The lane's TX part would meet the same operating
   point at this crossing (not run).

4. Predriver skew misses at slow_cold (52.2 ps) and fast_hot_lowv (23.4 ps) against
   15 ps.  The locked corners give 3.4 to 11.1 ps, and ss_bcs and ff_wcs 0.9 and
   4.1 ps.  At slow_cold the pad's fall lags its rise (350 against 301 ps from d), at
   fast_hot_lowv the rise lags (254 against 230 ps).  The cause is the threshold
   voltage.  ss devices at -40 C raise it on both counts and ff devices at 125 C lower
   it on both, while each locked corner pairs them so that the shifts offset.  The
   pull-down's gate moves in resistor-limited ramps of 0.25 to 0.3 ns, so a higher
   threshold delays the edge that turns the leg on (the pad's fall) and advances the
   one that turns it off (the pad's rise), and a lower one does the reverse.  The
   predriver balances the two edges for one threshold only.  Mend for the block's
   owner: less threshold-dependent timing of the pull-down's edges, for example a
   faster gate ramp through the threshold region.

5. Termination off-leakage misses at fast_hot_lowv: 5.72 uA against 1 uA (0.17 uA at
   slow, 0.003 uA at fast).  It is the subthreshold current of the 360 um PMOS switch
   with ff devices at 125 C, about 16 nA/um, and costs 6.5 uW in write mode.  A
   longer channel at the same on-resistance needs more width and adds drain
   capacitance at the pad, which is already at 467 to 490 fF of its 500 fF.

6. VREF settling misses at ff_wcs: 200.5 ns against 200 ns (197.2 ns at slow_cold).
   rhigh is highest cold and at wcs.  The divider draws 87.4 uA at 1.26 V, so it is
   14.4 kohm (10.4 kohm at tt), and with the wcs decap (about 11.1 pF) tau is
   0.21 x 14.4 kohm x 11.1 pF = 34 ns.  The step from VDDQ to 0.70 VDDQ is 0.38 V at
   1.26 V, and settling to 1 mV takes ln(378) = 5.9 tau = 199 ns.  The block's sizing
   took slow (hot) as the worst case.  About 5 % less RC restores the margin.

7. The sampler misses the dead zone and C2Q0/tau at every crossing, as it does at the
   locked corners (that row is pending).  The worst dead zone of all seven corners is
   ss_bcs at 67.9 ps (slow 65.6 ps), and the largest input threshold v* is
   fast_hot_lowv at 15.7 mV (slow 11.2 mV), both hot with bcs resistors.  The
   preamplifier's bias rests on a resistor ratio, which holds its common modes over
   the resistor corners but not its gain, and we expect the stage gain to fall with
   the load resistance (bcs) and with heat.  slow_cold has the slowest StrongARM (tau
   86 ps, C2Q0/tau 1.54) but the smallest v* (5.0 mV) and a dead zone of 48.2 ps.

Not run
-------

The lane transient, the margin scan and the mismatch (offset) run were not run at
any crossing.  The interpolator chain's delay at code 0 is 787 ps at slow_cold
against 524 ps at tt and 697 ps at slow, which moves the sampling phase by about
+13 codes from tt (+8.7 at slow).  With the lane's fixed data code of 24 the data
clock would then sit at the late edge of the error-free codes found at tt, until the
logic's training sets the code.  That is an estimate from the pi bench, not a lane
run.
