Blams datasheet
===============

One DQ bit slice, read and write, of a GDDR-style memory-controller PHY at 1.6 Gb/s
NRZ, IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd, rhigh, cap_cmim, the kit's ESD
diodes).  Circuit figures are from ngspice 45 on the kit's models.  The sampler group
is drawn: every run that simulates it (the lane, the model's block runs, the sampler
and offset benches) takes its extracted netlist (Magic, capacitance only), and those
figures are "extracted"; the other blocks are schematic-level, with wire-load
estimates.  Tables that predate the layout say so.  Figures marked "model"
come from the NumPy model, whose parameters are measured on transistors at the same
corner, with the logic (SystemVerilog, cocotb on Icarus) closing its loops around it.
Each table names its run.  The specification's limits are in signoff/blams.limits.toml;
rows not yet met stand in signoff/pending.

Corners (the locked limits): tt (tt, 1.20 V, 27 C); slow (ss, res/cap wcs, 1.14 V,
125 C); fast (ff, res/cap bcs, 1.26 V, -40 C).  VDDQ = VDD at each corner.

The lane, trained by its own logic
----------------------------------

Run: ``make lane`` (``python3 benches/model_lane.py lane --corner C``), the same script
as bench ``lane`` of the sign-off.  At each corner the lean block runs on transistors
give the model its parameters, the logic trains from reset on the model's time-domain
lane, and the codes it found (data interpolator code_d, edge code_d + 16, four trims)
drive one ngspice transient of the whole lane: the bench channel, the DRAM bench, both
neighbours, a preamble, a 64-bit PRBS-7 read burst (seed 0x7F), turnaround, a 64-bit
PRBS-7 write burst (seed 0x55).  Every bit is compared with those sent.  Runs: the
sign-off's bench lane in CI on clean clones of d472a5b and 77ea4ec, 2026-12-21, with
the same figures (``make lane CORNER=C`` runs the same script); the samplers extracted, the other
blocks schematic, the codes from the model and the logic (the threshold loop adapting on
the training bursts only, the gear counted from the burst's first word).

=======================================  ==========  ==========  ==========  ==============
figure                                   tt          slow        fast        limit
=======================================  ==========  ==========  ==========  ==============
code_d found by the logic (edge +16)     59          52          0           --
threshold code (all four trims)          0           -11         +9          +-16 (range)
lane.errors (read + write, 128 bits)     0           0           0           0
lane.read_energy_pj_per_bit              8.45        6.97        10.32       <= 18 at tt
read eye at the IP pad (mV / UI)         343 / 0.78  357 / 0.84  326 / 0.69  --
read eye at the slicer input (mV)        304         312         283         --
model's eye at the same instants (mV)    305         314         283         --
lane.eye_height_error_pct                0.38        0.73        0.03        <= 20
data clock vs read eye middle (UI)       +0.12       +0.19       +0.06       --
write eye at the DRAM pad (mV / UI)      285 / 0.70  287 / 0.62  336 / 0.81  --
term_ohm (read, low level)               58.95       66.91       51.99       51 .. 69
drv_pd_ohm (write, low level)            39.12       45.60       33.19       34 .. 46
vref_mv                                  839.7       798.6       881.6       0.70 VDDQ
channel delay (ps)                       657         626         701         --
lane transient CPU (s)                   704         583         786         900 (plan)
block runs and model CPU (s)             339         345         356         300 (plan)
block runs alone, old / new decks (s)    674 / 494   635 / 556   609 / 538   --
=======================================  ==========  ==========  ==========  ==============

The CPU rows above but the last are the clean-clone CI runs' figures, before the block
decks of 2026-12-21 (doc/failures.rst items 140 to 148).  The last row: ``/usr/bin/time
python3 -m blams.blocks --corner C --out build/params_C.json`` (user + system of the
process and its ngspice runs, three at once), the four decks before the change and
the six after it run one after the other at each corner, 2026-12-21, on this machine
while other work kept its load average at 8 to 12 on 8 cores, which inflates every CPU
figure; the interpolator deck is 297 to 343 s of the new figures.  Wall time 346 / 406
/ 398 s against 532 / 499 / 480 s.

The slicer-input eye is the noiseless opening at each data slicer's input (after its
mux) over the bits it decides, at its own clock's rising edges plus the aperture
centre from the same run's block measurement (-156 ps at tt on the extraction); the
model's is taken at the same instants over the same bits with the same neighbours'
bits, and the error row compares the two.  The calibration's trims are all zero (the
extracted group's clocked offset at code 0, 0.5 to 1.0 mV, is under half the trim's
2.2 mV step; with mismatch the offset bench shows codes from -9 to +7), and the
threshold loop adds its common code to all four: the crossing level stands 23 mV under
VREF at slow and 25 mV over it at fast (design review R23).  The trained code puts the
data clock within 0.19 UI of the pad eye's middle at every corner (the extracted
group's aperture comes 40 to 45 ps earlier than the schematic's, and the clock with
it).  The
operating point comes from source stepping at every corner (1.2 to 1.9 CPU s; the
transient fallback of the first lane is gone, doc/failures.rst item 41).  A short run
proves no low error rate.  Pictures: ``doc/img/eyes_tt.png``, ``eyes_slow.png``,
``eyes_fast.png`` (``make eyes CORNER=C`` or ``make plots``, benches/plot_eye.py), from
the lane runs above: the read eye at the IP pad with the data clock pins' edges marked
(the decision comes an aperture, about 0.25 UI, before them) and the write eye at the
DRAM pad, noiseless.

