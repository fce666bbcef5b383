* offset: residual input offset of the four slicers after the calibration's SAR trim
* One transient: the SAR (cal = 1, trims stepped) and the trip-point search (cal = 0,
* probe levels stepped) run as a state machine in .control, which stops the transient
* after each decision it reads and alters the sources for the next.

* ---- supplies, VREF ---------------------------------------------------------------
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven en_src 0 dc {vdd}
ren en_src en 1k
xvref vref en vddq 0 vref
cw_vref vref 0 12f
.param tck=1.25n

* ---- inputs -----------------------------------------------------------------------
* Each phase gets its own inp (30 ohm), not the lane's shared pad, so that both phases'
* trip points are searched in the same cycles.  A phase's data slicer probes in even
* cycles, its edge slicer in odd ones, each at its own level (DC sources set by alter):
* sel switches inp 0.1 ns after the hold of the slicer that has just decided (0.112 ns
* after its clock's source edge), and a new level stands 0.8 ns before the aperture it
* serves (slow); probing both in one cycle left a third of the data level in the edge
* slicer's decision.  Beyond the trim's reach (code 31) the two levels can lie 150 mV
* apart, and trip points moved by up to 14 mV against steady levels (faulted slow
* samples 1 and 2), still far past the row's 12 mV.  0.3827 = -cos(5 pi/8): sel is high
* for 5/8 of its 2-cycle period.
vlvd0 lvd0 0 dc {0.7*vddq}
vlve0 lve0 0 dc {0.7*vddq}
bsel0 sel0 0 v = 0.5*(1 + tanh(47*(cos(pi*(time - 993.25p)/tck) + 0.3827)))
binp0 inp0_src 0 v = v(lvd0) + (v(lve0) - v(lvd0))*v(sel0)
rinp0 inp0_src inp0 30
cw_inp0 inp0 0 9f
vlvd1 lvd1 0 dc {0.7*vddq}
vlve1 lve1 0 dc {0.7*vddq}
bsel1 sel1 0 v = 0.5*(1 + tanh(47*(cos(pi*(time - 1618.25p)/tck) + 0.3827)))
binp1 inp1_src 0 v = v(lvd1) + (v(lve1) - v(lvd1))*v(sel1)
rinp1 inp1_src inp1 30
cw_inp1 inp1 0 9f
vcal cal_src 0 dc {vdd}
rcal cal_src cal 1k

* ---- clocks -----------------------------------------------------------------------
* lane phases, a quarter period apart in the order ckd, cke, ckdb, ckeb; every clock
* starts low, so all four StrongARMs are precharged at the operating point.  A slicer
* is clocked only for the decisions that are read: the SAR's in cycles 0, 8 .. 40, the
* search's from cycle 48 (data) or 49 (edge) in every second cycle (the schedule of
* .control); en stops it when its search ends.  The pulse corners are breakpoints, so a
* long step out of a quiet stretch cannot cross an edge (with a smooth clock one did,
* and the decision was lost).
vsckd ckd_s 0 pulse(0 {vdd} 100p 50p 50p 575p {8*tck} 6)
vrckd ckd_r 0 pulse(0 {vdd} {100p + 48*tck} 50p 50p 575p {2*tck})
ven_ckd en_ckd 0 dc 1
bckd ckd_src 0 v = v(en_ckd)*(v(ckd_s) + v(ckd_r))
rckd ckd_src ckd_in 100
vscke cke_s 0 pulse(0 {vdd} 412.5p 50p 50p 575p {8*tck} 6)
vrcke cke_r 0 pulse(0 {vdd} {412.5p + 49*tck} 50p 50p 575p {2*tck})
ven_cke en_cke 0 dc 1
bcke cke_src 0 v = v(en_cke)*(v(cke_s) + v(cke_r))
rcke cke_src cke_in 100
vsckdb ckdb_s 0 pulse(0 {vdd} 725p 50p 50p 575p {8*tck} 6)
vrckdb ckdb_r 0 pulse(0 {vdd} {725p + 48*tck} 50p 50p 575p {2*tck})
ven_ckdb en_ckdb 0 dc 1
bckdb ckdb_src 0 v = v(en_ckdb)*(v(ckdb_s) + v(ckdb_r))
rckdb ckdb_src ckdb_in 100
vsckeb ckeb_s 0 pulse(0 {vdd} 1037.5p 50p 50p 575p {8*tck} 6)
vrckeb ckeb_r 0 pulse(0 {vdd} {1037.5p + 49*tck} 50p 50p 575p {2*tck})
ven_ckeb en_ckeb 0 dc 1
bckeb ckeb_src 0 v = v(en_ckeb)*(v(ckeb_s) + v(ckeb_r))
rckeb ckeb_src ckeb_in 100
xbd ckd_in ckd vdd 0 clkbuf
xbe cke_in cke vdd 0 clkbuf
xbdb ckdb_in ckdb vdd 0 clkbuf
xbeb ckeb_in ckeb vdd 0 clkbuf
* 100 um of wire each (as in the lane); flop clock pins 2.5 fF, divider 4 fF (ac at
* 800 MHz, tt): ckd 3 retiming flops and the RX divider, ckdb 9 retiming flops
cw_ckd ckd 0 15f
cw_cke cke 0 15f
cw_ckdb ckdb 0 15f
cw_ckeb ckeb 0 15f
cl_ckd ckd 0 11.5f
cl_ckdb ckdb 0 22.5f

