Blams datasheet
===============

One DQ bit slice, read and write, of a GDDR-style memory-controller PHY at 1.6 Gb/s
NRZ, IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd, rhigh, cap_cmim, the kit's ESD
diodes).  Every figure below is from ngspice 45 on the kit's models and names its run;
all are schematic-level (no layout has been drawn or extracted yet) unless a line says
"model".  The specification's limits are in signoff/blams.limits.toml; rows not yet
met stand in signoff/pending.

Corners (the locked limits): tt (tt, 1.20 V, 27 C); slow (ss, res/cap wcs, 1.14 V,
125 C); fast (ff, res/cap bcs, 1.26 V, -40 C).  VDDQ = VDD at each corner.

The lane
--------

Run: ``make lane`` (``python3 benches/lane_bench.py --corner tt``), one ngspice
transient of the whole lane on transistors (no stand-in), the bench channel, the DRAM
bench and both neighbours; data interpolator code 24 (edge 40), trims 0.  Preamble,
64-bit PRBS-7 read burst (seed 0x7F), turnaround, 64-bit PRBS-7 write burst (seed 0x55).
Runs of record: bench ``lane`` of ``signoff run signoff/blams.toml`` (CI, a clean
clone, 2026-12-20), one transient per corner; the tt run is the same deck as
``make lane``.  Eye picture (tt): ``doc/img/eyes_tt.png``, made by
``benches/plot_eye.py`` from that run's waveforms.

=====================================  ==========  ==========  ==========  ==============
figure                                 tt          slow        fast        limit
=====================================  ==========  ==========  ==========  ==============
lane.errors (read + write)             0           0           0           0
lane.read_errors / write_errors        0 / 0       0 / 0       0 / 0       0
lane.bits compared                     128         128         128         >= 128
lane.read_energy_pj_per_bit            8.45        6.95        10.37       <= 18 at tt
read eye at the IP pad (mV / UI)       344 / 0.78  358 / 0.84  327 / 0.69  --
write eye at the DRAM pad (mV / UI)    286 / 0.70  290 / 0.64  337 / 0.81  --
data clock vs read eye middle (UI)     +0.03       +0.30       -0.17       --
term_ohm (read, low level)             58.95       66.91       51.99       51 .. 69
drv_pd_ohm (write, low level)          39.11       45.61       33.19       34 .. 46
vref_mv                                839.7       798.6       881.6       0.70 VDDQ
channel delay (ps)                     657         625         700         --
ngspice CPU (s)                        1014        847         1280        900 (plan)
=====================================  ==========  ==========  ==========  ==============

The CPU figures are those of the first CI run, in which the lane's three corners ran
beside the pi and sampler benches on one machine; a second CI run on the same code gave
853 / 723 / 1082 s (every other figure the same); the tt deck alone took 886 s
(trapezoidal integration, doc/failures.rst item 35).  At fast 250 s of it is the
operating point (the transient fallback, item 41).

At fast the driver's pull-down reads 33.2 ohm at the write's low level (about 0.45 V at
the pad), 2 % under the -15 % bound; the pad bench's figure at mid-swing, the one the
plan binds, is 34.4 ohm.  The data clock's place against the eye moves by +0.27 UI at
slow and -0.21 UI at fast (the clock path's delay); code 24 keeps every corner inside
the tt scan's error-free codes.  The offset is taken at the data clock's pin; the
slicers' aperture centre sits 119 / 130 / 110 ps (0.19 / 0.21 / 0.18 UI) before it at
tt / slow / fast (sampler bench), so the decision is taken about -0.16, +0.09 and
-0.35 UI from the eye's middle.  At fast that is close to the early edge of the
0.69 UI noiseless eye: the lane reads no error there, but the fixed code leaves little
margin at fast until the logic's training sets the code at each corner (no scan was run
at slow or fast).

Read energy by block group (tt, same run; the plan's section 9 budget in brackets):

==================================  ======  ======  ======  ===========
group (supply pin)                  tt      slow    fast    plan (tt)
==================================  ======  ======  ======  ===========
termination (vddq_term)             4.45    3.73    5.25    4.5
interpolators + cml2cmos (vdd_pi)   2.01    1.56    2.66    2.2
clock buffers (vdd_ck)              0.24    0.21    0.27    0.3
samplers + DACs (vdd_samp)          1.18    0.94    1.51    0.5
deserialisers + dividers (vdd_des)  0.15    0.14    0.18    1.0
vref (vddq_vref)                    0.09    0.08    0.11    0.1
TX clocks idle, ser, mux (vdd_tx)   0.33    0.29    0.39    0.6
driver and ESD (vddq_drv)           0.00    0.00    0.00    --
total                               8.45    6.95    10.37   9.2 (18)
==================================  ======  ======  ======  ===========

The samplers' line exceeds the plan's 0.5 pJ/bit (the limiting preamplifiers of the
third sampler design); the total meets the row (18) and the stretch (12) at tt.

The read figures are counts of 64 bits each: a short run proves no low error rate.
The eyes at the pads are noiseless (no noise source in a transient); the statistical
eye at 1e-12 belongs to the model, which is not built yet.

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

Codes 13 to 37 read no error (0.75 UI of sampling phase); the middle is 25.  The
clock path moves the sampling phase by about +8.7 codes at slow and -6.7 at fast, so
the lane bench's fixed CODE_D is 24 (about 4 codes from either end of the tt window at
every corner) until the logic's training exists.  The scan ran with the samplers'
third design.