Energy by block group (the same runs, one supply source a group; ``python3
benches/lane_bench.py --analyse build/runs/lane_C --params build/runs/model_C/params.json``
re-reads them).  Read and write: the supply energy over the 64 bits of each burst at
the IP pad, pJ/bit (the runs above).  Idle: the power with en_term, en_clk, en_samp
and oe low, mW, from the block runs of the lane runs of 2026-12-20 at the same corner (each group's current with its enable
low; VREF on), except the TX clock path (vdd_tx over the read window, where it runs as
in idle) and the deserialisers (vdd_des before WCK's first edge, clocks still), which
the block runs do not hold.  The plan's section 9 budget (tt) in the last column.

==================================  ====================  ====================  ====================  ===========
group (supply pin)                  tt read/write/idle    slow                  fast                  plan (read)
==================================  ====================  ====================  ====================  ===========
termination (vddq_term)             4.45 / 0.00 / 0.00    3.73 / 0.00 / 0.00    5.25 / 0.00 / 0.00    4.5
interpolators + cml2cmos (vdd_pi)   2.00 / 2.00 / 0.02    1.55 / 1.55 / 0.02    2.55 / 2.55 / 0.01    2.2
clock buffers (vdd_ck)              0.24 / 0.24 / 0.00    0.21 / 0.21 / 0.00    0.28 / 0.28 / 0.00    0.3
samplers + DACs (vdd_samp)          1.19 / 1.19 / 0.00    0.97 / 0.97 / 0.05    1.56 / 1.56 / 0.00    0.5
deserialisers + dividers (vdd_des)  0.16 / 0.15 / 0.00    0.14 / 0.14 / 0.00    0.17 / 0.18 / 0.02    1.0
vref (vddq_vref)                    0.09 / 0.09 / 0.14    0.08 / 0.08 / 0.13    0.11 / 0.11 / 0.18    0.1
TX clocks, ser, mux (vdd_tx)        0.33 / 0.72 / 0.53    0.29 / 0.61 / 0.46    0.40 / 0.85 / 0.63    0.6
driver and ESD (vddq_drv)           0.00 / -0.10 / 0.00   0.00 / -0.09 / 0.00   0.00 / -0.10 / 0.00   --
total (pJ/bit; idle mW)             8.45 / 4.30 / 0.69    6.97 / 3.48 / 0.66    10.32 / 5.42 / 0.84   9.2 (18)
power in the burst (mW)             13.5 / 6.9            11.2 / 5.6            16.5 / 8.7            --
DRAM's 60 ohm in write (bench)      4.35                  3.75                  4.98                  --
==================================  ====================  ====================  ====================  ===========

Read energy at tt: 8.45 pJ/bit against the specification's 18 pJ/bit and its 12 pJ/bit
stretch (both met, transistors, samplers extracted).  The samplers' line exceeds the
plan's 0.5 pJ/bit (the limiting preamplifiers of the third sampler design).  In write
the IP's termination is off and the pad's 60 ohm is the DRAM's, a bench part on its own
supply: its energy is shown apart and in no total.  The write total holds the receive
path too (en_clk and en_samp stay high through the write in the lane: 3.6 of the 4.30
pJ/bit at tt).  The driver's line is slightly negative in write: in runs of ones the pad
stands a few mV over VDDQ and the pull-up returns current to its supply.  The
samplers' idle line at slow (42 uA, 0.05 mW) is mostly not leakage: the settle deck of
these runs left every slicer's SR latch metastable at its operating point, and it
resolved about 2 ns into the run with some 130 uA of crowbar current.  The settle deck
now starts each latch holding a 0 (doc/failures.rst item 141): the samplers draw
0.72 uA idle at slow (block runs of 2026-12-21), which would put that line at 0.00 and
the slow idle total near 0.61 mW; the table stands as the lane runs gave it.  The
deserialisers' 23 uA at fast with their clocks still was not analysed.

Idle and wake
-------------

In idle the logic lowers en_term, en_clk and en_samp: the termination, both
interpolators with their converters and both sampler groups switch off, and the
frequency integrator keeps the code moving with the drift.  VREF stays on.  Supply
currents and enable-to-settled times from the block runs (``python3 -m blams.blocks
--corner C``, samplers extracted, 2026-12-21, the decks of doc/failures.rst items 140 to
146): interpolator phase within 2 degrees of its final value, cml2cmos duty within
0.5 %, termination current within 1 %, the samplers' bias current within 1 %, VREF
within 1 mV.  The interpolators' "on" current is the mean over the last 10 ns of a
65 ns enable run, in which it still creeps (2573 / 2095 / 3234 uA at 95 ns, the lane
runs' block runs of 2026-12-20); their settling time counts whole clock edges.

==============================  ============  ============  ============
figure                          tt            slow          fast
==============================  ============  ============  ============
interpolators off / on (uA)     14.1 / 2545   14.8 / 2053   7.5 / 3217
samplers off / on (uA)          0.06 / 1377   0.72 / 1123   0.01 / 1695
termination off (uA)            0.013         0.14          0.005
PI / cml2cmos settle (ns)       24.8 / 16.1   36.5 / 19.1   13.7 / 11.2
term / samplers settle (ns)     1.1 / 16.1    1.1 / 20.4    0.9 / 13.0
VREF settle, if switched (ns)   121           128           99
idle power (mW, table above)    0.69          0.66          0.84
model.wake_us (model, CI)       1.22          1.22          1.54
==============================  ============  ============  ============

In idle the IP still draws the TX clock path, which stays on because its divider makes
the logic's clk100 and clk200 (vdd_tx, 0.53 mW at tt), VREF (0.14 mW) and the
interpolators' 17 uW off: 0.69 mW at tt, 5 % of the 13.5 mW of a read.  model.wake_us
is the time from the idle input falling, after 10 us of idle in the 0.05 UI/us drift,
to the start of 500 error-free words on the model's lane under the real logic, with
the restart wait derived from the settle times above (6 words at tt); the loop
re-acquires with its stepped gear counted from the burst's first word, the threshold
loop refreshes its held code on the wake burst, and the words are aligned again (the
wake figures are the clean-clone runs' of 2026-12-21; the rest of this table is from the
block runs of 2026-12-20).  With a single gear of 1/2 code a word the wake took 2.035 us at tt
(doc/failures.rst item 88).  The done flag follows the clean words by one or two lock
windows (0.32 us each), since the wake's alignment waits for the threshold's refresh:
in the logic bench it came up to 2.10 us after the idle fell (cases 14 and 18), and
model.wake_us is measured to the clean words, not to done.

The model: statistical eye of a byte
------------------------------------

Run: bench ``model`` of the clean-clone runs of 2026-12-21 (d472a5b, 77ea4ec; ``make
model CORNER=C`` runs the same script and ``--plot`` draws the pictures); model on block
runs with the samplers extracted.  The eye is built
from the read edge responses measured at the slicer input (double-edge, the skin
tail carried until its cursors fall under 10 uV), both neighbours' crosstalk, 1 mV rms
noise and 0.02 UI rms random jitter, at a bit error rate of 1e-12; these are the
model's assumptions, so a rate from it is an estimate.  Eight DQ bits are drawn with a
fixed seed, each with its own arrival phase against WCK (so its own interpolator codes
and their measured errors) and its own residual offsets (uniform within half the trim
DAC's largest step).  Height: the worst bit, twice the smaller distance from its
threshold to the inner contours, over the loop's dither (half the peak-to-peak code
the logic showed in the same run) and the slicers' window 2 v* / slope around the lock
point.  Width: the worst bit, the contour's opening at its threshold less that window.
doc/notes/model.rst has the equations.

====================================  ========  ========  ========  ==========
figure                                tt        slow      fast      limit
====================================  ========  ========  ========  ==========
model.eye_height_mv (worst bit)       78.5      74.4      63.0      >= 100
model.eye_width_ui (worst bit)        0.436     0.422     0.423     >= 0.4
threshold code (logic)                0         -11       +9        +-16
tallest opening at VREF (mV)          165       193       109       --
dither used (codes, +-)               1.52      1.31      1.63      1 (plan)
slicer window (ps)                    29.9      30.2      31.7      --
model.training_us                     3.72      7.56      6.60      <= 100
model.tracking_errors / bits          0/64000   0/64000   0/64000   0, >= 64000
model.ramp_ui_per_us                  0.05      0.05      0.05      >= 0.05
model.wake_us                         1.22      1.22      1.54      <= 2
block runs and model (CPU s)          412       406       428       --
====================================  ========  ========  ========  ==========

The lane bench's model steps gave the same figures.  Pictures (``doc/img/model_eye_tt.png``
and ``training_tt.png`` from ``make model CORNER=tt --plot`` of 2026-12-21, the same
figures as the table; the slow and fast eyes and the bathtub from the runs of
2026-12-20, before the logic's changes of R25 to R29): ``doc/img/model_eye_tt.png``,
``model_eye_slow.png``, ``model_eye_fast.png`` (the eye with its contours at 1e-3, 1e-6
and 1e-12 and the data sample's range), ``doc/img/training_tt.png`` (code and net votes
against time: training, the ramp, idle, wake), drawn by the model from the same block
parameters, and ``doc/img/bathtub.png`` (``make plots``, benches/plot_bathtub.py with
model/bathtub.py): the BER against sampling phase of the byte's worst bit at its data
slicer's threshold (VREF + residual offset + the threshold code's step), with the range
the loop puts its sample in; openings at 1e-12 of 0.481 / 0.472 / 0.475 UI at tt /
slow / fast (before the slicers' window), an estimate under the model's noise and jitter.

The width meets its row at every corner since the threshold loop (doc/failures.rst
item 97).  The height misses at every corner: the loop puts the data sample half a UI
from the median crossing, 0.1 to 0.17 UI before the lopsided eye's tallest point, and
the threshold loop puts the threshold at the crossing level, which at slow is 23 mV
under the eye's middle at the data instant (118.2 mV there at VREF before the loop).
With the threshold held after training (R25) the figures moved to 78.5 / 74.4 / 63.0 mV.
A data clock 3 codes later against the edge clock meets the row (113 / 112 / 106 mV,
item 96) but departs from the specification's 90 degrees between the interpolators.
Three recorded attempts (items 66, 96, 97); signoff/pending.

The logic
---------

Run: ``make logic`` (``python3 benches/logic_bench.py``, bench ``logic``): the logic
under cocotb on Icarus 13 with the model's lane at tt (model/params_tt.json, generated
by ``python3 -m blams.blocks --corner tt`` on the extracted samplers); the run of
clean-clone runs' bench logic, 2026-12-21, 119 to 143 CPU s.  RTL and model.

==== ============================================ ===========================================
case what                                         figures
==== ============================================ ===========================================
1    training from reset to done                  4.04 us, threshold code 0
2    0.05 UI/us ramp, 32000 bits compared         0 errors, dither 3.08 codes p-p,
                                                  loop latency 8 words
3    10 us idle in the drift, then wake           wake 1.22 us to clean words; done flag
                                                  one or two lock windows (0.32 us each)
                                                  later, up to 2.10 us after the idle
                                                  fell (cases 14, 18)
4    offset beyond the trim range on one slicer   cal_fail after 1.33 us
5    DRAM silent                                  lock_fail after 11.34 us
6    recovered clock at 18 phases against clk100  0 words dropped or repeated of 35920
7    16 divider rotations                         16 aligned bit for bit
8    burst from another seed (0x5F)               align_fail after 4.57 us
9    registers                                    0 errors in 42 checks
10   calibration with 1 mV rms noise              same codes as without noise
11   16:8 stage                                   0 errors, bit 0 first
12   threshold from starts 15 and 16 codes off    codes 11, 10 (balance 11.03)
     lock, VREF 25 mV low
13   user data 0x0001 for 3000 words after        code held where training put it
     training
14   wake after VREF moved 6 mV in idle           threshold refreshed on the wake burst
15   VREF 25 mV high, 1000 words read             code -10
16   trim override over an idle and a wake        code held
17   VREF 60 mV low, past the range               code +16, LEVEL 0xC010 (at limit)
18   wakes after jumps of 12 to 15 codes in the   1.22 to 1.54 us
     ramp
19   write mode for 3000 words in the ramp        loops held, reads error-free after release
20   100 us idle in the drift, then wake          wake 1.54 us
R    reset test                                   0 output bits x or z
==== ============================================ ===========================================

logic.failures = 0, logic.cases = 20, logic.reset_unknown_outputs = 0.  ``make
synth``: Yosys (read_slang, generic synthesis) finds no latch.  The register map, the
sequencer's time-outs and the loop's equations are in doc/notes/logic.rst.

Residual offset after trim
--------------------------

Run: bench ``offset`` (``make offset CORNER=C``, ``signoff sim signoff/blams.toml
offset --samples 20``): both sampler phases from the vref cell, all four slicers on one
clock through clkbuf, one transient.  The calibration's SAR runs on transistors with
one decision a step, each step's decision following the step before, 8 cycles apart
for the trim to settle (the first, D0, follows the operating point's latch state).  At
the code reached each slicer's trip point is bracketed by decisions and read as the
zero of the StrongARM's regeneration x - y between the bracket's two probed ends, late
enough in the growth that the zero has stopped moving (within 0.04 mV over 25 ps), or
else as the midpoint of a 0.2 mV bracket; past the trim's reach the search starts at
51.2 mV and stops at 2 % of the level.  20 mismatch samples each (the kit's mismatch
libraries, seeds 1 to 20).  "sch": the deck of a transient a step on the schematic
group (2026-12-20).  "ext": this deck on the extracted group (``signoff sim ...
--samples 20 -j 2`` at slow and at fast, da589b1, 2026-12-21); CPU is user plus system
of the whole run over 20, on a machine shared with other runs.

==============================  ========  ========  ========  ========  ==========
figure                          slow sch  fast sch  slow ext  fast ext  limit
==============================  ========  ========  ========  ========  ==========
offset.residual_mv (worst)      2.3       3.1       2.38      3.27      <= 12
residual, nominal devices (mV)  --        --        0.43      0.25      --
codes reached                   -10..11   -7..8     -9..7     -6..5     +-31
CPU a sample (s)                16        23        31        47        40 (plan)
==============================  ========  ========  ========  ========  ==========

The residual is about one trim step at most, since the SAR truncates.  The deck of a
transient a step, run on the same extracted group and samples (2026-12-21), gave 2.5 /
3.3 mV worst, 0.5 / 0.1 mV with nominal devices, at 111 / 203 CPU s a sample.  Against
it, 77 of 80 codes at slow and all 80 at fast are the same, and trip points at equal
codes lie within 0.28 mV at slow and 0.20 mV at fast.  The three codes that differ, by
one, belong to slicers whose trip point at one of the two codes lies within 0.2 mV of
VREF; there the SAR's decision turns on the decision before it, the clock phases and the
old deck's numerical error (it decided 4 of 32 probes within 0.1 mV of a trip point
against a 10 ps reference, this deck one), so each code is a right answer and the
residual moves by a trim step (slow sample 7 reads 2.38 mV, the old deck 1.5).  Under
the planted trim fault (extracted, slow): 75.6 and 87.2 mV on samples 1 and 2, 59 CPU s
a sample (the old deck: 75.8 and 87.8 mV, 138 s), and 66.7 mV with nominal devices
(42 CPU s).  With nominal devices (``--samples 0``, da589b1) a run takes 25 CPU s at
slow and 30 at fast.  The deck needs the extracted group: it reads x and y under the
extraction's flat names, and on the schematic it stops with errors.

Read sampling-phase scan
------------------------

Runs: ``python3 benches/margin_scan.py`` (``make margin``), the read burst alone
(``--read-only``) at each code, tt, schematic, 2026-12-19, in two scans (codes 13 to 41,
then 5 and 9) merged by ``--merge``; the lane at code 29 at every corner gave the
clock path's shift.  Picture: ``doc/img/margin_tt.png``.

========  ============  ================================
code      read errors   data clock vs eye middle (UI)
========  ============  ================================
5         27            +0.41
9         2             -0.43
13        0             -0.33
17        0             -0.23
21        0             -0.07
25        0             +0.06
29        0             +0.18
33        0             +0.28
37        0             +0.43
41        3             -0.44 (+0.56)
========  ============  ================================

Codes 13 to 37 read no error (0.75 UI of sampling phase); the middle is 25, next to
the 24.4 (and 56.4, one UI on) where the model's loop locks at tt and the 56 the logic
found.  The scan ran with the samplers' third design and the fixed code of the first
lane; ``make lane`` now runs on the logic's codes.

Samplers (one phase: data and edge slicers)
-------------------------------------------

Run: ``make sampler CORNER=c`` (``benches/sampler_bench.py``), 2026-12-20, with the
enable pin high; the plan's section 5 definitions (100 ps bench edge, VREF +- 100 mV,
C2Q at the StrongARM outputs after an opposite decision, 10 % push-out; tau fitted over
static inputs of +-1 to +-8 mV about the trip point).  "sch" is the schematic
(``signoff sim signoff/blams.toml sampler --schematic``), "ext" the drawn group's
extraction (``layout/samplers.py``, Magic, capacitance only; ``make sampler`` simulates
it).  Design: input mux, three-stage limiting CML preamplifier with the trim DAC on its
first stage, StrongARM, NOR SR latch; an enable opens the bias reference and pulls the
tail line low.

