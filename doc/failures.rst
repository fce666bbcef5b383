Design failures
===============

One short note per design failure met: what failed, its cause, its fix (or "open").
All figures are schematic-level, from the block benches or the lane bench named; the
design notes of each block (doc/notes/) hold the longer account.

Samplers (the dead-zone row)
----------------------------

The row: edge-sampler dead zone <= 30 ps at slow.  Three recorded attempts, none met;
the row stays pending with its best figure (65.6 ps at slow, third design).

1. Attempt 1, single-stage StrongARM + NAND SR latch: dead zone 53 ps at tt, about
   75 ps at slow; C2Q0/tau 3.4 (budget 14).  Cause: regeneration at the latch's
   metastable point near vdd/2 with about 0.15 V of overdrive gives tau 25 to 47 ps at
   tt; the gm/ID tables put even an unloaded cross-coupled pair near 15 ps (tt) and
   20 ps (slow), so C2Q0/tau >= 14 would need C2Q0 near 300 ps.  Fix: attempt 2.
2. Attempt 2, linear preamplifier (gain 3.3) + StrongARM: dead zone 125 ps at tt,
   134.5 ps at slow (worse).  Cause: with C2Q0 measured at the bench's +-100 mV, a chain
   that stays linear to 100 mV gives v* = 100 mV exp(-0.1 C2Q0/tau) whatever its gain;
   the gain shortened C2Q0 (177 to 111 ps) and so raised v*.  Fix: attempt 3.
3. Attempt 3, limiting three-stage CML chain (saturating at about 15 mV) + StrongARM:
   dead zone 46.8 ps at tt, 65.6 ps at slow, 37.8 ps at fast (best so far, committed).
   Cause of the rest: the StrongARM alone has a 21 to 27 ps push-out window for an
   ideal step, and the chain's 7 GHz gain-bandwidth makes its output slow (65 ps from
   50 to 90 %).  Open: a latch whose own window is near 10 ps at slow and a chain with
   twice the bandwidth at the same gain; not found within about 1 mW a slicer.
4. Setup and hold unequal about the clock pin: first design +58 to +82 ps aperture
   centre, third design -110 to -130 ps (the chain's delay).  Cause: the aperture of a
   clocked comparator sits where its tail turns on, offset by the front end's delay.
   Common to data and edge slicers (skew 0.1 to 1.3 ps), so the loop absorbs it.  Open.
5. SR latch hysteresis: after a 0 decision, +5 mV still decided 0.  Cause: a NAND
   input's capacitance depends on the latch state, loading the StrongARM outputs
   unequally.  Fix: an inverter per side between the StrongARM and the latch.
6. Trim DAC on the VREF input kicked VREF by 14 mV peak-to-peak.  Cause: DAC gates on
   VREF.  Fix: gates on the trim bits; in the third design the DAC sits on the first
   preamp stage's loads (LSB 2.2 to 3.0 mV at every corner).
7. Trim LSB of 10 mV in the first design (limit 4 mV).  Cause: unit devices too strong
   and long units pulling the integration node above vdd.  Fix: current DAC into the
   preamp loads, input-referred LSB = I_unit / gm.
8. Trim sign bit loaded one preamp output by about 2 fF at code 0: falling data's dead
   zone 4 ps wider than rising.  Fix: sign switches below, one magnitude switch per side.
9. Trim unit of 2.3 uA: at code +31 the preamp's output common mode fell to 0.56 V and
   the StrongARM took 400 ps.  Fix: 1.4 uA unit.
10. Sampler bench: trip points depended on the preceding pattern (fast corner failed its
    sign check; data-slicer tau 9 to 14 ps slow); the timing bracket [-120, 120] ps
    missed every boundary of the third design.  Fix: per-slicer trial blocks set 940 ps
    before the clock; bracket [-250, 50] ps.

Interpolators and clock path
----------------------------

11. PI without filtering: 12.4 deg error within a quadrant.  Cause: the WCK's 250 ps
    ramps of I and Q do not overlap.  Fix: two poles (4 kohm into each gate, 100 fF at
    the output): INL 4.1 deg at tt, 4.0 at slow.
12. One output pole only: 6.8 / 4.7 deg and 217 mV swing.  Cause: one causal pole
    leaves a bow.  Fix: the two-pole filter above.
13. Weighted tails for sinusoidal interpolation: no gain (5.6 deg).  Cause: the error is
    a bow, not an S.  Dropped.
14. Floating nodes at codes 0 and 16 crept the phase by 0.8 deg in 20 ns.  Fix: pull-ups
    on unused pair sources and 1/16-unit bleeders.
15. cml2cmos self-bias with 100 kohm feedback crept for 20 ns after a code step.  Fix:
    30 kohm.
16. PI input re-bias of 50 kohm left 130 mV between ip and in decaying over 9 ns from
    the operating point.  Fix: 15 kohm (2.8 ns).
17. PI swing 245 mV at slow (< 300 mV).  Cause: less tail current and slower poles.
    Fix: 100 fF and 4 kohm (308 mV at slow).
18. clkbuf first cut: 0.347 pJ/bit for four buffers (budget 0.3).  Fix: 1.5/3 and
    5/10 um stages (0.287 pJ/bit).
19. pi bench CPU 456 to 530 s a corner against an aim of 300 s.  Fix: the pi bench runs
    the model's one-transient deck that steps both interpolators through their codes
    (about 110 CPU s a corner; the long bench stays behind --full).

Pad, termination, driver
------------------------

20. predrv first cut: make-before-break of 31 ps, pad skew 66 ps.  Fix: skewed first
    stages for break-before-make, pull-down edges timed against each other.
21. Pad edges 44 ps at fast (60 ps floor).  Cause: inverter slew spread 2.2x over
    corners.  Fix: an rppd per gate edge in the last stage (edges 74 to 117 ps).
22. Skew spread 33 ps across corners.  Fix: the pull-down's off edge MOS-dominated, its
    on edge poly-dominated (skew 3 to 11 ps).
23. drv40 at 360/100 um: pull-down 73 ohm at a 1.2 V pad at slow.  Fix: 400/120 um;
    still 56.6 ohm small-signal at the end of the pad range at slow (mid-swing holds).
24. The pad ac bench shared one predrv among six driver copies: pad capacitance read
    50 fF low.  Fix: one predrv per copy.

Flops, serialiser, deserialisers, VREF
--------------------------------------

25. dff first cut: clk-to-q 165 ps (tt), 231 ps (slow).  Cause: a NOR on the output
    path.  Fix: clear moved to the keeper; 125 / 173 ps.
26. ser8to2 with its divider on ck800b: 261 ps of setup slack at the mux pins.  Fix:
    divider on ck800 rising (887 ps).
27. The deserialisers cost 2778 PSP devices, most of the lane's simulation time (RX
    bench 17 CPU minutes a corner).  Fix: clocked-inverter (C2MOS) latches, five-latch
    1:2 cells: 972 devices, RX energy 0.63 to 0.17 pJ/bit.
28. A 12-device clocked-inverter dff: 41 ps of flop-to-flop hold slack.  Fix: a slow
    input inverter and a static NOR output (hold margin 143 ps at tt, 194 ps at slow).
29. mux2to1 with an inverter between two same-edge latches: a held 1 sagged to 0.85 V.
    Fix: the inverter moved to the input.
30. mux2to1 selector fed from dynamic nodes: TX eye 571 ps (tt).  Fix: static inverters
    (606 ps).
31. VREF ratio 0.699 VDDQ at tt.  Fix: upper units 1.315 um.

Channel
-------

32. 12-section ladder 0.5 to 1.5 dB off the exact line.  Cause: poor skin fit at the
    band edges and the ladder's own discretisation.  Fix: 16 sections, skin pairs fitted
    on the whole ladder's response (0.197 dB).
33. Pulse check 3.67 % (limit 3 %).  Cause: 100 ps edges carry content above 3.2 GHz.
    Fix: the thru pulse in the fit objective and a fifth skin pair (1.64 %).
34. The FEXT pulse matches the exact model to 13.5 % of its peak only (printed, not a
    check).  Cause: above 3.2 GHz the ladder's FEXT departs from the line.  Open.

Lane
----

35. First transistor lane: 66 CPU minutes (digital blocks as transistors, samplers as
    stand-ins, sparse solver, 10 ps step limit, 127 ns).  Fix: KLU, 50 ps step limit,
    a 106 ns timeline with the write launched right after the read, the slimmer
    deserialisers (item 27): 1144 CPU s at tt, 1413 s at fast.  Still over the plan's
    15 minutes.  Second attempt: the load of about 2000 PSP devices takes 90 % of the
    time, so the count of time steps is the lever; trapezoidal integration in place of
    gear takes 7525 steps (1275 rejected) against 9763 (2258) at tt, 886 against
    1129 CPU s, with the same bits, energy within 0.01 % and eyes within 1.3 mV
    (study runs at tt, both methods on the same machine load).  A larger step limit
    (200 ps) and a higher iteration limit changed nothing.  The margin scan of record
    ran with gear.  In the CI run, beside the pi and sampler benches on the same
    machine, the tt lane took 1014 CPU s, in a second CI run 853 s: not held in every
    run; open.
36. First transistor lane at code 8: 7 read errors.  Cause: the data clock sampled
    0.47 UI before the middle of the pad's eye (read_sample_offset_ui).  Fix: the read
    scan at tt (no error from code 13 to 37) and the clock path's shift over corners
    (+8.7 codes at slow, -6.7 at fast) set code 24: no error at tt, slow and fast.
37. The stand-in serialiser picked the last bit pair of the old byte.  Cause: it
    retimed on the same edge that advanced its divider.  Fix: retime on ck800b.