Samplers (one phase: data and edge slicers)
-------------------------------------------

Run: ``make sampler CORNER=c`` (``benches/sampler_bench.py``), schematic; the plan's
section 5 definitions (100 ps bench edge, VREF +- 100 mV, C2Q at the StrongARM outputs
after an opposite decision, 10 % push-out).  Design: input mux, three-stage limiting CML
preamplifier with the trim DAC on its first stage, StrongARM, NOR SR latch.

=====================  ===========  ===========  ===========  ======================
figure                 tt           slow         fast         limit / budget
=====================  ===========  ===========  ===========  ======================
deadzone_ps (edge)     46.8         65.6         37.8         <= 30 at slow: missed
setup_ps / hold_ps     142.7/-90.9  163.0/-91.5  128.8/-87.4  small, equal: missed
aperture_centre_ps     -119.3       -130.2       -109.9       --
aperture_skew_ps       0.20         0.11         0.13         <= 15 at slow
c2q0_ps                84.8         115.5        64.4         <= 250 at slow
tau_ps                 33.8         55.3         22.7         --
c2q0_over_tau          2.51         2.09         2.83         >= 14 at slow: missed
threshold_mv (v*)      7.8          11.2         6.4          --
qout_c2q_ps            219.9        304.3        161.6        ~300 at slow
trim_lsb_mv            2.49         2.24         2.98         <= 4
trim_range_mv          74.5         66.8         90.6         >= 5 sigma (~38, est.)
inp cap (fF)           36.3         34.2         38.8         <= 40 (plan)
vref / clock pin (fF)  47.2 / 7.5   45.6 / 7.1   49.4 / 7.8   --
power_uw (one phase)   962          764          1222         --
=====================  ===========  ===========  ===========  ======================

The dead zone misses after three recorded attempts (doc/failures.rst, items 1 to 3:
about 75, 134.5 and 65.6 ps at slow); the row stays pending with the best figure.

Interpolators and clock path
----------------------------

Run: ``make pi CORNER=c`` (``benches/pi_bench.py``): both interpolators through
cml2cmos and clkbuf, all 64 codes, phase at the clkbuf output against WCK I;
monotonicity with each step wrapped into (-180, 180] deg and the 64 steps summing to
+360 deg (design review R12).  Schematic.

==========================  ========  ========  ========  ==================
figure                      tt        slow      fast      limit / budget
==========================  ========  ========  ========  ==================
codes                       64        64        64        64
nonmonotonic_steps          0         0         0         0
inl_deg                     4.13      3.95      4.52      15 at slow (8 design)
rel_inl_deg                 0.21      0.19      0.27      4 (design)
duty_err_pct                0.26      0.36      0.18      1.6 (design)
pi_swing_mv                 377       308       446       300 (design)
settle_ns                   17.5      26.4      17.3      200 at slow (design)
delay at code 0 (ps)        524       697       396       --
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

Run: ``make serdes CORNER=c`` (``benches/serdes_bench.py``), schematic: TX 96 bits
through ser8to2 and mux2to1, RX 4 words through four des1to8 and rxclk, with bench
clocks.  ``make vref CORNER=c``.

==============================  ========  ========  ========  ===================
figure                          tt        slow      fast      budget
==============================  ========  ========  ========  ===================
TX errors / bits                0 / 96    0 / 96    0 / 96    0
RX errors / bits                0 / 128   0 / 128   0 / 128   0
retiming setup / hold (ps)      386/475   372/455   397/483   >= 200 at slow
flop-to-flop setup / hold (ps)  369/143   272/194   437/107   > 0
RX power (uW)                   274       244       311       1.0 pJ/bit (1.6 mW)
TX idle power (uW)              90        79        103       0.6 pJ/bit
vref (mV)                       839.7     798.6     881.6     0.70 VDDQ
vref / VDDQ                     0.6997    0.7005    0.6997    0.70
vref settle to 1 mV (ns)        126       135       103       < 200
vref power (uW)                 142.5     --        --        0.1 pJ/bit
==============================  ========  ========  ========  ===================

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

Picture: ``channel/channel.png`` (loss and FEXT against frequency, model and ladder).

Not built yet
-------------

The logic (SystemVerilog), the model (NumPy, a byte of 8 DQ bits), the cocotb loops,
the offset (mismatch) bench, the sampler group's layout and extraction, idle mode and
wake, the OpenROAD flow of the logic and the four planted faults: each stands in
signoff/pending with its reason.