* ---- samplers ---------------------------------------------------------------------
xs0 inp0 vref ckd cke cal en t0d0 t0d1 t0d2 t0d3 t0d4 t0d5 t0e0 t0e1 t0e2 t0e3 t0e4 t0e5
+ qd0 qe0 vdd 0 samplers
xs1 inp1 vref ckdb ckeb cal en t1d0 t1d1 t1d2 t1d3 t1d4 t1d5 t1e0 t1e1 t1e2 t1e3 t1e4 t1e5
+ qd180 qe180 vdd 0 samplers
* 40 um of wire and a retiming flop's d pin
cw_qd0 qd0 0 7.4f
cw_qe0 qe0 0 7.4f
cw_qd180 qd180 0 7.4f
cw_qe180 qe180 0 7.4f

* ---- trim pins: the logic's levels through 1 kohm, set by alter --------------------
vt0d0 t0d0_src 0 dc 0
rt0d0 t0d0_src t0d0 1k
vt0d1 t0d1_src 0 dc 0
rt0d1 t0d1_src t0d1 1k
vt0d2 t0d2_src 0 dc 0
rt0d2 t0d2_src t0d2 1k
vt0d3 t0d3_src 0 dc 0
rt0d3 t0d3_src t0d3 1k
vt0d4 t0d4_src 0 dc 0
rt0d4 t0d4_src t0d4 1k
vt0d5 t0d5_src 0 dc 0
rt0d5 t0d5_src t0d5 1k
vt0e0 t0e0_src 0 dc 0
rt0e0 t0e0_src t0e0 1k
vt0e1 t0e1_src 0 dc 0
rt0e1 t0e1_src t0e1 1k
vt0e2 t0e2_src 0 dc 0
rt0e2 t0e2_src t0e2 1k
vt0e3 t0e3_src 0 dc 0
rt0e3 t0e3_src t0e3 1k
vt0e4 t0e4_src 0 dc 0
rt0e4 t0e4_src t0e4 1k
vt0e5 t0e5_src 0 dc 0
rt0e5 t0e5_src t0e5 1k
vt1d0 t1d0_src 0 dc 0
rt1d0 t1d0_src t1d0 1k
vt1d1 t1d1_src 0 dc 0
rt1d1 t1d1_src t1d1 1k
vt1d2 t1d2_src 0 dc 0
rt1d2 t1d2_src t1d2 1k
vt1d3 t1d3_src 0 dc 0
rt1d3 t1d3_src t1d3 1k
vt1d4 t1d4_src 0 dc 0
rt1d4 t1d4_src t1d4 1k
vt1d5 t1d5_src 0 dc 0
rt1d5 t1d5_src t1d5 1k
vt1e0 t1e0_src 0 dc 0
rt1e0 t1e0_src t1e0 1k
vt1e1 t1e1_src 0 dc 0
rt1e1 t1e1_src t1e1 1k
vt1e2 t1e2_src 0 dc 0
rt1e2 t1e2_src t1e2 1k
vt1e3 t1e3_src 0 dc 0
rt1e3 t1e3_src t1e3 1k
vt1e4 t1e4_src 0 dc 0
rt1e4 t1e4_src t1e4 1k
vt1e5 t1e5_src 0 dc 0
rt1e5 t1e5_src t1e5 1k