38. The lane bench took the middle of a run of zeros half a UI early (tests caught it).
    Fix: t_first + (k + 1 - run / 2) UI.
39. Under signoff the lane at slow stopped with "unknown subckt dff_dm".  Cause: the
    deserialiser's 1:2 cell and output stages were helpers in the dff file, and a leaf
    cell carries only the helpers it uses itself.  Fix: leaf cells demux2, dout_inv and
    dout_buf, each in its own file.
40. Sign-off goals on the pad bench's figures (pad.cap_ff and the resistances) could
    not be judged: signoff runs only the benches that locked rows read, so the goals
    found no figure and the check stopped.  Fix: the goals are gone; the pad budgets
    are the pad bench's, run by `make pad` at each corner (datasheet).
41. The lane's operating point failed at fast ("timestep too small" after gmin and
    source stepping) and fell back to a 300 ns transient (about 250 CPU s in CI); at tt
    and slow it took 17 to 20 s.  Cause: at DC each cml2cmos holds its self-biased
    stages at their trip point, and the balance of its keeper (cp = cn) is a solution
    beside its two latched states; there ckd, ckdb and ck800 are high together and the
    clocked logic behind them is ill-defined (singular matrices at the noise nodes of
    off PSP devices in the deserialisers).  At fast about 570 nodes are held by leakage
    alone.  Fix: an .ic holds cp low in the three converters during the operating point
    (ck low, as with WCK I low at t = 0), source stepping alone, and a pivot threshold
    of 1e-6: 1.2 to 1.9 CPU s at every corner, the same bits, energy within 0.003 % and
    eyes within 0.02 mV.  A 1e11 ohm shunt on every node converged at fast but not at tt.
42. With non-zero trims (3, -2, 0, 5) the lane's trapezoidal transient at tt stopped at
    25.6 ns on "timestep too small", with either operating-point method; trims 1, 0, 0,
    0 pass, and so does the same deck with a 45 ps step limit, gear or xmu 0.45.  Cause
    not found.  Fix: the bench reruns such a deck with gear and reports gear_rerun = 1
    (567 CPU s at tt against 381).

Logic
-----

43. Word alignment ended in align_fail on the first run.  Cause: the burst-start flag
    came two words early, because the deserialiser's word and the FIFO's write edge
    were not counted.  Fix: the read start is the model's read latency plus two words.
44. Starting the FIFO read at a seen fill of 4 stored 6 of 8 words.  Cause: the reader
    sees the write pointer two cycles late.  Fix: start at a seen fill of 2 (4 stored
    at every phase of the recovered clock, cocotb case 6).
45. Loop latency of 9 words with a registered FIFO output.  Fix: the votes read the
    FIFO entry directly: 8 words.
46. Wake took 2.04 us.  Cause: the lock detector counted only words with a non-zero
    net vote, so tied words failed its windows.  Fix: count words with any transition
    over 32-word windows (wake 1.08 to 1.40 us).
47. Dither of 3.2 to 3.9 codes peak-to-peak at the pins with the planned proportional
    step of 1/8 code a word (the random jitter adds its own wander to the limit
    cycle).  Fix: 1/16 code (2.8 to 3.2 codes); 1/32 gained little more and slowed
    wake to 1.72 us.  Still above the placement budget's +-1 code: the model takes
    the height over the dither the logic shows.
48. The bench's first alignment check timed the latency from the training request,
    which moved a word with the recovered clock's phase.  Fix: time it from the
    burst-start flag.
49. The calibration-with-noise case judged the residual against one LSB and failed at
    1.03 LSB.  Cause: the SAR truncates, so a 64-decision majority with 1 mV of noise
    can land one code low.  Fix: the case compares the noisy search with the same
    search without noise (within one code).

Model
-----

50. The first statistical eye came out 8 mV under the closed form of a single-pole
    channel.  Cause: splitting each density shift between two grid steps adds variance
    at each of about 600 tail cursors, and the 1e-12 contour sits 7 sigma out.  Fix:
    whole-step shifts on fine grids (2 uV for the far tail, 50 uV per phase).
51. The self-made test set's rising edge started above the low level.  Cause: the exact
    line model's constant loss tangent is not causal (about 1 mV before the edge).
    Fix: its generator subtracts it.

Offset bench
------------

52. The first trip-point search ran at the last trial code of the SAR, not the code
    reached (one LSB off at tt).  Fix: the code is applied at the end of every step; a
    known-answer test on stand-in slicers checks it.
53. ``>`` and ``<`` in ngspice control lines redirect output and input.  Fix: ``gt`` and
    ``lt`` throughout.
54. 49 CPU s a sample at tt with gear at reltol 1e-4 and a 5 ps step limit.  Fix:
    trapezoidal integration at default tolerances, 17 to 23 s, the same codes and trip
    points within 0.05 mV.

Crossed corners
---------------

55. The pi and pad benches refused every crossed corner.  Cause: their corner argument
    was limited to tt, slow and fast.  Fix: the choices come from the corner tables.
56. The serdes bench's input-capacitance deck stopped at every corner on an unknown
    subcircuit.  Cause: it included des1to8 without the leaf cells demux2, dout_inv
    and dout_buf.  Fix: they are listed.
57. VREF settled in 200.5 ns at ff devices with wcs passives and -40 C (200 ns budget).
    Cause: rhigh is highest there, not at the slow corner.  Fix: decap 9.6 pF (191 ns).
58. The serdes bench found no operating point for the TX deck with ss devices at -40 C
    (slow and cold).  Cause: a clocked-inverter latch holding at t = 0 ties its storage
    node to the rails through off devices only, whose leakage is then too small for a
    DC solution.  A smaller pivot threshold did not help.  Fix: 1 Tohm from every node
    to ground in the serdes decks (figures at tt moved by under 1 ps).

Block runs of the model
-----------------------

59. The first interpolator slot read 0.5 deg late.  Cause: it still settled from the
    operating point.  Fix: the first slot is not measured and code 1 is stepped to
    again at the end.
60. A one-code step leaves 1 to 1.8 deg after 1 ns.  Fix: a dwell of whole WCK periods
    per code, each step on its own clock's edge; three periods at the locked corners,
    but ss devices at -40 C and ff devices with wcs passives still moved 0.8 deg over
    the last period (limit 0.75), and the enable run of 50 ns was too short for ss at
    -40 C.  Fix: four periods a code and a 90 ns enable run (INL 3.95 deg at tt against
    4.13 from the full bench).
61. The real sampler and flop loads on the four clocks made the PI deck cost 121 to
    142 CPU s.  Fix: a capacitor per clock equal to the charge the real cells draw up
    to mid-rail at the same corner (phases within 0.06 to 0.27 deg of the real loads at
    tt); a first equivalent from the total charge made the clocks 0.3 to 0.7 deg late.
62. With 5 ps steps of the data edge the sampler deck lost the falling-data hold
    boundary at fast.  Fix: 4 ps steps.
63. The sampler bias read 80 ns to settle.  Cause: VREF settled at the same time.  Fix:
    the measured slicers run from a VREF already on.
64. The read responses were 5 mV off on the edge and 3.6 mV off on the crosstalk peak
    at default tolerances.  Fix: trtol = 0.3, at about the same cost.
65. The sampler bench lost its clock edges at every crossed corner after its own copy
    of crossings() was replaced by the shared one.  Cause: the copy's default was
    rising edges only, the shared one's both.  Fix: rising edges asked for by name.

The read eye of the byte (model)
--------------------------------

66. First model of the byte over the loop's own dither (about +-1.4 to +-1.8 codes):
    eye height 84.6 mV at tt and 22.7 mV at fast against 100 mV, width 0.356 UI at fast
    against 0.4 (126.8 mV and 0.456 UI at slow).  Cause: the channel's skin tail makes
    the eye lopsided, so the Alexander loop, which centres the data sample between the
    median crossings, samples about 0.1 UI before the eye's tallest point (172 mV at tt
    there, 85 mV over the dither and the slicers' 23 ps window); at fast VREF also sits
    under the eye's centre (design review R7) and the eye at VREF is 0.39 UI wide.  The
    data and edge interpolators are 90 degrees apart by requirement, so the remedy is in
    the read path's response (less ISI ahead of the slicers) or a trimmed termination.
    Open.

Lane bench
----------

67. The lane bench wrote a positive trim code with the sign bit low, the opposite of the
    samplers' convention (sign 1 raises the trip point) that the sampler bench, the
    logic and the model use.  Every trim the logic found was zero, so no lane run was
    touched.  Fix: sign 1 for a positive code, with the test's expected pins reversed.

Benches of the model and the logic
----------------------------------

68. The logic's training codes did not match the transistor lane's timing: the model
    lane ramped the data's phase from reset, so training ended 0.16 UI into the ramp.
    Fix: in the model bench the ramp starts when training is done; the logic bench's
    own case still trains on the ramp.
69. The model bench's cocotb run lost its configuration and parameter files.  Cause:
    their paths were relative, and cocotb runs each test in its own folder.  Fix:
    absolute paths.
70. The logic bench's tests failed when run after the channel's.  Cause: two modules
    named checks (benches/logic, channel) shared one name in the test process.  Fix:
    benches/logic/loop_measure.py.
71. The planted VREF fault could catch nothing in the sign-off.  Cause: a row is judged
    whole, and read_eye_height already fails at tt and fast; the model rows that pass
    (training, tracking, wake) ran error-free with VREF 40 mV low and 90 mV high,
    because the model lane's PRBS-7 never makes the long runs that close the
    random-data eye.  Open: the fault stands in signoff/pending until the row passes.
72. The TX clock converter in lane.sp took its enable from en_clk, so idle would have
    stopped the TX divider and with it clk100 and clk200, the logic's own clocks (the
    cocotb bench drives those clocks itself and could not show it).  Fix: its enable
    is tied on; idle power at tt is about 0.69 mW, 5 % of a read, most of it that path.