=====================  ============  ============  ============  ============  ============  ============  ================
figure                 tt sch        tt ext        slow sch      slow ext      fast sch      fast ext      limit / budget
=====================  ============  ============  ============  ============  ============  ============  ================
deadzone_ps (edge)     47.3          68.2          66.3          85.8          38.1          54.6          <= 30 at slow
setup_ps / hold_ps     143.1/-90.9   193.9/-118.9  163.6/-91.5   219.0/-124.3  129.1/-87.4   171.6/-111.9  small, equal
aperture_centre_ps     -119.5        -159.8        -130.5        -176.1        -110.0        -144.3        --
aperture_skew_ps       0.19          0.25          0.07          0.11          0.12          0.04          <= 15 at slow
c2q0_ps                84.8          87.6          115.4         124.1         64.4          64.7          <= 250 at slow
tau_ps                 30.3          33.3          48.0          62.2          19.9          20.6          --
threshold_mv (v*)      8.4           8.6           11.5          11.3          7.2           7.5           --
offset at code 0 (mV)  0.12          0.59          0.19          0.96          0.12          0.46          --
trim_lsb_mv (ext: DC)  2.48          2.47          2.24          2.22          2.98          2.97          <= 4
energy_fj (decision)   598           604           474           481           760           766           --
inp cap (fF)           36.3          46.7          34.1          44.9          38.8          48.9          <= 40 (plan)
vref / clock pin (fF)  47.2 / 7.5    55.7 / 9.9    45.5 / 7.1    54.3 / 9.7    49.4 / 7.8    57.5 / 10.1   --
qout_c2q_ps            219.9         224.9         304.3         318.2         161.6         162.0         ~300 at slow
=====================  ============  ============  ============  ============  ============  ============  ================

