Channel (bench part)
====================

Three coupled single-ended lines over a common return: neighbour A, victim V (middle),
neighbour B.  ``channel/build_channel.py`` solves the exact RLGC model with numpy and
scikit-rf and writes the ngspice ladder ``channel/channel3.sp`` and the plot
``channel/channel.png``; ``channel/checks.py`` compares the ladder in ngspice with the
exact model.  The channel is a bench part (plain R, L, C, K), not IP.

Subcircuit
----------

``.subckt channel3 a_near v_near b_near a_far v_far b_far``: near = controller (IP)
end, far = DRAM end; every port is referred to the global node 0.  No end caps inside:
the bench (200 fF) or the IP's pad node adds them.

16 pi sections (half shunts at both ends).  Per line and section: the DC resistance,
five parallel R-L pairs in series (skin: R rises about as sqrt f, with its internal
inductance) and the external inductance, coupled to the other lines by K elements.
Per node: capacitance to ground and between the lines, each capacitor with one series
R-C branch beside it (dielectric: G about proportional to f).  930 elements (390 R, 288
L, 204 C, 48 K).  No LTRA, TXL or CPL.

Parameters (reference model)
----------------------------

Per unit length: Z(f) = (R0 + Rs sqrt(f)(1+j)) I + j 2 pi f L,
Y(f) = (2 pi f tan d + j 2 pi f) C.  The j Rs sqrt(f) term is the internal inductance
that a causal R ~ sqrt(f) carries.

=====================  ==========================================================
length, delay          66 mm; 400 ps lossless (6.06 ps/mm, eps_eff 3.3)
Z0 (lossless)          sqrt(L/C) = 50.0 ohm victim, 51.1 ohm outer lines
L (nH/m)               self 303.0; adjacent 57.36 (kl = 0.1893); A-B 19.12 (kl/3)
C (pF/m, Maxwell)      victim 121.2, outer 116.2; adjacent -6.06 (kc = 0.05); A-B -1.01
R0                     1.5 ohm per line (22.7 ohm/m)
Rs                     3.118e-3 ohm/sqrt(Hz) per line (0.0472 ohm/m/sqrt(Hz));
                       R(800 MHz) = 89.7 ohm per line
tan d                  0.02
=====================  ==========================================================

Rs and kl are solved (Newton, at most 30 steps) for loss -6.0 dB and FEXT -30.0 dB at
800 MHz with 200 fF at each end of every line and 50 ohm at all six ports; kc, the
A-B ratios, tan d, R0 and the delay are chosen.  R0 = 1.5 ohm puts the read low level
at 1.2 V x 41.5/101.5 = 0.491 V (40 ohm driver, 60 ohm termination).

Consequence of the loss: 6 dB at 800 MHz in 400 ps needs R(800 MHz) about equal to
omega L, so the line is far from lossless: the victim's characteristic impedance is
72 ohm at 800 MHz (lossless limit 50 ohm) and higher at low frequency; S11 at 50 ohm is
about -8 to -15 dB over the band.  A longer line would need less loss per metre and
would be closer to 50 ohm, at more sections.  The loss per metre is the
specification's, not a copper trace's (it lumps package, board and connector loss).

Ladder fit
----------

The dielectric branch (one per capacitor) is a linear least-squares fit of
j w C (1 - j tan d) from 0.5 to 3.2 GHz (plain part 0.976 C, branch 0.045 C, corner
1.41 GHz).  The five skin pairs (R and corner of each) and the scale of L are then
fitted (scipy least_squares, at most 300 evaluations) so that the whole 16-section
ladder matches the exact line: victim thru and FEXT, complex, 10 MHz to 3.2 GHz, and
the thru and FEXT pulses.  The fit takes up part of the ladder's discretisation error,
so the pairs' R(f) is not exactly Rs sqrt(f) (pairs over the line: 14.4 ohm at 8.5 MHz,
22.6 ohm at 78 MHz, 44.8 ohm at 428 MHz, 83.6 ohm at 1.80 GHz, 709 ohm at 16.1 GHz).

Figures
-------

``python3 channel/build_channel.py`` (model, 15 CPU s):
rlgc_loss_db_800mhz = -6.0000, rlgc_fext_a_db_800mhz = rlgc_fext_b_db_800mhz = -30.0000,
fit_thru_err_db = 0.197, fit_fext_err_db = 0.167, elements = 930.
``channel/channel.png`` (model): loss and FEXT to 3.2 GHz, exact RLGC and the numpy
model of the ladder netlist, 50 ohm ports, 200 fF ends.

``python3 channel/checks.py`` (ngspice 45, ladder schematic against the model; about
44 CPU s, ngspice included; no process corner applies to the bench channel):

========================================  =========  ===============================
figure                                    value      limit
========================================  =========  ===============================
ac_max_err_db (thru 0.197, FEXT 0.173)    0.197      0.3 dB, 10 MHz-3.2 GHz
pulse_max_err_pct (thru, 50/50 ohm)       1.64       3 % of peak
loss_db_800mhz (ngspice ladder)           -5.986     -6.0 +-0.2 dB
fext_a_db_800mhz, fext_b_db_800mhz        -29.89     -30 +-1 dB
pulse_peak_v (per 1 V source, 50/50)      0.331      printed only
pulse_fext_a/b_max_err_pct                13.5       printed only
pulse_fext_a/b_peak_v (50/50)             -0.0219    printed only
read case: near-end peak, per 1 V         0.3995     printed only; ngspice 0.4027
read_near_dc_v                            0.4906     printed only
r_dc_ohm                                  1.5        printed only
========================================  =========  ===============================

The pulse is one 625 ps UI (50 % width) with linear 100 ps 0-100 % (60 ps 20-80 %)
edges; the FFT reference is the pulse's exact spectrum times the scikit-rf S/2 (or the
renormalised 40/60 ohm transfer) on 5 ps samples, 164 ns period.  For a 1.2 V swing the
read pulse peak at the near end is about 0.48 V.

Cost: the ladder alone in a 130 ns transient (40/60 ohm, three pulse sources, 2 ps
maximum step, 66892 points) took 24.5 s of ngspice analysis time (about 0.37 ms a step);
KLU made no difference (27.3 s).  This was a throw-away deck, not a committed bench.

Not done: the FEXT pulse matches the FFT only to 13.5 % of its peak (the ladder's FEXT
departs from the line above 3.2 GHz, where the pulse's FEXT still has content); it is
printed, not checked.  No check of NEXT (about -27 to -33 dB at 50 ohm).

Failures
--------

- Ladder vs exact line off by 0.5 to 1.5 dB (first try, 12 sections, skin pairs fitted
  alone to Rs sqrt(f)(1+j)).  Cause: the R-L fit was poor at the band edges, and the
  pi ladder's own discretisation adds attenuation about (beta dx)^2/8: the line is
  electrically long once R ~ omega L (abs(gamma l) about 10 at 3.2 GHz).  Fix: 16
  sections and the skin pairs fitted on the whole ladder's response, not on R(f).
- Pulse check at 3.67 % (limit 3 %) with the ladder fitted to the ac response only.
  Cause: the 100 ps edges carry content above 3.2 GHz, where the ladder departed by
  1 to 3 dB.  Fix: the thru pulse error in the fit objective and a fifth skin pair:
  1.64 %.
