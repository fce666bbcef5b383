Pad, termination and write driver (pad_esd, term60, drv40, predrv)
==================================================================

All figures here are schematic-level, from ``python3 benches/pad_bench.py --corner C``
for C = tt, slow, fast (ngspice 45, IHP SG13G2 models; about 19 CPU seconds a corner).
Sizing tables: ``sizing/tables/*_gmid.csv``, ``*_delay.csv`` and the switch table
``*_triode.csv`` (``python3 sizing/gmid.py --corner C --tables triode``).

Blocks
------

- pad_esd: kit diodevdd_2kv + diodevss_2kv and a 30 fF pad-metal estimate (60 x 60 um
  TopMetal2 on TopMetal1, the kit's Magic extraction table: 5.649 aF/um^2 and
  37.4 aF/um over substrate).  Pad metal + ESD: 81..89 fF at the pad.
- term60: vddq - PMOS 360 um (9.8 % of the leg at tt) - rppd 53 ohm (2 x w 10 um) - pad;
  gate inverter from vddq.  Set 1.5 % low at tt so that slow and fast sit evenly.
- drv40: pull-up PMOS 400 um + rppd 34.5 ohm (4 x w 8 um); pull-down NMOS 120 um +
  rppd 33 ohm.  MOS shares 13 % and 17 %, not 10 %: the NMOS spreads only x0.83 at
  fast (cold), and a 10 % share would cost about 100 fF more at the pad.
- predrv: NAND/NOR tristate, skewed first stages for break-before-make, and the last
  stage of each gate split into an NMOS and a PMOS branch, each with its own rppd, so
  each of the four gate edges has its own R*C (poly-dominated slew, x0.89..x1.12).

Results (pad bench, schematic)
------------------------------

=====================  ======  ======  ======  ==================
figure                 tt      slow    fast    budget
=====================  ======  ======  ======  ==================
cap_ff (worst bias)    474.7   487.6   468.0   <= 500
pole_ghz (25 ohm)      13.4    13.1    13.6    > 5
term_ohm (0.49 V)      59.01   66.97   52.04   51..69
term_ohm_min/max       58.7/   66.4/   51.9/   51..69
                       59.4    67.7    52.2
term_off_leak_ua       0.024   0.17    0.003   < 1
drv_pu_ohm (0.85 V)    39.68   45.30   34.73   34..46
drv_pd_ohm (0.85 V)    38.64   44.99   34.39   34..46
drv_pu_ohm_max (ss)    40.37   46.66   35.06   printed (range)
drv_pd_ohm_max (ss)    42.12   56.62   35.88   printed (range)
drv_rise_ps / fall_ps  85/91   99/117  74/75   60..150
predrv_skew_ps         8.9     11.1    3.4     < 15
crowbar_fc             71      61      91      (4.5 pC a bit)
=====================  ======  ======  ======  ==================

The read-mode pad node split at tt, worst bias (pad at vddq): pad_esd 84.7 fF,
term60 on 7.2 fF, drv40 + predrv off 327.9 fF, samplers' input 40 fF (estimate, bench
capacitor), lane wire 15 fF (estimate, 100 um); total 474.7 fF.  The driver's off
drains and its gate-drain overlap (gates held by predrv through its rppd) are the
bulk.  predrv input: d 21.6..23.8 fF, oe 16.3..18.2 fF (charge over an edge / vdd);
delay d to pad mid-swing 213..337 ps.

Not done: the real channel (edges are into a 60 ohm || 200 fF stand-in); mismatch;
the enable-to-settled time of term60 (about 1 ns expected, not measured); layout.

Failures
--------

1. predrv first cut (lopsided last stages only): make-before-break of 31 ps and a
   pad skew of 66 ps at tt.  Cause: the NAND branch was slow on the pull-up's off
   edge, and the pad's rise follows the pull-down letting go (the DRAM-end
   termination pulls the pad up) while its fall needs the pull-down well on.
   Fix: skew the first two stages for break-before-make and time the pull-down's
   two edges against each other.
2. Pad edges too fast at fast: 44 ps rise (60 ps floor) while slow was 94 ps; the
   inverter-only slew spread 2.2x over corners, and the rise into 60 ohm || pad C has
   a 52 ps passive floor once the pull-down lets go quickly.  Fix: rppd resistors in
   the last stage, one per edge, slow and poly-dominated; pad edges 74..117 ps.
3. Skew spread of 33 ps across corners (fast +21, slow -12) with slow gate edges:
   the pad's rise and fall sit at different gate voltages, which move with Vt and
   vdd.  Fix: retimed the pull-down's off edge (smaller rppd, MOS-dominated) against
   its on edge (larger rppd, poly-dominated); skew 3..11 ps.
4. Edge transient stopped at t = 10 fs ("timestep too small", trapezoidal) for some
   predrv sizes.  Fix: gear integration in the edge deck.
5. drv40 at 360/100 um (15 %/20 % shares): mid-swing held +-15 %, but the pull-down's
   small-signal resistance at a 1.2 V pad was 73 ohm at slow.  Fix: 400/120 um and
   re-centred resistors; it is now 56.6 ohm (large-signal 46.7) -- still a miss of
   the range figure at slow, see below.
6. The first ac bench shared one predrv among six drv40 copies; the pad's current
   through Cgd moved the shared gate nets and the pad capacitance read 50 fF low
   (421 instead of 475 fF at tt).  Fix: one predrv per copy.

Known weaknesses
----------------

- Over the whole pad range (0.45..1.2 V) at slow the driver is outside +-15 %
  small-signal: pull-up 46.66 ohm at 0.45 V, pull-down 56.6 ohm at 1.2 V (large-signal
  45.8 and 46.7).  Mid-swing (the figure the plan binds) holds.  Cause: the
  switches' triode resistance rises with VDS; a larger pull-down costs pad capacitance,
  which has 12 fF of margin at slow.
- The pad node is 487.6 fF at slow against 500 fF, with the samplers still a 40 fF
  estimate.  Going back to a 360 um pull-up saves about 20 fF at a cost of spread.
- Crowbar of 61..91 fC an edge, peak 0.7..1.6 mA, on the pad's rise (both legs
  half on during the slow hand-over); about 2 % of the charge of a bit.