The dead zone misses after three recorded attempts on the schematic (doc/failures.rst
items 1 to 3) and three on the layout (item 86: 87.7, 87.1 and 85.8 ps at slow); the
drawn group's is 29 % over the schematic's at slow, where the plan's budget is 10 %.
The wiring on the chain's output nodes (2.6 to 3.6 fF on 7.5, 9.6 and 3.3 kohm loads)
adds about 55 ps of chain delay, which moves setup and hold alike and widens the dead
zone by about 20 ps.  The extraction's trim step is that of the DC trip points in the
sampler deck of the model's block runs (``make block DECK=sampler CORNER=C``, read by
blams/blocks.py's sampler measurement, 2026-12-21): 2.47 / 2.22 / 2.97 mV a code at tt /
slow / fast, the largest of the steps at codes +-1 and the mean steps over +-31, which
move the trip point 66 to 92 mV.  The sampler bench's clocked reading at codes 0 and +-1
on the extraction is about twice the DC step and is not used as the step.

signoff/samplers.toml judges the drawn group alone: its sampler bench (``python3
benches/sampler_bench.py --clocks bench``) drives ckd and cke from bench ramps fitted to
clkbuf's own 20-80 % edges on the group (28.8 / 27.6 ps at tt, 39.8 / 38.6 at slow,
21.7 / 20.3 at fast; ``--clkbuf-edges`` measures them) through clkbuf's mean output
resistance (166, 226, 125 ohm).  On the extraction, 2026-12-20, against the clkbuf
columns above: dead zone 68.5 / 86.4 / 55.4 ps, setup 1.8 to 2.3 ps longer and hold
1.3 to 1.8 ps earlier, C2Q0 1.2 to 2.1 ps shorter, aperture skew 0.11 / 0.33 / 0.07 ps
at tt / slow / fast (the row: 15 ps at slow, met).

