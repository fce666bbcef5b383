Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got
only the requirements and the plan; they worked concrete cases through it by hand (no
circuit was simulated) and reported faults with their failing cases.  A second review
of the plan and the specification added two cases (R12, R13).  This table is the
project's record of each finding: the failing case, its severity, the fix taken in the
plan or the design, and the test or run that covers it.  "Covered" names a run that
exists and has been run; "planned" names the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - A 4-word Gray-pointer FIFO between the recovered 100 MHz clock and clk100 (same
       frequency, any phase) reports full after 4 writes and drops about 2 words in 6.
     - serious
     - 8 entries, the writer never stalls, reading starts at a fill of 4; its
       occupancy is counted in the loop latency.
     - Planned (logic): cocotb case sweeping the recovered clock's phase against
       clk100 (at least 8 phases), thousands of words, none dropped or repeated.
       Not built.
   * - R2
     - Word alignment by the self-syncing PRBS-7 checker: every shift of PRBS-7 obeys
       the same recurrence, so all 16 rotations show no error and alignment is never
       found.
     - serious
     - Training sends PRBS-7 from a fixed seed at a known burst start; the logic
       compares with a local seeded generator over 16 rotations and 2 word offsets;
       the self-syncing checker only counts errors; prbs_fail status; realign after
       wake.
     - Planned (logic): cocotb case over all 16 divider rotations, bit for bit; a
       wrong-seed case that must end in align_fail.  Not built.  The lane bench
       compares every read bit with the seeded sequence sent (blams/prbs.py, the
       seeds of the plan's section 10).
   * - R3
     - Dead zone at 10 % C2Q push-out is 100 ps exp(-0.1 C2Q0/tau); a usual
       StrongARM + NAND SR latch (C2Q0 about 7.5 tau) gives about 47 ps at slow
       against the 30 ps row; C2Q is undefined when the old value is kept.
     - serious
     - Budget C2Q0/tau >= 14 at slow with C2Q0 <= 250 ps; C2Q at the StrongARM
       outputs, each trial after an opposite decision.
     - Covered: sampler bench (``make sampler``, tt, slow, fast, schematic) prints
       deadzone_ps, c2q0_ps, tau_ps, setup_ps, hold_ps.  The finding held: the dead
       zone is 46.8 ps at tt and 65.6 ps at slow (third design) and C2Q0/tau is 2.1 at
       slow against 14.  Three recorded attempts (doc/failures.rst items 1 to 3); the
       row stays pending with its best figure.
   * - R4
     - Sampling placement of 0.07 UI cannot hold dither +-2 codes, INL 8 deg for two
       PIs of opposite sign, 20 ps duty error and 15 ps aperture skew (0.16 to
       0.21 UI).
     - serious
     - Dither +-1 code (proportional step 1/8 code a word); data-to-edge relative
       error of the PIs at codes c and c+16 <= 4 deg; duty error +-10 ps effective;
       placement <= 0.10 UI; model height at the worst phase of the dither range.
     - Covered for the interpolators: pi bench prints rel_inl_deg and duty_err_pct at
       tt, slow and fast.  Planned: model bench over the dither range, cocotb
       tracking case printing the dither (logic, model).
   * - R5
     - Wake after 10 us of idle in a 0.05 UI/us drift leaves the code 16 codes off;
       acquisition promised in under 5 us misses the 2 us row; no analog restart time
       in the model.
     - serious
     - The frequency integrator keeps advancing in idle; acquisition from <= 16 codes
       in <= 1.2 us; enable-to-settled times of PI, cml2cmos, term and vref measured
       at slow and fed to the model.
     - Covered in part: pi bench prints settle_ns (enable to phase within 2 deg).
       Planned: cocotb wake case, model.wake_us at every corner (logic, model, idle
       mode).
   * - R6
     - term60 and drv40 at +-15 % over corners leave the MOS switch <= 10 % of each
       leg: about 400 fF of drains, 500 fF at the pad against a 200 fF budget.
     - serious
     - Pad node budget <= 500 fF, pole above 5 GHz behind about 25 ohm; switches sized
       for +-15 %; the model uses the real pad node.
     - Covered: pad bench (``make pad``, tt, slow, fast, schematic): cap_ff 474.7 /
       487.6 / 468.0 fF, termination 59.0 / 67.0 / 52.0 ohm, driver 38.6 to 45.3 ohm
       at mid-swing, checked against the plan's budgets by reading the pad bench's
       output (no signoff goal: signoff runs the pad bench for no locked row,
       doc/failures.rst item 40).  The lane bench prints term_ohm and drv_pd_ohm from
       the lane's own currents at each corner.
   * - R7
     - Fixed VREF at 0.70 VDDQ sits 32 mV below the eye centre at fast; with the
       residual offset it costs about 90 mV of height.
     - minor
     - Eye-height budget in the plan's section 3, height measured about the real
       threshold; VREF training is later work.
     - Planned (model): model.eye_height_mv at the fast corner.
   * - R8
     - Loop latency is about 8 words, not 6; a 1-code step every word dithers
       +-8 codes.
     - minor
     - Latency recounted; proportional step 1/8 code a word; frequency integrator
       with >= 8 fractional bits.
     - Planned (logic): cocotb tracking case printing dither and latency.
   * - R9
     - The offset bench with 64 decisions a SAR step costs 80 to 120 core-minutes for
       40 samples.
     - minor
     - One decision a SAR step on transistors; the 64-decision majority is tested in
       cocotb with noise.
     - Planned (offset bench): time per sample in its log; CI time in the README.
   * - R10
     - Read energy lines: the deserialisers cost about 1.0 pJ/bit, not 0.6; clock
       buffers about 0.3, not 1.0.
     - minor
     - Lines corrected; deserialiser as a 1:2 tree.
     - Covered: the lane bench prints the read energy of each block group
       (read_energy_<group>_pj_per_bit) at each corner; at tt the deserialisers and
       dividers take 0.16 pJ/bit and the clock buffers 0.24 (datasheet).  The samplers
       take 1.18 pJ/bit against the plan's 0.5 (limiting preamplifiers): a pending
       project row.
   * - R11
     - The dead zone in ps holds only for the bench's 2 mV/ps slope; the lane's slope
       at VREF is 0.74 to 1.05 mV/ps, about twice the bench's dead zone.
     - minor
     - The sampler bench prints the push-out threshold v* in mV; the model converts
       it with the lane's own slope.
     - Covered: sampler bench prints threshold_mv (7.8 mV at tt, 11.2 mV at slow).
       Planned: the model reads it.
   * - R12
     - The interpolator monotonicity test passes backward steps: with
       phase(c+1) - phase(c) taken mod 360, a step of -2 deg at a quadrant boundary
       (88 then 86 deg) reads as 358 deg and passes; only a zero step fails, and the
       INL row (held at slow only) does not catch it either.
     - serious
     - Each step is wrapped into (-180, +180] deg before it must be above 0, and the
       64 wrapped steps (the wrap included) must sum to +360 deg; a failed sum counts
       as a non-monotonic step.
     - Covered: pi bench (nonmonotonic_steps, wrap_sum_deg) at tt, slow and fast;
       tests/test_pi.py holds a known single backward step at a quadrant boundary
       (counted once) and a characteristic that goes round twice (fails).
   * - R13
     - The model covers one DQ bit, not the byte of 8 that the requirements name; the
       locked rows ask for one eye, so a one-bit model would meet them all.
     - serious
     - The model computes 8 DQ bits, each with its own neighbours, residual offset and
       interpolator error, and reports the worst bit as model.eye_height_mv and
       model.eye_width_ui.
     - Planned (model): not built; stands in signoff/pending as a project row.