Sampler layout
--------------

73. A lone via pad (0.29 um square) on Metal2 or Metal3 is under the least metal area
    (0.144 um2, M2.d, M3.d), and a lone gate contact with its Metal1 pad under 0.09 um2
    (M1.d).  Fix: pads between two vias of a stack are 0.39 um, pin pads and lone
    contact pads are drawn larger.
74. A PMOS row's pSD ended 0.18 um past the Activ; the gate needs 0.30 (pSD.i).  An NMOS
    gate 0.25 um from a substrate tie's pSD needs 0.30 (pSD.j).  Fix: the row draws
    pSD 0.30 past the Activ along the gates; rows sit clear of the ties.
75. The first limiting stage's pair heads sat 0.155 um from the tail's heads (Gat.b,
    0.18); an rppd's pSD 0.1 um from the rail tie's (pSD.b, 0.31); two lying loads'
    SalBlock 0.4 um apart (Sal.b, 0.42); SalBlock 0.1 um from gate contacts (Sal.d,
    Sal.e, 0.20).  Fix: each moved apart by the rule.
76. End dummies with their gate on vss between strips of another net stayed devices,
    and LVS counted 8 NMOS against 5.  LVS drops a dummy only when all its terminals
    are on one net.  Fix: an end dummy's gate is tied to its end strip.
77. The DAC's a4 tracks began at their riser, inside the outermost a4 strips: a4 open
    in LVS.  Fix: each track spans all its strips.
78. Pin boxes centred on a pin point at a cell's edge stuck out of their metal (Pin.f).
    Fix: the top cell's labels lie inside their wires; sub-cell checks label text only.