Residual offset after the calibration's SAR trim (``signoff sim signoff/blams.toml
offset --samples 20``, 20 mismatch samples, all four slicers): extracted 2.38 mV at slow
and 3.27 mV at fast (da589b1, 2026-12-21), against 2.3 and 3.1 mV on the schematic with
the deck of a transient a step (limit 12 mV).

Layout
~~~~~~

``layout/samplers.py`` (gdstk; devices drawn on the kit's layers, resistors and the MIM
from the kit's PCells through KLayout's module) writes build/layout/samplers.gds: one
function a sub-cell of lane/samplers.sp.  Picture: ``doc/img/samplers_layout.png``
(``make layout-plot``, layout/plot_layout.py).  Checks: ``signoff run
signoff/samplers.toml`` (the kit's KLayout DRC deck, Magic's extraction and netgen's
LVS, the sampler bench's aperture row at slow on the extraction).

=============================  =====================================================
samplers.area_um2              4442 (63.0 um x 70.5 um, the boundary: pins to rails)
samplers.wiring_fF             398 (all nets, Magic, capacitance only)
what sets the size             width: two 24 um columns (the trim DAC's two rows of
                               L = 0.8 um units, the 18 um loads folded) and the 13 um
                               bias column (the 10 um x 10 um decap MIM); height: the
                               six stages stacked (stage 1 with the DAC 20.6 um)
=============================  =====================================================

The data and edge slicers are one cell (sampler_slice) placed twice, the edge column
the mirror image of the data column; the clock wires run equal and mirrored from the
top edge and the inputs from one Metal4 bus at the bottom centre to both muxes.  The
input pairs are ABBA rows with dummies at their ends; the DAC's units are in
common-centroid order with dummies; each stage's op and on, and the StrongARM's x and y
(1.77 / 1.78 fF) and p and q, are mirror images about the column's axis; the latches
have guard rings; the bias line carries the schematic's 150 fF MIM.  Every figure of
the samplers in this datasheet and in README is from the extracted netlist unless
marked "sch".

Interpolators and clock path
----------------------------

Run: ``make pi CORNER=c`` (``benches/pi_bench.py``), schematic, 2026-12-20: both
interpolators through cml2cmos and clkbuf into their lane loads, stepped through all 64
codes in one transient (the model's block deck, then four WCK periods a code); phase at
the clkbuf output against WCK I; monotonicity with each step wrapped into (-180, 180]
deg and the 64 steps summing to +360 deg (design review R12).  ``--full`` runs the
first bench (one settled slot a code, 109 CPU s at tt here, INL 4.13 deg); the short one
took 110 CPU s at tt.  The deck now dwells three periods a code (four after a polarity
flip, and at the crossed corners): at tt INL 3.969 deg against 3.947, steps 4.05 / 6.92
deg, none backward (``pi_bench.py --corner tt``, 2026-12-21; slow and fast not rerun,
the block runs' phases there within 0.22 and 0.46 deg of the four-period table).

==========================  ========  ========  ========  ==================
figure                      tt        slow      fast      limit / budget
==========================  ========  ========  ========  ==================
codes                       64        64        64        64
nonmonotonic_steps          0         0         0         0
inl_deg                     3.95      3.91      4.37      15 at slow (8 design)
rel_inl_deg                 0.19      0.16      0.33      4 (design)
step min / max (deg)        4.1/6.9   4.3/7.8   3.7/7.6   > 0
duty_err_pct                0.40      0.49      0.31      1.6 (design)
pi_swing_mv                 375       306       444       300 (design)
settle_ns                   23.8      37.8      13.7      200 at slow (design)
delay at code 0 (ps)        517       685       390       --
==========================  ========  ========  ========  ==================

Pad node, termination, driver
-----------------------------

Run: ``make pad CORNER=c`` (``benches/pad_bench.py``), schematic; driver edges into a
60 ohm || 200 fF stand-in of the DRAM end.

=====================  ======  ======  ======  ==================
figure                 tt      slow    fast    limit / budget
=====================  ======  ======  ======  ==================
cap_ff (pad node)      474.7   487.6   468.0   <= 500 (plan)
term_ohm (0.49 V)      59.01   66.97   52.04   51 .. 69 (60 +-15 %)
drv_pu_ohm (0.85 V)    39.68   45.30   34.73   34 .. 46 (40 +-15 %)
drv_pd_ohm (0.85 V)    38.64   44.99   34.39   34 .. 46
drv_rise / fall (ps)   85/91   99/117  74/75   60 .. 150
predrv_skew_ps         8.9     11.1    3.4     < 15
term_off_leak_ua       0.024   0.17    0.003   < 1
=====================  ======  ======  ======  ==================

The pad capacitance counts the samplers' input as a 40 fF estimate; the block now
shows 34 to 39 fF.

Serialiser, deserialisers, VREF
-------------------------------

Run: ``make serdes CORNER=c`` (``benches/serdes_bench.py``), 2026-12-21, schematic
flops, samplers' q delay from the extraction: TX 96 bits through ser8to2 and mux2to1, RX
4 words through four des1to8 and rxclk, with bench clocks.  The RX streams stand for
the SR latches' outputs.  Each switches at the samplers' own q delay after its sampling
clock pin, which the bench measures on the extracted group at the same corner: clock
pin mid-rail crossing to qd/qe crossing mid-rail, the worse of rising and falling, data
settled, with the lane's load on q (a flop's d pin and 6 fF).  The sampler bench's
qout_c2q_ps (318.2 ps at slow) is the same delay into its 8 fF.  ``make vref
CORNER=c``; the VREF rows are of 2026-12-20, the settling with the 9.6 pF decap
(doc/failures.rst item 57).

==============================  ========  ========  ========  ===================
figure                          tt        slow      fast      budget
==============================  ========  ========  ========  ===================
TX errors / bits                0 / 96    0 / 96    0 / 96    0
RX errors / bits                0 / 128   0 / 128   0 / 128   0
samplers' q delay (ps)          222.8     314.3     161.0     --
retiming setup / hold (ps)      276/585   136/691   368/512   >= 200 at slow
flop-to-flop setup / hold (ps)  366/144   273/202   437/107   > 0
RX power (uW)                   274       244       311       1.0 pJ/bit (1.6 mW)
TX idle power (uW)              90        79        103       0.6 pJ/bit
vref (mV)                       839.7     798.6     881.6     0.70 VDDQ
vref / VDDQ                     0.6997    0.7005    0.6997    0.70
vref settle to 1 mV (ns)        120       128       98        < 200
vref power (uW)                 142.5     --        --        0.1 pJ/bit
==============================  ========  ========  ========  ===================

The setup margin of the first retiming flops misses the plan's 200 ps at slow: 135.5 ps
(rx_setup_margin_ps, slow, ``make serdes CORNER=slow``, 2026-12-21, schematic flops,
samplers' q delay from the extraction), on data0 and data180, which are retimed half a
WCK period after they are sampled (design review R36).  It is 625 ps less the q delay
(314.3 ps) and the flop's setup (167.6 ps), and less the 6 ps by which the bench's ckd
pin runs ahead of ckdb's half period, on data180.
The retiming clocks of the lane are unchanged; the next sampler design is to shorten
the q delay.  The figures before (372 ps at slow) came from streams switching a fixed
200 ps after the bench clock source, about 230 ps ahead of the drawn samplers
(doc/failures.rst item 190).

Crossed corners
---------------

Run: ``make crossed`` (``benches/crossed.py``), each block bench once at four crossings
the specification's ranges allow, outside CI, with the project's own corner table;
schematic, 2026-12-20, 1220 CPU s.  doc/notes/crossed.rst has every figure.

=============  ==============================  ==============================================
crossing       corner                          result
=============  ==============================  ==============================================
slow_cold      ss, wcs, 1.14 V, -40 C          pre-driver skew 52.2 ps (15); dead zone 48.2 ps
fast_hot_lowv  ff, bcs, 1.14 V, 125 C          pre-driver skew 23.4 ps (15), termination
                                               off-leakage 5.7 uA (1); dead zone 64.5 ps
ss_bcs         ss, bcs, 1.14 V, 125 C          dead zone 67.9 ps, the widest of all corners
ff_wcs         ff, wcs, 1.26 V, -40 C          dead zone 40.8 ps
=============  ==============================  ==============================================

Everything else passes at every crossing: interpolator INL 3.0 to 7.9 deg and no
backward step, serialiser and deserialisers without error (retiming margins 369 ps and
more, with the streams at the earlier fixed delay; not rerun at the q delay), termination 54 to 65 ohm, driver 36 to 44 ohm, pad node 467 to 490 fF, VREF
settling 66 to 191 ns.  Mended on the way: VREF's decap (200.5 ns at ff_wcs), the
serdes decks' operating point at ss and -40 C, and the interpolator deck's dwell; the
two crossings that a locked corner can state (slow at -40 C; fast at 125 C and 1.14 V)
are project rows of the sign-off, and the pre-driver skew and the termination's
leakage there stand in signoff/pending, each with three recorded attempts and
out_of_reach in signoff/blams.toml (doc/failures.rst items 89 to 92, pad bench,
schematic): a pull-down release that follows the threshold narrows the skew's spread
over five corners from 75.6 to 10 to 15 ps but costs 80 to 130 ps of skew or the
break-before-make; no thin-oxide switch within the termination's 6 ohm share and the
pad's 500 fF gets under 5.3 uA with the pad 60 mV over VDDQ.

Channel (bench part)
--------------------

Run: ``make channel`` (``channel/build_channel.py`` then ``channel/checks.py``):
3-line coupled RLGC ladder, 66 mm, 400 ps, 16 sections (930 elements).  Model (the
exact RLGC line, scikit-rf) and the ngspice ladder against it:

==============================  ============  ==================
figure                          value         limit
==============================  ============  ==================
loss at 800 MHz (ladder)        -5.99 dB      -6.0 +- 0.2 dB
FEXT A / B at 800 MHz (ladder)  -29.89 dB     -30 +- 1 dB
ac, ladder vs model to 3.2 GHz  0.197 dB      <= 0.3 dB
pulse, ladder vs FFT of S21     1.64 %        <= 3 % of the peak
==============================  ============  ==================

Picture: ``doc/img/channel.png`` (``make plots``, channel/plot_channel.py): the
ladder's loss and both FEXT terms against frequency from ngspice .ac to 3.2 GHz, the
exact RLGC model over them, 800 MHz marked; at 2 GHz -10.90 dB loss, -23.83 dB FEXT
(run channel_plot, 2026-12-20).

The logic through the stock OpenROAD flow
-----------------------------------------

Run: bench ``flow`` (``python3 benches/flow_bench.py``, the layout of the logic) on this
machine, 2026-12-21, detailed routing on 4 threads of 8 cores, 11 minutes: flow/run.sh
runs the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) on rtl/ with
flow/config.mk and flow/constraint.sdc: synthesis with read_slang, floorplan,
placement, clock tree, global and detailed routing, repair at the slow and fast corners
(CORNERS = slow fast); then OpenSTA times the routed design on its extracted SPEF once
with the slow Liberty (1.08 V, 125 C) and once with the fast (1.32 V, -40 C), each with
an early and late derate of 5 % (flow/sta.tcl).  The flow's ``make lvs`` fails as
installed and is not run.  Constraints: clk100 10 ns and clk200 5 ns (the TX divider's,
synchronous), rck100 10 ns asynchronous to clk100; the crossings are the FIFO's (Gray
pointers, overflow flag and storage, rck100 to clk100) and, the other way, its read
pointer, the burst request and rst_rx into two-flop synchronisers, each bounded by one
period with no clock latency and no hold check; nothing else is cut.  Port budgets:
core-side ports from the tree's mean arrival (3 ns each way), the deserialised words
1 ns after rck100 falls, the byte to ser8to2 at clk200 falling, interpolator codes,
trims and enables as levels within 7 ns.

==============================  ========================  ======
figure                          value                     limit
==============================  ========================  ======
flow.drc_violations             0                         0
flow.setup_slack_ns (worse)     0.845 (slow; fast 1.760)  >= 0
flow.hold_slack_ns (worse)      0.052 (fast; slow 0.197)  >= 0
flow.derate_pct                 5                         >= 5
flow.corners                    2                         >= 2
standard cells / area (um2)     8200 / 132388             --
utilisation                     45.1 %                    --
power at tt, vectorless (mW)    28.7                      --
flow CPU (s), bench wall (s)    1294, 679 (4 threads)     --
==============================  ========================  ======

The power is OpenSTA's vectorless estimate with its default input activity at the
typical Liberty, an upper figure for a logic that mostly holds its state between words;
it was not compared with a simulated activity.

Floorplan and routing are set for little CPU.  The pins sit on the north and south
edges, away from the via stacks where the rails meet the core ring; every cell has a
site of padding on each side, so pin access never checks two abutting cells; and global
routing holds back 0.75 of Metal2, where the pins' vias land, against 0.3 of the other
layers, so vertical wire goes to Metal4.  Detailed routing then starts from 1364
violations and ends clean in its 6th pass, with no antenna violation left to repair.
The flow runs on one thread except in detailed routing, which takes half the machine's
cores and at most 4 (flow/run.sh; BLAMS_ROUTE_THREADS overrides), so one on a 2-core
machine.  Its CPU grows by 4 % on 2 threads and 8 % on 4, while its wall time falls to
a third on 4.  Pin access, the part of global routing that would gain from threads, now
takes under a minute.

CPU (user and system of the bench and its children) and wall time of bench ``flow`` on
this machine, 2026-12-21, by route threads.  The same stage took up to 1.5 times the
CPU seconds from one run to the next as other work on the machine came and went; the
1- and 2-thread runs shared it with a load of 5 to 8, the 4-thread run with 1 to 4.
The flow before these settings (e23304c, one thread throughout) is given for comparison,
run the same day at a load near 10, its timing in a later session; in CI (d472a5b) it
took 1757 CPU s.

============================  ===========  ==========  ==========  ================
CPU s (wall s)                1 thread     2 threads   4 threads   before, 1 thread
============================  ===========  ==========  ==========  ================
synthesis                     50 (53)      51 (53)     45 (44)     34 (35)
floorplan and placement       82 (83)      79 (80)     62 (62)     93 (158)
clock tree                    23 (23)      22 (22)     27 (27)     35 (62)
global routing, pin access    129 (134)    134 (140)   135 (137)   238 (397)
detailed routing, pin access  848 (877)    886 (485)   918 (260)   2198 (3024)
fill, GDS and final report    55 (55)      49 (49)     45 (45)     71 (119)
flow, as the bench counts it  1253         1285        1294        2725
timing at slow, fast and tt   43           46          43          48
bench                         1296 (1340)  1331 (944)  1337 (679)  2773 (3983)
============================  ===========  ==========  ==========  ================