* gear at default tolerances: trapezoidal steps collapsed on node en in a faulted sample
* of the extracted group, where the trims run to 31 (doc/failures.rst item 87)
.options method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(qd0) v(qe0) v(qd180) v(qe180)

* Slicers in the order t0d t0e t1d t1e.  Those that decided in a cycle are read at one
* stop, 1 ns after the source edge of the last of them (0.86 ns after its pin edge at
* slow; a decision near balance can settle only as the clock falls, 0.8 ns after the
* edge), and none decides again for two cycles.  Comparisons are written lt/gt: in a
* control line > and < redirect output and input.
* Schedule in cycles (the clock pulses above hold the same numbers): SAR decisions every
* s_nsar cycles from cycle 0, cal falls at the last one, the search from cycle s_nsrch.
* A trim step settles slowly at slow (the switched units' source nodes at 125 C): code
* 6 to 5 was 1 LSB off its DC level after 3 ns and 0.02 LSB after 9 ns (sample 2, clocks
* stopped), so the next decision comes 8 cycles (8.3 to 9.2 ns) after a step; with 3 ns
* the SAR ended one code short on three of twelve slicers.
set s_names = ( t0d t0e t1d t1e )
set s_clks = ( ckd cke ckdb ckeb )
let s_per = 1.25e-9
let s_rise = vector(4)
let s_rise[0] = 100e-12
let s_rise[1] = 412.5e-12
let s_rise[2] = 725e-12
let s_rise[3] = 1037.5e-12
let s_read = 1.0e-9
let s_nsar = 8
let s_ncal = 40
let s_nsrch = 48
let s_mag = vector(4)*0
let s_sign = vector(4)*0
let s_d0 = vector(4)*0
let s_step = vector(4)*0
let s_next = vector(4)*0
let s_x = vector(4)*0
let s_lo = vector(4)*0
let s_hi = vector(4)*0
let s_hlo = vector(4)*0
let s_hhi = vector(4)*0
let s_plo = vector(4)*0
let s_phi = vector(4)*0
let s_done = vector(4)*0
let s_probes = vector(4)*0
let s_mv = vector(4)*0
let s_vdd = 0
let s_vref = 0
let s_k = 0
let kidx = 1
let s_n = 0
let s_st = 0
let s_b = 0
let s_old = 0
let s_new = 0
let s_q = 0
let s_dec = 0
let s_tn = 0
let s_tnow = 0
let s_len = 0
let s_lev = 0
let s_w = 0
let s_xk = 0
let s_sg = 0
let s_a = 0
let s_cycles = 0
let s_alldone = 0

* steps of at most 100 ps: with 500 ps through the quiet cycles, a step after a stop
* collapsed on node en at slow (sample 10; doc/failures.rst item 124)
let s_tn = vecmax(s_rise) + s_read
stop when time > $&s_tn
tran 10p 150n 0 100p
while s_alldone eq 0
  let s_len = length(time)
  let s_tnow = time[s_len - 1]
  * a stop comes at most one long step late (q holds; the next decision is 2 cycles on)
  if s_tnow gt s_tn + 0.6e-9
    echo "Error: no stop at $&s_tn s"
    break
  end
  if s_vdd eq 0
    let s_vdd = v(vdd)[0]
    let s_vref = v(vref)[0]
  end
  * one stop a decision cycle: the slicers that decided in cycle s_n are read together,
  * after the last of them has settled
  let s_k = 0
  while s_k lt 4
    if s_done[s_k] eq 0 and s_next[s_k] eq s_n
      let kidx = s_k + 1
      set sl = $s_names[$&kidx]
      set ck = $s_clks[$&kidx]
      let s_q = v(qd0)[s_len - 1]
      if s_k eq 1
        let s_q = v(qe0)[s_len - 1]
      end
      if s_k eq 2
        let s_q = v(qd180)[s_len - 1]
      end
      if s_k eq 3
        let s_q = v(qe180)[s_len - 1]
      end
      let s_dec = s_q gt s_vdd/2
      let s_st = s_step[s_k]
      if abs(s_q - s_vdd/2) lt 0.3*s_vdd
        echo "Error: slicer $&s_k unresolved at step $&s_st"
      end

      if s_st lt 6
        * ---- SAR with cal = 1 -----------------------------------------------------
        * Step 0 at trim 0 gives D0, and the sign bit takes D0.  Steps 1..5 try bit 4..0
        * of the magnitude and clear it when the decision differs from D0.  Only the
        * bits that change are altered.
        let s_old = s_mag[s_k]
        if s_st eq 0
          let s_d0[s_k] = s_dec
          let s_sign[s_k] = s_dec
          alter v{$sl}5 dc = s_sign[s_k]*s_vdd
        else
          if s_dec ne s_d0[s_k]
            let s_mag[s_k] = s_mag[s_k] - 2^(5 - s_st)
          end
        end
        if s_st lt 5
          let s_mag[s_k] = s_mag[s_k] + 2^(4 - s_st)
          let s_next[s_k] = s_n + s_nsar
        else
          * the code is reached; the first probe comes 8 cycles (one settling) later
          let s_next[s_k] = s_nsrch + s_k - 2*floor(s_k/2)
          * The trip point's side is D0's (the code only moves it towards VREF).
          * Below code 31 it lies within one trim step of VREF: the bracket starts as
          * [0, 3.2 mV] on that side, both ends taken on trust until probed.  At code 31
          * the trim may have run out, and a trim that runs the wrong way leaves the
          * trip point at least 31 steps (68 mV at slow) out: [64, 204.8 mV], halved on
          * a log scale and stopped at 2 % of its level, so that a faulted slicer costs
          * 6 probes against 4.
          let s_sg = 1 - 2*s_d0[s_k]
          if s_mag[s_k] lt 31
            let s_x[s_k] = 1.6e-3*s_sg
            let s_lo[s_k] = -3.2e-3*(s_sg lt 0)
            let s_hi[s_k] = 3.2e-3*(s_sg gt 0)
          else
            let s_x[s_k] = sqrt(64e-3*0.2048)*s_sg
            let s_lo[s_k] = 64e-3*(s_sg gt 0) - 0.2048*(s_sg lt 0)
            let s_hi[s_k] = 0.2048*(s_sg gt 0) - 64e-3*(s_sg lt 0)
          end
          let s_hlo[s_k] = 1
          let s_hhi[s_k] = 1
          let s_plo[s_k] = 1
          let s_phi[s_k] = 1
        end
        let s_b = 0
        while s_b lt 5
          let s_new = floor(s_mag[s_k]/2^s_b) - 2*floor(s_mag[s_k]/2^(s_b + 1))
          if s_new ne floor(s_old/2^s_b) - 2*floor(s_old/2^(s_b + 1))
            alter v$sl$&s_b dc = s_new*s_vdd
          end
          let s_b = s_b + 1
        end
      else
        * ---- trip point with cal = 0, x = inp - VREF at the operating point ------
        * The probe's decision sets one end of the bracket; an end taken on trust that
        * the decision contradicts is dropped.  A bracket of both ends is halved (on a
        * log scale beyond 3.2 mV) down to 0.2 mV or 2 % of its level, then its trusted
        * ends are probed.  With one end only, the search moves out: to 0 and across it
        * when the known end faces VREF, then 0.2, 0.4 .. 3.2 mV, then on a log scale to
        * 204.8 mV.
        let s_xk = s_x[s_k]
        if s_dec
          if s_plo[s_k] and abs(s_xk - s_lo[s_k]) lt 1e-9
            let s_hlo[s_k] = 0
            let s_plo[s_k] = 0
          end
          let s_hi[s_k] = s_xk
          let s_hhi[s_k] = 1
          let s_phi[s_k] = 0
        else
          if s_phi[s_k] and abs(s_xk - s_hi[s_k]) lt 1e-9
            let s_hhi[s_k] = 0
            let s_phi[s_k] = 0
          end
          let s_lo[s_k] = s_xk
          let s_hlo[s_k] = 1
          let s_plo[s_k] = 0
        end
        if s_hlo[s_k] and s_hhi[s_k]
          let s_w = s_hi[s_k] - s_lo[s_k]
          let s_a = (s_lo[s_k]*s_hi[s_k] gt 0)*min(abs(s_lo[s_k]), abs(s_hi[s_k]))
          if s_w lt 0.2001e-3 or s_w lt 0.02*s_a
            if s_plo[s_k]
              let s_x[s_k] = s_lo[s_k]
            else
              if s_phi[s_k]
                let s_x[s_k] = s_hi[s_k]
              else
                let s_done[s_k] = 1
              end
            end
          else
            if s_a gt 3.1e-3
              let s_x[s_k] = (2*pos(s_lo[s_k]) - 1)*sqrt(s_lo[s_k]*s_hi[s_k])
            else
              let s_x[s_k] = (s_lo[s_k] + s_hi[s_k])/2
            end
          end
        else
          let s_sg = 1 - 2*s_hhi[s_k]
          let s_a = s_lo[s_k]
          if s_hhi[s_k]
            let s_a = s_hi[s_k]
          end
          if s_a*s_sg lt 0
            if s_hhi[s_k]
              let s_lo[s_k] = 0
              let s_hlo[s_k] = 1
              let s_plo[s_k] = 1
            else
              let s_hi[s_k] = 0
              let s_hhi[s_k] = 1
              let s_phi[s_k] = 1
            end
            let s_x[s_k] = s_a/2
          else
            if abs(s_a) gt 0.2
              echo "Error: slicer $&s_k trip point beyond 204.8 mV of VREF"
              let s_done[s_k] = 1
            end
            if abs(s_a) lt 3.1e-3
              let s_x[s_k] = s_sg*max(0.2e-3, 2*abs(s_a))
            else
              if s_hhi[s_k]
                let s_lo[s_k] = -0.2048
                let s_hlo[s_k] = 1
                let s_plo[s_k] = 1
              else
                let s_hi[s_k] = 0.2048
                let s_hhi[s_k] = 1
                let s_phi[s_k] = 1
              end
              let s_x[s_k] = s_sg*sqrt(abs(s_a)*0.2048)
            end
          end
        end
        let s_probes[s_k] = s_probes[s_k] + 1
        if s_probes[s_k] ge 20 and s_done[s_k] eq 0
          echo "Error: trip point search did not end in 20 probes"
          let s_done[s_k] = 1
        end
        * One decision a probe, following the slicer's previous probe: against a second
        * decision at the same level (as in steady clocking) the trip points moved by
        * 0.2 mV at most (slow 2, fast 1), for about 50 % more CPU.
        let s_next[s_k] = s_n + 2
      end
      let s_step[s_k] = s_st + 1
      if s_st ge 5
        let s_lev = s_vref + s_x[s_k]
        if s_k eq 0
          alter vlvd0 dc = s_lev
        end
        if s_k eq 1
          alter vlve0 dc = s_lev
        end
        if s_k eq 2
          alter vlvd1 dc = s_lev
        end
        if s_k eq 3
          alter vlve1 dc = s_lev
        end
      end
      if s_done[s_k]
        alter ven_$ck dc = 0
      end
    end
    let s_k = s_k + 1
  end
  if s_n eq s_ncal
    alter vcal dc = 0
  end

  let s_alldone = s_done[0]*s_done[1]*s_done[2]*s_done[3]
  let s_cycles = s_n + 1
  if s_alldone eq 0
    let s_n = vecmin(s_next + 1000*s_done)
    let s_tn = vecmax((s_next eq s_n)*(1 - s_done)*s_rise) + s_read + s_n*s_per
    delete all
    stop when time > $&s_tn
    resume
  end
end

* ---- figures ----------------------------------------------------------------------
* code: +m with the sign bit set (trip raised), -m without; offset: trip point minus
* VREF (negative: the slicer says 1 at VREF); cycles: clock cycles of the transient
let s_mv = 1e3*(s_lo + s_hi)/2
let code_t0d = (2*s_sign[0] - 1)*s_mag[0]
let code_t0e = (2*s_sign[1] - 1)*s_mag[1]
let code_t1d = (2*s_sign[2] - 1)*s_mag[2]
let code_t1e = (2*s_sign[3] - 1)*s_mag[3]
let offset_t0d_mv = s_mv[0]
let offset_t0e_mv = s_mv[1]
let offset_t1d_mv = s_mv[2]
let offset_t1e_mv = s_mv[3]
let vref_v = s_vref
let cycles = s_cycles
print code_t0d code_t0e code_t1d code_t1e
print offset_t0d_mv offset_t0e_mv offset_t1d_mv offset_t1e_mv
print vref_v cycles
let residual_mv = vecmax(abs(s_mv))
print residual_mv
.endc
.end