79. The supply straps 0.2 um apart (M4.b, 0.21; 0.24 beside a wide line).  Fix: 0.3 um.
80. The first StrongARM spread over the column's 24 um: its cross-coupled islands at x
    = 6 and 18 joined by long tracks with shields gave x and y 7.5 to 8.9 fF of wiring,
    as much as the devices' own, and the sampler bench no longer found the setup
    boundary within its bracket at slow.  Fix: the latch core drawn within 6 um of the
    axis: x and y 1.8 fF, p and q 1.7 fF (the SR latch's nodes 2.3 to 2.9 fF).
81. The first stage 1 stood its 14 um loads over the DAC, so op and on climbed 15 um
    of Metal3 (5.6 fF each).  Fix: the pair and the loads' output ends at the top of
    the cell, the loads lying across it: 2.3 fF each.
82. Stages 2 and 3 carried their straight loads at the cell's sides, 8 to 9 um of
    Metal2 from the pair (output nodes 3.3 to 4.1 fF, 0.6 fF apart).  Fix: each load
    folded once (rppd b=1 with legs of (l - 0.727 um) / 2, which the kit's model
    takes as the same resistance), both ends beside the pair: 1.2 to 1.7 fF.
83. The extracted group trips about 0.9 mV over VREF at trim code 0 at slow (0.2 mV on
    the schematic; 0.45 mV with every wiring capacitor of the extraction taken out, so
    the rest comes from the wiring's small imbalances), and its trip point moves by
    about 0.6 mV with the decisions before it.  The sampler bench's tau trials at +-0.5
    mV about the trip point then decided against their sign, and so did the model's
    static trials at +-0.5 and +-1 mV about VREF.  Fix: the bench's trials from +-1 to
    +-8 mV (preset -16), the model's from +-2 to +-8 mV (preset -16), both fits unchanged
    (the schematic's tau at slow reads 48.0 ps on them, 55.4 on the old ones).
84. The model's block runs gave the slicer's trip point as its offset, while the model
    takes an offset as what the slicer adds to its input (it trips at minus it).  The
    schematic's offsets (0.1 to 0.2 mV) hid it under the model's 0.5 mV tolerance; the
    extracted group's 0.8 mV tripped the model's own check.  Fix: the offset is minus the
    fitted trip point.
85. The model's clock-load deck instantiated a StrongARM alone, which the flat extracted
    group no longer holds.  Fix: the load is a whole sampler group's ckd pin, its input
    held 100 mV over VREF, so the group's clock wiring is counted.
86. The dead zone drawn: 87.7 ps at slow with the first layout, 87.1 ps with the compact
    StrongARM and the short stage-1 outputs, 85.8 ps with the folded loads and the
    StrongARM's inputs mirrored (sampler bench on the extracted group), against 66.3 ps
    on the schematic: 29 % over it, where the plan's budget is 10 %.  Cause: the
    chain's output nodes carry 2.6 to 3.6 fF of wiring (half of it from the wires between
    stages and the next stage's input) on 7.5, 9.6 and 3.3 kohm loads, about 60 ps more
    chain delay; with those capacitors alone taken out of the extraction the dead zone
    is 73.0 ps, with all wiring out 57.4 ps.  Open: the chain's loads sized with the
    wiring counted (a lower load with more current) is the next design step.
87. Under the planted trim fault, one mismatch sample of the offset bench at fast on the
    extracted group stopped with "timestep too small" on node en in a probe transient
    (trapezoidal steps), so the run gave no value and the sign-off could not count the
    fault as caught, though the SAR had already run every trim to 31 (residual 99 mV).
    Fix: gear at default tolerances (20 % more CPU in that sample; trapezoidal steps
    damped with xmu = 0.3 also ran).
88. The wake took 2.035 us at tt in the model (1.075 us at slow and fast).  Cause: the
    acquisition gear, 1/2 code a word for 50 words against the loop's latency of about 8
    words, keeps a limit cycle of about +-4 codes (code 9 to 15 and back after the wake at
    tt); it ended with the code 2 codes past the lock point, and the votes, then all of
    one sign, wound the frequency integrator down from 58 to 11 (2^-12 code a word) before
    the proportional step brought the phase back, so the lock detector (net votes within
    +-12 in a window of 32 words) held off for 1.3 us more.  Fix: the gear steps down, 1/2
    code a word for the first 25 words, 1/4 for the next 12, 1/8 for the last 13, then
    1/16: wake 1.075 us at tt, slow and fast, training 2.93 / 3.25 / 3.25 us (logic under
    cocotb on the model lane with the block figures of the model runs of 2026-12-20); the
    logic bench's 11 cases pass.

Pre-driver skew and termination leakage at the crossed corners
---------------------------------------------------------------

Attempt 1 for both is the pre-driver of item 22 and the 360 um switch (doc/notes/crossed.rst
items 6 and 7).  Pad bench, schematic, 2026-12-20; skew figures tt / slow / fast /
slow_cold / fast_hot_lowv, "rise late" where the pad's rise comes after its fall.  Both
pad edges follow the pull-down (the rise is it letting go, the fall is it taking hold),
so a threshold shift moves the two edges in opposite directions: 75.6 ps of spread
over the five corners as built (8.9 / 11.1 / 3.4 / 52.2 / 23.4 ps).

89. Skew, attempt 2: the pull-down's turn-off made to follow the NMOS threshold as its
    turn-on does (the last stage's gates split; the NMOS that pulls pd low fed through an
    rppd RC ramp, 10 kohm rising, 5 kohm falling).  Spread 9.9 ps, but skew 87.0 / 92.2
    / 86.5 / 83.3 / 93.2 ps, rise late, and break-before-make went negative (-34 to
    -160 ps) with 675 to 1229 fC of shoot-through: the pull-up's turn-on was not delayed
    with it.  Not adopted.
90. Skew, attempt 3: attempt 2 plus a 3 kohm ramp on the pull-up's turn-on.
    Break-before-make 41 to 76 ps, shoot-through 94 to 354 fC, spread 15.4 ps, but skew
    118.0 to 133.4 ps (rise late), pad delay 342 to 495 ps (213 to 352 before) and the
    rise 62.5 ps at fast (limit 60).  Cause: the ramp that makes the release follow the
    threshold costs about 100 ps, and the fall needs a matching delay that follows
    neither threshold nor drive; three such delays (rppd on the NOR output's rise, a
    weaker series PMOS, RC on d's fall) widened the spread to 59 to 75 ps.  Not
    adopted.  Best figure stays the design as built: 52.2 ps at slow_cold, 23.4 ps at
    fast_hot_lowv.
91. Leakage, attempt 2: the switch at 0.25 um and 720 um (5.9 ohm at tt kept), its gate
    inverter doubled: 5.32 uA at fast_hot_lowv (0.48 uA at slow), pad capacitance 470.9
    to 492.0 fF, termination 52.2 to 66.6 ohm, write edges 6 to 15 ps slower.  Cause: at
    the bench's worst point, the pad at VDDQ + 60 mV, the switch conducts backwards with
    its pad end as source and 60 mV of gate drive; length only helps at 0.45 V (2.73 to
    1.47 uA, device-level run).  Not adopted.
92. Leakage, attempt 3: a series pair of 720 / 0.13 um with the pad-side n-well on the
    midpoint: 5.26 uA.  Device-level bounds: both wells at VDDQ, 2.15 / 5.59 uA (pad at
    0.45 / 1.2 V); the gate held at the pad's 1.2 V, which no supply of the block gives,
    1.45 uA; a thick-oxide sg13_hv_pmos of 2000 / 0.4 um scaled to 5.9 ohm, about 1.1 uA.
    The switch's share of the 60 ohm cannot grow (52.0 ohm at fast, 67.0 at slow, against
    51 to 69).  Not adopted; best figure 5.3 uA, the design as built 5.7 uA.

The logic's OpenROAD flow
-------------------------

93. The first routed run missed set-up by 0.69 ns at slow.  Cause: the repair after the
    clock tree, in the session that reads the SDC again, put a chain of 44 single-fanout
    buffers (+5.3 ns) on the loop's vote path, while its own slack said +0.115 ns (a
    reload of the same database showed -0.85 ns); the port budgets then counted from
    -reference_pin.  Fix: plain input and output delays from the tree's mean arrival, and
    no exception on the FIFO's storage read; 32 buffers went in, with no chain (+0.17 ns
    at slow after routing).  The reference pins as the cause is not proven.
94. ABC at a 6 ns target ran over 2 minutes (10 s at 10 ns).  Fix: 10 ns, the speed left
    to the repair after placement.
95. The timing of the routed design found drivers without parasitics: the nine unused
    reg_wdata[15:7] inputs and the tree's dummy loads.  Fix: the bench fails only on an
    unannotated driver that has loads.

The read eye of the byte (model), attempts 2 and 3
--------------------------------------------------

Model on the block runs of 2026-12-20 (samplers extracted), the logic under cocotb on the
model lane; worst bit of the byte at 1e-12, height mV / width UI at tt / slow / fast.
Attempt 1 is item 66 (79.3 / 0.436, 118.2 / 0.436, 14.8 / 0.338).

96. Attempt 2, timing: the data clock moved later against the edge clock, the edge
    interpolator at c + 11, then c + 13 (a scan of 16 to 9).  At c + 11 the sample went
    past the eye's peak (22.0 / -8.7 / -31.0 mV); c + 13 gave 116.3 / 109.3 / 59.1 mV
    at VREF, and with the threshold loop of item 97 113.0 / 112.4 / 105.8 mV and 0.433 /
    0.422 / 0.423 UI, which meets both rows.  Not adopted: the specification sets the
    data and edge interpolators 90 degrees apart (13 codes are 73.1 degrees), and at
    c + 13 the two interpolators' relative error is 4.0 to 5.4 degrees against the plan's
    4.
97. Attempt 3, threshold: the loop also moves the slicers' threshold from the edge
    samples it takes (rtl/blams_threshold.sv): on a transition an edge sample of 1 says
    the signal at the crossing stood above the threshold, and a surplus of ones steps a
    common trim code up (+-16 codes, windows of 32 words until settled, then 256).  At
    c + 16: 79.0 / 72.1 / 62.7 mV, 0.433 / 0.422 / 0.423 UI; the code settles at 0, -11
    and +9.  Adopted: the width meets its row at every corner and the worst height rises
    from 14.8 to 62.7 mV, while the height at slow falls from 118.2 mV, since the balance
    puts the threshold at the crossing level at the edge instant, not at the eye's
    middle at the data instant (VREF, at 0.70 VDDQ, stands 25 mV under the crossing
    level at fast, where the termination is low, and 23 mV over it at slow).  The first
    loop (32-word windows throughout) let the code wander over 3 to 4 codes while
    tracking; 256-word windows once settled hold it within a code.  Open: the height
    needs the data sample later against the edge sample (item 96), which the
    specification's 90 degrees rule out, or less ISI ahead of the slicers.
98. With the threshold loop in the logic, ABC in generic synthesis took 80 s (3 s
    before; 184 s in the flow's two ABC passes).  Cause: the loop's popcount and window
    sum hung on the FIFO's combinational read mux, beside the phase detector's, and ABC
    worked the joined cone; alone the module synthesises in under a second.  Fix: the
    loop takes the word from a register (one word of latency in windows of 32 and 256
    words): 4 s, and 17 s for the flow's synthesis.  Model and logic figures moved by
    one threshold code at slow (-11 to -10).
99. The routed logic missed set-up by 1.29 ns at slow with the threshold loop in: the
    repair had put a chain of 45 buffers (5.5 ns) on the phase detector's vote path
    again (item 93).  Cause: the FIFO's storage, written on rck100 and read on clk100,
    was timed as a one-cycle path between the two asynchronous clocks, set-up and hold,
    so the flow's multi-corner session saw hold misses across the crossing.  Fix: every
    rck100 to clk100 path (the FIFO's pointer, flag and storage) bounded by one period
    with no clock latencies and no hold check, as the Gray-pointer FIFO allows.
100. The flow took 1,590 CPU s (26 minutes) on two threads, which with the faulted
     model runs would have taken CI past its 200 CPU minutes.  Cause: the clock tree and
     global routing spent as much CPU on their threads as on their work (73 and 173 CPU s
     on two threads, 23 and 138 on one), and the detailed router's first passes work off
     some 2,000 violations at 55 % utilisation.  Fix: one thread and 40 % utilisation,
     1,198 CPU s (20 minutes), routed clean with +0.71 ns set-up and +0.05 ns hold.

Benches, plots and checks
-------------------------

101. The channel's freshness check (channel/checks.py) failed on another machine of the
     same kind with the same pinned packages: channel3.sp as rebuilt differed in the
     sixth digit of four values (2.79667 against 2.79666 ohm).  Cause: the fit's floating
     point differs from one CPU to another and the check asked for equal bytes.  Fix:
     the same words, and each number within one unit of its sixth printed digit.
102. The eye pictures of the lane were titled "schematic" whatever netlist made them.
     Cause: the title was a literal.  Fix: the title names the run and its netlists.
103. The bathtub's legend gave the slicers' residual offset where the threshold was
     meant.  Fix: the legend gives the threshold the logic settled at, in mV from VREF.
104. With the planted VREF fault the model stopped with an error instead of a figure: the
     threshold balance lay past the loop's +-16 codes.  Cause: the model treated an
     out-of-range balance as its own failure.  Fix: the threshold stands at the limit,
     as the logic's saturating code does, and the eye is taken there.
105. signoff stopped on the crossed-corner rows with out_of_reach given as sentences.
     Cause: the key takes the files of the three attempts' records.  Fix: the records
     under doc/attempts/, one a file.

Offset bench in one transient
-----------------------------

The bench ran a transient for each SAR step and each probe of the trip search, each
with its own operating point: 12 to 21 transients, 75 to 100 CPU s a sample at slow on
the extraction, 175 s under the planted trim fault.  A deck of one transient, the SAR
and the search stepped by .control at stops, was tried: on samples 1 to 6 at slow and 1
and 2 at fast the same codes, residuals within 0.2 mV, 0.44 / 0.42 / 0.27 of the CPU at
slow / fast / faulted (runs of 2026-12-21); withdrawn after item 126.

106. Data and edge slicer of a phase probed in one cycle: about a third of the data
     level stayed in the edge slicer's decision (2 mV at slow, sample 1).  Cause: the
     shared inp moved 150 ps before the edge slicer's aperture.  Fix: data slicers
     probe in even cycles, edge slicers in odd ones, each level standing 0.8 ns before
     its aperture.
107. SAR steps 2 to 3 ns apart ended 3 of 12 slicers one code short at slow.  Cause: a
     trim step settles over nanoseconds at slow (code 6 to 5 still one LSB off after
     3 ns, 0.02 LSB after 9 ns).  Fix: SAR decisions 8 cycles apart with the clocks
     stopped between them, and the first probe at cycle 48 (at 2.7 ns a fast trip point
     came out 1 mV low).
108. With clocks gated smoothly (no breakpoints), the solver stepped 200 ps across a
     clock edge out of a quiet stretch and lost a decision; one SAR ran to code -16.
     Fix: pulse-source clocks, whose corners are breakpoints.
109. Reading the slicers 0.76 ns after the pin edge caught a near-balance decision that
     settled only as the clock fell, and voided slow sample 6.  Fix: every slicer that
     decided in a cycle is read at one stop, 1 ns after the last source edge.

Block runs of the model, cheaper
--------------------------------

The four block decks cost about 500 CPU s a corner on this machine, nine times in a CI
run.  Now: three WCK periods a code in the interpolator deck (four for codes 16q and
16q + 1, and four throughout at the crossed corners), ``.options noopiter`` where plain
Newton fails anyway, trims set by alter in the sampler deck: 393 to 442 against 516 to
550 CPU s at tt (runs of 2026-12-21, old and new started together); phases within
0.22 deg at tt and slow, 0.46 deg at two codes at fast (the old run's own edges jump by
0.3 to 0.44 deg there), sampler figures unchanged.  This supersedes item 60.

110. Two WCK periods a code read ckdb up to 0.9 deg, and the codes after a polarity flip
     up to 0.7 deg, off the four-period table at tt.  Cause: ckdb's last edge came only
     1.9 ns after the step, and the pair switched on from hard off settles over three
     periods.  Fix: three periods a code.
111. Three periods everywhere read ckdb 0.38 deg off at slow (code 49), raised INL by
     0.06 deg, and at ss and -40 C moved 0.87 deg in a slot's last period (check:
     0.75).  Fix: one period more for codes 16q and 16q + 1; four periods at the
     crossed corners.
112. Longer maximum steps moved figures and were not kept: 40 ps in the interpolator
     deck (phases 1.2 deg, no CPU saved), 500 ps in the read tail (72 uV), 1 ns in the
     settle tail (the samplers' settling by 0.4 ns).  KLU was slower in both decks tried
     (settle 58 against 39 s, read_edges over 134 against 81 s).
113. At slow the settle deck's operating point leaves every slicer's SR latch
     metastable (both outputs at 0.58 V); it resolves about 2 ns into the run with
     about 130 uA of crowbar current, so the samplers' idle current of 42.5 uA at slow
     that the datasheet gives is mostly this; settled, it is 0.7 to 1.1 uA.  The idle
     figures at slow stand as measured until the deck starts from a resolved latch
     (mended: item 141).

The threshold loop and the gear, reviewed
-----------------------------------------

A review of the stepped gear (design review R22) and the threshold loop (R23) by a
reviewer with no part in them worked cases through the RTL and the model lane; its
findings are R25 to R32.  Logic bench figures at tt (``python3 benches/logic_bench.py``,
2026-12-21).

114. The threshold followed the data's content: the loop settles where rising and
     falling edges cross at the same instant, a point that moves with the ones density,
     and it kept adapting in DONE on user data (0x0001 for 6000 words walked LEVEL from 0
     to -16).  Fix: it adapts only on the known training PRBS (acquisition in a
     training; acquisition and alignment in a wake), holds in DONE, and a wake refreshes
     it from the held code within a bound of 24.  Case 13 (0x0001 after training: the
     code stays at 11; the old RTL walked it from +1 to -10), case 14.
115. The threshold could settle before the phase had locked: its first window started
     when the gear ended, with the phase still codes off, where the edge samples stand
     outside the crossing and the surplus says nothing.  With VREF 25 mV low and a start
     16 codes off, training ended at LEVEL 0 against a balance of +11.  Fix: the
     surplus is summed over the phase loop's own 32-word lock windows, a window counts
     only after two passed lock windows, and settling needs two quiet windows in a row.
     Case 12 (codes 11 and 10 against a balance of 11.03).
116. The gear's first stage lost 13 to 14 words: no vote arrives until the burst request,
     the synchroniser, the DRAM's latency, the deserialiser and the FIFO have passed, so
     the 1/2-code stage ran about 11 words and reached about 11 codes; wakes after a jump
     of 12 to 15.5 codes in the 0.05 UI/us ramp took up to 3.0 us in 5 of 24 cases.  Fix:
     the gear counts from the burst's first word leaving the FIFO.  Case 18 (+-12, +-14,
     +-15 codes: 1.215 to 1.535 us, against 1.395 to 2.355 on the old RTL).
117. The threshold loop ran on under the trim override and walked LEVEL to -15 with no
     feedback.  Fix: held under the override, through idle and wake too.  Case 16.
118. Both loops ran in write mode, on the IP's own write waveform: 3000 words moved the
     frequency integrator from 70 to 118 in the model.  Fix: votes and threshold hold
     while writing; the frequency integrator moves the phase on as in idle.  Case 19
     (integrator stays at 68, code 1.62 codes from the drift, reads error-free 0.105 us
     after release).
119. The logic bench never moved the threshold loop (at tt LEVEL stayed in [-1, 0]).
     Fix: cases 12 to 17 move VREF by -25, +6 (in idle), +25 and -60 mV, judged against
     the model's balance within 1.5 codes.
120. Nothing reported a threshold standing at +-16.  Fix: LEVEL (0x0E) reads [5:0] the
     code, [14] settled, [15] at limit (sticky until restart).  Case 17.
121. The bench's idle follow error wrapped at 32 codes (a 100 us idle read -184).  Fix:
     modulo 64 codes, signed.
122. An intermediate version of these fixes missed set-up at slow by 1.08 ns, on the path
     from the FIFO through the vote to the interpolator pins (8.5 ns after synthesis).
     Fix: blams_cdr works out the three codes a word can move to ahead of the vote and
     decodes their pins; the vote selects among them (5.6 ns); the routed flow then gave
     +0.872 ns set-up at slow, +0.058 ns hold at fast, no DRC violation.
123. Open from the same review: trim_add clips at +-31, so the common step is not common
     when a calibration code and the threshold together pass 31 (calibration codes -10 to
     +11 seen in the offset runs); after a 300 us idle (15 UI of drift) the wake ended
     in align_fail, not looked into.

The run of record that failed
-----------------------------

A clean-clone CI run of 2026-12-21 (d472a5b) ended in two errors, each a run that gave
no value; it was stopped in its faults.

124. Offset bench, slow sample 10: the transient collapsed (time step 6e-22 s at 66 ns,
     trouble at node en) on the step after a stop, and the search then ran every trip
     point out of range.  Cause: steps of up to 500 ps through the quiet cycles; the
     sample runs through with steps of at most 100 ps (residual 2.3 mV, 43 against
     37 CPU s).  Fix: 100 ps.

125. Row pi_cold (ss, wcs, -40 C, the slow corner with signoff's `at`): "ckd code 9:
     phase moved 0.84 deg over the last period of its slot".  Cause: the interpolator
     deck took its four periods a code only at a corner named as a crossed one, and
     signoff runs this row under the locked corner's name.  Fix: the deck compares the
     temperature and supply in use with the locked corner's.

126. With steps of at most 100 ps the one-transient offset deck collapsed again, at
     slow sample 20 (time step 1e-22 s at 64.5 ns, trouble at node en), in the next
     clean-clone run (77ea4ec, 2026-12-21); an r3_cmc resistor of the group printed a
     vmax warning just before.  Cause not found.  Fix: the deck of a transient a step
     (12 to 21 transients a sample, each from its operating point) restored; the
     one-transient deck (items 106 to 109) stays open as the way to the offset bench's
     share of CI's CPU.

127. Under the planted trim fault every trip point lies 70 to 100 mV out, and the search
     of a transient a step took 21 transients a sample (about 175 CPU s at slow), which
     makes the fault the long pole of CI's faults.  Fix: past the trim's reach (code 31)
     the outward probes start at 51.2 mV, and a bracket stops at 2 % of its level where
     that is coarser than 0.2 mV (never at a residual the trim can reach): faulted slow
     samples 1 and 2 at 75.8 and 87.8 mV (75.6 and 87.3 before), 138 against 175 CPU s
     a sample (2026-12-21); normal samples take the same probes as before.

Offset bench, cheaper
---------------------

The deck of a transient a step (items 52 to 54, 127) took 111 CPU s a sample at slow
and 203 at fast on this machine (``signoff sim``, 20 samples each, one at a time,
2026-12-21), where the plan allows 40 at slow.  It was replaced by one transient with
the four slicers on one clock, trapezoidal steps at a charge tolerance of 1 fC, and
each trip point read from the StrongARM's regeneration between a bracket's two probed
ends: 31 CPU s a sample at slow and 47 at fast (``-j 2``, a busier machine; run side
by side on slow samples 1 and 2, the old deck took 141 and 151 s, the new one 31 and
27).

128. The collapses of items 124 and 126 came back as recorded: the one-transient deck
     of 2ed2b51 (500 ps steps) at slow sample 10 at 66.06 ns, that of 77ea4ec (100 ps)
     at sample 20 at 64.52 ns, "timestep too small", trouble at node en.  Before the
     second, a probe near balance held t0e's StrongARM at x = y = 0.6 V while the step
     grew from 31 to 66 ps; its resolution fell inside that one step (x and y 0.2 V
     apart, the SR latch's qb 30 mV over the supply) and no step converged after it.
     Node en held 1.14 V within 1 uV: ngspice names the node of its last failed
     convergence test.  Cause: the truncation error's charge floor (chgtol, 10 fC by
     default) lets a 1 fF node move about 70 mV a step unchecked, so only the maximum
     step ever held the step on the StrongARM's nodes.  Fix: chgtol 1 fC.  Both samples
     then run through (residuals 2.3 and 2.5 mV), as does a trapezoidal deck with a
     2 GHz step pacer that collapsed the same way at slow sample 1.
129. The same floor moved decisions.  On 32 probes within 0.1 mV of four slicers' trip
     points (slow sample 1, one fixed sequence) against trapezoidal steps of at most
     10 ps, gear at 25 ps steps (the deck of a transient a step) decided 4 the other
     way, gear and trapezoidal at default tolerances 6 each, gear at 1 fC 2, and
     trapezoidal at 1 fC with trtol 10 one, at 38 % of the reference's iterations.
     Fix: trapezoidal steps, chgtol 1 fC, trtol 10.
130. A clocked cycle costs about 300 Newton iterations at slow however many slicers
     decide in it (1043, 898 and 1000 iterations for three cycles with one, two and
     four slicers clocked), and the lane's quarter-period phases made each cycle four
     separate edges; every transient of the old deck also paid an operating point and
     an unread first decision.  Fix: one clock for all four slicers, SAR decisions
     8 cycles apart, probes 2 apart, in one transient.
131. Halving each bracket on the 0.2 mV grid took 8 search cycles at slow sample 1,
     since the data and edge slicer of a phase share one inp level a cycle: 4473
     iterations, 43 CPU s.  Fix: the trip point is the zero of x - y between the two
     probed ends of a bracket of at most 1.6 mV (a secant on the regeneration): 3 to 7
     search cycles at slow, 5 to 9 at fast.
132. The zero of x - y moves while the StrongARM regenerates: slow sample 1's t0e from
     2.10 mV 225 ps after the clock's source edge to 1.78 mV at 350 ps, its decisions
     putting the trip point between 1.76 and 1.80 mV; at fast it settles by about
     200 ps.  Fix: the latest sample at which both ends still grow linearly, taken only
     if its zero moved by at most 0.04 mV from the sample 25 ps before; else the bracket
     is halved on, and a narrower one stays linear later.  A limit of 0.025 mV took 1 to
     3 more cycles on 13 of 20 slow samples (4.7 a sample against 3.75) for trip points
     within 0.10 mV of these.
133. x - y read linearly between time points (steps of 15 to 45 ps against a growth of
     e in about 30 ps) is up to a quarter off.  Fix: log-linear, exact for an
     exponential.  A sample beside a time point past 0.6 V is not read (the stand-in's
     clipped growth put a zero 0.02 mV off); at 0.4 V the search took 4.85 cycles a
     sample at slow and 8.0 at fast, against 4.15 and 6.9.
134. Outward probes doubled their step at every cycle a slicer waited for its phase's
     level: with the trim's sign swapped, three stand-in slicers probed past 204.8 mV.
     Fix: the step doubles only after that slicer's own probe.
135. The stand-in's regeneration, timed from the first time point after its clock
     crossed mid-rail, jittered by about 7 ps from cycle to cycle and put a zero 0.09 mV
     off.  Fix: timed from the deck's clock grid.
136. Not kept (slow sample 1): the clock held high for 1 ns so that the read falls on
     its fall (3.5 % fewer iterations), the read 1.9 ns after the edge with a probe
     every third cycle, KLU, itl4 = 30 and xmu = 0.4 (none); smooth clock edges without
     breakpoints, which turned decisions 2 mV from the trip point (not looked into);
     chgtol 3 fC (20 % fewer iterations, but zeros 0.11 mV apart on slow sample 3).
     Kept: trtol 10 with noopiter, 22 % fewer.
137. Codes against the deck of a transient a step: 3 of 80 slicers at slow differ by
     one (samples 7, 9 and 10), none of 80 at fast.  Each time one of the two codes
     leaves the trip point within 0.2 mV of VREF (0.10, 0.10, 0.19 mV), where the SAR's
     decision turns on the decision before it, the clock phases and that deck's own
     numerical error (item 129).  Not changed: both codes are the SAR's answer for a
     slicer at balance, and the residual differs by one trim step.  Trip points at
     equal codes lie within 0.28 mV at slow (mean 0.10 mV, on average 0.06 mV nearer
     VREF) and 0.20 mV at fast.
138. Open: the deck reads x and y under the extraction's flat names (xs0.xd_x and so
     on); on the schematic group (``signoff sim ... --schematic``) these are missing
     and the bench stops with errors.

Block runs of the model, cheaper again
--------------------------------------

The block runs started benches model and lane at 400 to 430 CPU s a corner, six times
in a CI run, against the plan's 300 for the block runs, the model and cocotb together
(design review R15).  Now six decks: clock_loads, settle and vref_settle in place of
the one settle deck, the sampler deck's sweep without its unused edges, the read tail
in steps of up to 1 ns, the interpolators' enable run 65 ns long at the locked
corners.  ``python3 -m blams.blocks --corner C`` under ``/usr/bin/time``, old decks
(the previous commit) and new run one after the other, 2026-12-21, with the machine
loaded by other work (load average 8 to 12 on 8 cores, which raises every CPU figure by
up to 2x): 494 against 674 CPU s at tt, 556 against 635 at slow, 538 against 609 at
fast.  The interpolator deck is 55 to 64 % of it and is near its floor (items 144 and
147): the plan's 300 s for blocks, model and cocotb is not shown on this machine.
Figures against the old decks' runs: interpolator phases within 0.07 / 0.03 / 0.11 deg
(tt / slow / fast; the old deck's own phases move by 0.1 to 0.15 deg when its clock
loads are rounded to 1 aF), sampler figures within 0.03 ps and 0.005 mV, read and
crosstalk responses within 0.073 mV, settling times within 1.3 % but for the
interpolators' at slow (item 144), idle currents within 1.5 % but for the samplers' at
slow (item 141) and at fast (0.0109 against 0.0102 uA).  The tt file of record
(model/params_tt.json) predates item 110: today's decks, old and new, read its phases up
to 0.14 deg apart.

140. The settle deck ran five sampler groups for 200 ns although only VREF needs that
     long: the clock-load probe (a group, a flop, a divider) is read in its first 5 ns,
     and the measured slicers' bias current is within 0.005 % of its 200 ns value by
     40 ns.  Fix: three decks, clock_loads (5.5 ns), settle (termination and the two
     sampler phases, 50 ns) and vref_settle (VREF with the two sampler phases it feeds,
     200 ns): 18 to 25 against 52 to 80 CPU s a corner.  Loads the same to 0.1 aF,
     settling times within 1 %; the interpolator run now starts after the short
     clock_loads run.
141. Item 113 mended: an ``.ic`` holds a 0 in every SR latch of settle.sp and
     vref_settle.sp.  The samplers' idle current at slow is 0.72 uA (42.4 with the
     latch's crowbar); the operating point takes 65 iterations in place of 295.  At tt
     and fast the idle figure moves by under 1 nA (the old deck also held the clock-load
     probe and the slicers' static pins shared it); holding a 1 gives the same.  The same
     ``.ic`` in read_edges.sp saved 30 of 960 iterations, and in clock_loads.sp none
     while moving c_sa by 0.02 %: not kept there.
142. vref_settle in steps of up to 2 ns (nothing is faster than VREF's 22 ns after the
     first few): 58 % fewer iterations, VREF's settling 0.3 ns (0.2 %) shorter than with
     0.5 ns.
143. read_edges in steps of up to 1 ns (item 112 tried 500 ps and dropped it for 72 uV):
     the responses move by 73 uV at most (tt; 67 at slow, 73 at fast), the crosstalk by
     17 uV, against the 1 mV that the model needs; 21 % fewer iterations at tt.
     trtol = 1 with 500 ps steps left 0.82 mV on the falling edge: dropped.
144. The interpolators' enable run lasted 95 ns at every corner, for ss at -40 C.  Fix:
     65 ns at the locked corners (settled by 38 ns): 30 % fewer iterations in the enable
     run, 8 % in the deck.  Its figures move with the later window, since the
     interpolators' current still creeps by 0.1 % in 5 ns at 95 ns: the active vdd_pi
     reads 1.1 %, 2.0 % and 0.5 % lower at tt, slow and fast, and the settling time,
     which counts whole clock edges, one edge earlier at tt (24.78 against 25.08 ns) and
     slow (36.50 against 37.75 ns); the restart waits that the logic takes from it stay
     5, 6 and 4 words.
145. With the 65 ns enable run the stepping run at fast failed ("cke code 14: phase moved
     -0.96 deg over the last period of its slot").  Cause: the deck found each clock's
     phase from the first rising edge after tenrun - 1.3 ns, which at fast fell 3 ps
     into an edge of cke, and ngspice's meas returned a time 57 ps before it, so the
     edge interpolator's code steps came 57 ps off its clock.  Fix: the run's last
     rising edges (rise=last), the same times wherever the old search worked.
146. The sampler deck swept 36 data edges, one a clock; the boundaries' cubics read
     edges 1 to 10 (setup) and 17 to 32 (hold) at tt, slow and fast.  Fix: edges 0 to 11
     and 16 to 33 only (two pulse sources in series): 45 clocks in place of 51, 12 %
     fewer iterations, boundaries within 0.012 ps, tau within 0.04 ps, the trim table
     within 0.007 mV.
147. Tried and dropped in the interpolator deck: (a) WCK as B sources, the same
     trapezoid without the breakpoints whose step cuts make a third of the time points:
     22 % fewer iterations, but phases moved up to 0.67 deg and the idle current from
     14.1 to 10.7 uA.  (b) The edge interpolator stepped at the data one's code, its
     edges on the data clock's: 10 % fewer iterations in the stepping run, but in the
     enable run at code 0 the idle vdd_pi read 12.1 against 14.1 uA, and with both
     polarity switches flipping in one slot cke and ckeb moved up to 0.23 deg (the WCK's
     50 ohm carries both kicks).  (c) The two interpolators in decks of their own:
     85,500 iterations each against 95,000 for both, no CPU saved, phases 0.08 to
     0.11 deg apart on average, 0.31 at most.  (d) abstol 1e-9 and vntol 1e-5: 1 to 3 %
     fewer iterations, idle current 14.12 to 14.18 uA.  (e) reltol 2e-3: 7 % fewer;
     trtol 10: 4 %; gear: 16 % more, phases 0.57 deg.  (f) The edge interpolator at the
     data one's code + 32, its edges on ckdb's, with code 16 kept for the enable run: 2
     to 10 % fewer iterations in the stepping run, but phases moved up to 0.45 deg
     (ckeb at fast), ckd's too (0.26 deg): the interpolators couple through the WCK.
148. Tried and dropped elsewhere: steps of up to 15 and 20 ps in the sampler deck (gear):
     tau moved 1.0 and 3.1 ps, the hold boundaries 1.6 and 3.1 ps; its 10 ps stay.
     Source stepping at once (gminsteps=0) in place of gmin stepping: the same figures,
     but only 2 % fewer iterations in the sampler deck, 4 to 11 % in read_edges (none at
     fast, responses 0.15 mV apart at tt) and 24 % in the 5 ns clock_loads deck.

The logic's flow on less CPU
----------------------------

Runs of 2026-12-21 on this machine, which other work held at a load of 2 to 14 on its 8
cores.  The same stage took up to 1.5 times the CPU seconds from one run to the next, so
settings were judged by the detailed router's violation counts, which repeat exactly
from run to run and at any thread count.  The flow as of e23304c took 2,725 CPU s on one
thread (2,198 of them in detailed routing) and 2,528 on two.

150. Detailed routing stood at one violation from its 4th to its 19th pass, four of them
     "stubborn tiles" passes of about 2.5 CPU minutes (580 of the stage's 2,198 CPU s):
     Metal3 spacing between clk200's route and a VDD via stack of the core ring.  Cause:
     the platform's ring ends 1.25 um inside the die, a stack from Metal1 to TopMetal1
     stands wherever a rail meets its east and west sides, and the east and west pins
     (Metal3) lie 0.5 um outside those stacks, so a pin on the track beside a rail's
     stack can only leave past it.  Fix: pins on the north and south edges only
     (PLACE_PINS_ARGS), where the ring has no stacks.  Alone it left more violations in
     the first three passes (2396, 966, 792 against 2404, 795, 642); item 151 takes them
     back.
151. Pin access took 183 CPU s and ran twice, before global routing and again in
     detailed routing.  Cause: its row patterns put each pair of abutting cells' access
     points through a full rule check (4,551 rows of abutting cells, most of the time in
     the checker's setup).  Fix: a site of padding each side of every cell
     (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT): 31 to 47 CPU s a time,
     and the first three passes left 2070, 507 and 326 violations, for 0.8 % more cell
     area.
152. Reusing the global router's pin access in detailed routing (-no_pin_access in
     DETAILED_ROUTE_ARGS) routed the same, pass for pass, but the flow stopped once an
     antenna violation after routing brought in a diode and the router ran again with the
     same arguments: the new diode had no access points (a crash in the guide processor in
     one run, DRT-0218 in another).  Not kept; with padding the second pin access is
     cheap.
153. The first three passes of detailed routing, which reroute every net, took 6 to 7
     CPU minutes each and left some 2,000 violations, nearly all on Metal2.  Cause: with
     0.3 of every layer held back, global routing put nearly all vertical wire on Metal2
     (35 % used, Metal4 1 %), among the vias onto the cells' Metal1 pins.  Fix: 0.75 of
     Metal2 held back (flow/fastroute.tcl), Metal2 63 % and Metal4 16 % used: 1364, 158
     and 81 violations, and no antenna violation left after routing.  0.6 gave 1610, 309
     and 208; 0.85 gave 1278, 107 and 86 but ended on a stubborn pass, for the same CPU as
     0.75.
154. After routing at item 151's setting one net (a buffer driving eight gates) broke the
     antenna rule, and the flow's repair routed again: pin access and two full passes,
     about 280 CPU s.  Repair in global routing with a ratio margin of 20 or 40 %
     (repair_antennas in POST_GLOBAL_ROUTE_TCL) found nothing more to repair, so the
     routed net ran well past its global estimate.  Not kept.  At item 153's setting no
     net breaks the rule, but a later RTL may again cost a second route.
155. Not adopted, each against item 151's setting: 50 % utilisation (2133, 611 and 477
     violations, detailed routing 1,986 against 1,801 CPU s); Metal4 as the top routing
     layer (2223 in the first pass, which was no cheaper); 0.5 of Metal3 held back beside
     0.6 of Metal2 (1610 and 279, as with Metal2 alone).

With items 150, 151 and 153 the flow took 1,253 CPU s on one thread, and 1,294 CPU s and
11 minutes with detailed routing on four, routed clean with +0.845 ns set-up and
+0.052 ns hold slack (the datasheet's flow section).

The pattern-filtered phase detector (model)
-------------------------------------------

Model on the block runs of 2026-12-21, ``python3 -m model.lock_study`` at each corner;
the byte's worst height at 1e-12, tt / slow / fast (doc/notes/model.rst, the pattern
filter).

160. The filter alone misses the read eye height row.  With vote_filter = 3 (four
     equal bits before a voting transition) the height is 104.1 / 97.8 / 88.1 mV at a
     dither of +-1.6 codes and 112.9 / 106.7 / 98.6 mV at +-1.0 (77.1 / 68.9 / 63.5 and
     85.1 / 80.4 / 74.7 with plain votes).  Cause: four equal bits settle the bit before
     the transition only as far as the skin tail lets them, so the filtered median
     crossing comes 0.040 to 0.043 UI later than the plain one while the eye's tallest
     point lies 4.8 to 5.4 codes after the plain lock; the sample still stands 3.5 to
     4.1 codes before it.  Fix, in part: filter 3 for tracking with the dither at the
     pins within +-1 code meets tt and slow.  Fast stays 1.4 mV short; open.
161. Less capacitance at the pad, estimated as a lever: the pad node's pole moved from
     475 to 145 fF behind 27.3 ohm in the fast responses changes the height by 0.0 to
     +1.5 mV and leaves the sample's place in the eye where it was (0.338 UI plain,
     0.381 UI with filter 3).  Cause: a 13 ps pole delays every edge alike; the lopsided
     eye is the skin tail's.  Not pursued.  The estimate is lumped (the line's echo of
     the pad's capacitance is unchanged); no transistor run was made.

The pattern filter on the votes
-------------------------------

Logic bench at tt on the model lane (``python3 benches/logic_bench.py`` and its
``--study``, 2026-12-21); model figures.

180. The mask of voting positions, computed from the word as it leaves the FIFO, added two
     gate levels and the read word's fanout to the vote path.  In a pre-layout estimate at
     slow (yosys mapping to the kit's slow library, OpenROAD placement, repair_design and
     repair_timing, OpenSTA, ideal clocks, not the flow) the FIFO-to-pin path grew from
     15.9 to 17.5 ns before repair, and repair left -0.17 ns at 10 ns where the plain
     detector closed.  Fix: the mask is worked out a word ahead from the FIFO's next entry
     and registered (15.4 ns before repair, closed after it, as the plain detector).
181. With the whole gear on plain votes, one wake after a phase jump in the ramp took
     2.175 us (case 18, vote_filter 2).  Cause: the plain and the filtered lock points lie
     0.8 to 1.5 codes apart, and after the gear the proportional path walked that far with
     the frequency integrator released, which wound F to 74 to 120 (2^-12 code a word)
     against the ramp's 66.  Fix: the gear's last step (1/8 code a word) votes under the
     filter while F is still held; wakes 1.215 to 1.535 us, F 60 to 81.
182. Cases 14 and 15 failed with vote_filter 2: the threshold settled at -8 against the
     model's -10.07 (VREF 25 mV high) and a refresh held 11 against 8.46.  Cause: the loop
     balances the filtered transitions, whose crossing level differs from the plain
     detector's balance that the model gives.  With the bounds scaled to the filtered
     count of transitions the codes stayed the same, so the balance moved, not the dead
     band.  Fix: cases 12 to 17 run with vote_filter 0.  Open: the cases under the filter
     need the model's balance for the same filter, and the bounds (8 and 24) were set for
     the plain count of transitions, 2^n times the filtered one.
183. The dither figure of the logic bench (the code's peak-to-peak about a straight line
     over the ramp) holds the interpolator's INL: on the ramp the code sweeps the INL's
     1.23 codes peak-to-peak (a period of 16 codes), which the loop takes up.  The data
     clock's phase spread 2.20 codes where the code spread 3.08 (vote_filter 0, K_P 1/16,
     seed 1).  Fix: the bench also prints the phase's peak-to-peak
     (phase_dither_codes_pp).  Open: the model bench still takes half the code's
     peak-to-peak as the dither.
184. A write of vote_filter just after reset was lost in the lock-code case, whose first
     setting then ran at the reset value.  Cause: the register block was still held by
     its reset synchroniser.  Fix: the case waits 4 words first.
185. With vote_filter 0 the wake's done flag came at 1.78 us instead of 1.46.  Cause: the
     bench read LOOP over the register bus during tracking, which moved the idle by a
     word and the done flag by a lock window.  Fix: the bench reads the register's net.
186. Dither at the pins, attempt 3: K_P of 1/32 code (the gear kept at 1/2, 1/4 and 1/8)
     and the pattern filter held the data clock's phase to 1.81 to 2.08 codes
     peak-to-peak on the ramp (means of three seeds; 2.15 to 2.32 at 1/16), the code
     itself to 2.54 to 2.80.  Cause of the rest: the stability factor K_P / (K_I D)
     halves to 16 and the frequency integrator wanders further: at vote_filter 2 F stood
     at 49 against 66 when write mode began, so the code ended 12.8 codes off the drift
     (case 19, limit 8), and a wake after a -15 code jump took 2.175 us (case 18).  Not
     adopted: K_P stays 1/16 code; open.

The pattern filter at its reset value
-------------------------------------

vote_filter = 3 at reset (VOTE_FILTER), logic bench at tt on the model lane and the model
bench at tt, slow and fast (``python3 benches/logic_bench.py``, ``python3
benches/model_lane.py model --corner C --plot``, 2026-12-21); model figures.

165. Cases 12 and 15 ran at vote_filter 3 with the threshold loop counting the filtered
     transitions, against the model's balance of the same transitions.  Training ended
     at 11 from both far starts against 12.88 (VREF 25 mV low), 1.88 codes off against
     the case's 1.5, and at -7 against -8.29 (25 mV high).  The model bench's runs held
     +1, -6 and +7 at tt, slow and fast where the model put 1.77, -8.74 and 9.28, while
     its heights assume a threshold within one code of the balance.  Cause: a 32-word
     window holds about 32 filtered transitions instead of 256, so its surplus moves 2.1
     a code (model, tt) and the bound of 8 is a dead band of about +-3.8 codes.  A bound
     scaled by 2^-n would leave a window's own spread (about 6) in charge.  Fix: the
     threshold loop counts every transition again, while the phase loop keeps the
     filtered votes.  At the filtered lock the edge samples of every transition balance
     within 0.35 code of the filtered ones (model, the byte at tt and slow), so the
     target stays and the dead band returns to about 0.6 code.  The model's
     threshold_balance follows (every transition, at the filtered lock).  The model
     bench's runs then held +1, -9 and +9 against 1.78, -8.40 and 9.30.
166. Cases 12 and 15 still miss after item 165: 11 and 12 against the model's 12.94, and
     -10 against -8.31, 1.94 and 1.69 codes off.  Cause, in part: the model lane's own
     balance lies 0.55 to 0.65 code from the statistical eye's.  Counting the edge
     samples of the time-domain lane at codes 60 and 61 (the filtered lock is 60.25)
     over 16,124 transitions each gives a balance of 12.3 and -8.85 codes (+-0.3), and
     the filtered transitions alone give 12.35 and -8.8.  At vote_filter 0 the logic
     settles where the eye puts the balance (11 and 10 against 11.03, -10 against
     -10.07).  The lane carries PRBS-7, whose 127 patterns
     hold 8 runs of four or more, where the eye takes random bits; that was not traced
     further.  The rest is the loop's own spread, about a code a window.  Not fixed;
     cases 12 and 15 stay listed misses.  With vote_filter 0 they pass as before.
167. Case 18 at vote_filter 3, with the threshold of item 165 not yet changed: a wake
     after a -14 code jump took 2.495 us (done at 2.74) against 2 us.  In copies of the
     case with seeds 2 and 3, the -15 code jump of seed 3 took 3.775 us and did not reach
     done within 4 us.  At vote_filter 2, seeds 1 to 3 passed (worst 1.855 us).  Cause:
     the gear's wide steps vote plain and so head for the plain lock point, 1.5 codes
     earlier than the filtered one the code held before the idle.  A jump of -14 or -15
     codes puts the code 15.5 to 16.5 codes from the plain lock, near half a UI, where the
     plain votes have no sign (the edge sample sits in the middle of a bit).  In the
     failing run the top stage covered 6.5 of its 12.5 codes, the phase left the gear 4
     codes from lock, and K_P walked it back in 1.3 us with about half the words voting,
     while F wound from 68 to 15.  After item 165 seeds 1 to 3 passed (1.215 to 1.535
     us), but the reach one way is still 16 less 1.5 codes.  A gear on filtered votes
     would cut the top stage's reach to about 6.6 codes (one vote a word, 47 % of words
     empty).  Open.
168. Read eye height at fast, attempt 4: the pattern filter at 3 (the model's lock and
     threshold follow it, R35) with the dither taken as half the data clock's phase
     spread (+-1.15 codes at fast; doc/notes/model.rst, the dither range) gives 96.1
     mV at fast against 100 (111.8 at tt and 105.0 at slow meet it).  With the
     threshold counting the filtered transitions the same runs gave 94.9, 111.6 and
     103.9 mV.  Cause: at fast the filtered lock still stands 4.05 codes before the eye's
     tallest point, and the fast eye is the lowest (109 mV at VREF at its best against 165
     and 193); the lock study gives 98.6 mV even at the plan's +-1.0 code.  Best figure:
     96.1 mV.  What is left: a dither within +-0.9 code at fast (100.3 mV there, 101.9
     at +-0.8, 113.2 with none; same parameters), which K_P of 1/32 code did not reach
     without the frequency integrator's wander (item 186), or a lock later than the
     filter's (items 96 and 160).
169. Cases 12 and 15 of item 166, cause: the bench judged the logic against the statistical
     eye's balance of a bit with no offset, which is not the balance of the edge samples
     the logic counted.  Three parts, from the exact expectation of the lane's edge samples
     (``model.lane_td.BurstEdges``, VREF 25 mV low, tt).  The lane's calibrated edge
     slicers trip 0.80 mV above VREF (the SAR truncates, and the trip point at code 0 is
     +0.795 mV), which the bench's bit left out: 0.35 code.  The neighbours' PRBS-7 are
     shifts of the burst's own sequence and run in step with it, so their crosstalk
     against its transitions is a fixed pattern set by the burst's start bit: over 16
     start bits the balance at code 60 lay between 11.67 and 12.85, at code 61 between
     12.53 and 13.99.  And the lane holds two or three whole codes, whose balances differ
     by about a code (11.32 at code 49, 12.32 at 50).  The eye keys its densities right:
     with random victim bits and no crosstalk the lane's balance at codes 59.5 to 61 lay
     within 0.1 code of the eye's (two seeds of 2000 words), and the lane's filtered lock
     is the eye's within 0.1 code.  Fix: each training and refresh is judged against the
     balance of the same lane, burst, VREF and trims over the data codes it held in the
     windows it settled on, measured by BurstEdges.  Against that reference the RTL of
     item 165 ended 1.32, 0.19 and 0.91 codes off (cases 12 and 15, seed 1).
170. Case 14's refresh held its code where the balance had moved.  With VREF 6 mV up in
     the idle (2.5 codes) it kept 11 against the eye's 10.33 and passed only because the
     eye's balance lay above the lane's.  Cause: the refresh bound of 24 was two
     standard deviations of a window's sum at the plain lock, where the sum moved 15 to
     25 a code.  At the filtered lock it moves 4.5 to 10.5 a code and spreads 8.4 rms
     (105 windows at a held code, VREF 25 mV low and high, and the lane's expected sums),
     so 24 waited for a balance 2.5 codes or more away.  In 12 such refreshes (seeds 1 to
     4, three VREF and phase settings) 9 ended more than 1.5 codes from the new balance.
     Fix: the refresh judges against BOUND (8), and 3 of the 12 did (2.04 to 2.39 codes
     off: a window read quiet where its expected sum was -14 to -23).  Open: a refresh of at most two
     windows cannot follow a move of 2.5 codes every time, and more windows would need
     the ALIGN time-out of 128 words to grow.
171. The training's settle rule (single windows, settled by two quiet ones in a row or a
     step back) stopped on the side it came from.  A statistical model of the rule on the
     measured gain and spread (9.5 a code, 8.4 rms a window) gave a mean error of 0.60
     code, a bias of -0.42 code and 5 % of trainings more than 1.5 codes off.  A smaller
     bound did not help, since the spread decides.  Fix: after its first quiet window or
     first step back the loop judges the sum of two windows and settles on a quiet pair or
     a step back: 0.49 code, -0.27 and 1.5 % in the same model, 1.7 windows (0.55 us)
     longer.  In the RTL, over 12 trainings (seeds 1 to 4, VREF 25 mV low at two start
     phases and 25 mV high) the mean error was 0.50 code (worst 1.19) against 0.53 (worst
     1.32) with the old rule, so the gain in the bench is small.  Training at tt took
     4.035 us against 3.715.
172. Found, not mended: the lane's model takes the bits older than a word's window as
     settled, while an edge just inside the window still lacks the 2.7 mV that its held
     tail never recovers.  A sample's level so carries up to 1.4 mV, either sign, that
     depends on its place in the word.  Lumping the old bits as the eye does moved the
     lane's balance by 0.05 to 0.1 code (no crosstalk, codes 60 and 61).  The reference of
     item 169 is taken on the same lane, so it holds the same error.  Open.
173. The model's eye height took its threshold codes within a code of each bit's balance
     in the eye, while the logic ends within 1.5 codes of the lane's own balance, which
     lies up to about a code from the eye's (item 169).  Fix: the model bench finds the
     eye's balance for the lane's own slicers (their residual offsets at the calibrated
     trims) and widens the spread to the distance of the code the logic held from it, and
     prints both balances beside the code.
174. The model bench at fast gave 93.8 mV after items 170 and 171, against 96.1 (row 100).
     Cause: the training took 0.32 us longer, so the ramp's tracking met other noise, and
     the data clock's phase spread 2.56 codes instead of 2.29, a dither of +-1.28 codes
     instead of +-1.15.  The same parameters with +-1.15 give 96.1 mV, and the threshold
     (+9, spread one code) is as before.  Over seeds 1 to 4 the phase spread at fast was
     2.41 to 2.59 codes on this RTL and 2.29 to 2.70 on the one before.  Open: the dither
     comes from one run's peak-to-peak, which moves the height by about 2 mV either way.

The serdes bench at the samplers' own q delay
---------------------------------------------

190. The serdes bench gave 372 ps of setup margin at slow for the first retiming flops,
     where the drawn samplers leave about 136 ps (design review R36).  Its stand-in
     streams switched a fixed 200 ps after the bench clock source's edge.  The
     extracted samplers switch q 314 ps after their clock pin at slow, and the pin lies
     115 ps after the source, so the stand-ins ran about 230 ps early.  Cause: the
     200 ps was an early estimate of the sampler's clock-to-q, counted from the source,
     and was never checked against the drawn group.  Fix: the bench measures the
     extracted group's q delay at its own corner in a short deck (20 to 25 CPU s),
     takes the RX deck's clock-pin delays from a clock-only pre-run, and places every
     stream transition at the q delay after its sampling pin.  A transition more than
     5 ps off fails the bench.  Margins with it (``make serdes``, 2026-12-21): setup /
     hold 275.6 / 584.8 ps at tt, 135.5 / 690.5 at slow, 368.2 / 511.5 at fast.  Open:
     135.5 ps at slow against the plan's 200.  The retiming clocks in the lane and the
     samplers are unchanged, and the next sampler design is to mend it.
191. The q delay deck found no operating point with ss devices at -40 C (row
     serdes_cold, ``signoff sim signoff/blams.toml serdes --corner slow``: timestep too
     small at t = 0).  Cause: the dff that loads qd and qe holds its storage nodes
     through off devices only, as in item 58.  Fix: rshunt of 1 Tohm, as in the
     bench's other decks.  The q delay at slow stays 314.3 ps, and at ss and -40 C it is
     322.9 ps.
192. lane/samplers.sp opened with 14 lines of summary and lane/pi.sp with 35, and
     lane/pi.sp quoted an INL of 4.1, 4.0 and 4.5 deg from the first interpolator bench,
     which the bench no longer gives (3.95, 3.91 and 4.37 deg in the datasheet).  Cause:
     summaries and corner figures were written into the netlists as the designs went.
     Fix: one-line headers.  The reasons for sizes stay beside their devices, and the
     conventions, corner figures and rejected options went to the design notes.  No
     device line changed, and LVS of the drawn group still matches.
193. The test of the model's figures of record with the plain detector
     (tests/test_model_eye.py) failed on another machine of the same kind: eye height
     146.82017623 against 146.82017618 mV, width 0.53537448 against 0.53537449 UI.
     Cause: it asked for the figures within 1e-9 mV and 1e-12 UI, and the model's
     floating point differs from one CPU to another.  Fix: within a unit of the sixth
     digit, as the channel's check of item 101.
