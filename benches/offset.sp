* offset: residual input offset of the four slicers after the calibration's SAR trim

* ---- supplies, VREF ---------------------------------------------------------------
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven en_src 0 dc {vdd}
ren en_src en 1k
xvref vref en vddq 0 vref
cw_vref vref 0 12f

* ---- inputs -----------------------------------------------------------------------
* Each phase gets its own inp source (30 ohm), not the lane's shared pad, so that both
* phases' trip points are searched in the same transients: a data slicer's probe level
* from t = 0, its edge slicer's from just after the data decision.  Levels are set by
* alter in .control.  With the order of the two slicers swapped, the trip points moved
* by 0.15 mV at most (slow, one mismatch sample).
vinp0 inp0_src 0 pwl(0 {0.7*vddq} 1.5n {0.7*vddq} 1.52n {0.7*vddq})
rinp0 inp0_src inp0 30
cw_inp0 inp0 0 9f
vinp1 inp1_src 0 pwl(0 {0.7*vddq} 2.13n {0.7*vddq} 2.15n {0.7*vddq})
rinp1 inp1_src inp1 30
cw_inp1 inp1 0 9f
vcal cal_src 0 dc {vdd}
rcal cal_src cal 1k

* ---- clocks -----------------------------------------------------------------------
* lane phases, a quarter period apart in the order ckd, cke, ckdb, ckeb; every clock
* starts low, so all four StrongARMs are precharged at the operating point
vckd ckd_src 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
rckd ckd_src ckd_in 100
vcke cke_src 0 pulse(0 {vdd} 412.5p 50p 50p 575p 1.25n)
rcke cke_src cke_in 100
vckdb ckdb_src 0 pulse(0 {vdd} 725p 50p 50p 575p 1.25n)
rckdb ckdb_src ckdb_in 100
vckeb ckeb_src 0 pulse(0 {vdd} 1037.5p 50p 50p 575p 1.25n)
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

* gear at default tolerances: trapezoidal steps (a fifth cheaper than gear at reltol
* 1e-5 with 2 ps steps, with the same codes and trip points within 0.05 mV on the
* schematic) collapsed on node en in a faulted sample of the extracted group, where the
* trims run to 31 (doc/failures.rst item 87); gear took 20 % more CPU there
.options method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(qd0) v(qe0) v(qd180) v(qe180)

* Slicers in the order t0d t0e t1d t1e.  Vectors made before the first analysis stay
* in the constants plot, so they outlive every transient.  Comparisons are written
* lt/gt: in a control line > and < redirect output and input.
let s_mag = vector(4)*0
let s_sign = vector(4)*0
let s_d0 = vector(4)*0
let s_q = vector(4)*0
let s_vdd = 0
let s_vref = 0
let s_step = 0
let s_bit = 0
let s_b = 0
let s_k = 0
let s_level = 0
let s_x = vector(4)*0
let s_lo = vector(4)*0
let s_hi = vector(4)*0
let s_havelo = vector(4)*0
let s_havehi = vector(4)*0
let s_done = vector(4)*0
let s_alldone = 0
let s_round = 0
let s_va = 0
let s_vb = 0
let s_mv = vector(4)*0

* ---- SAR with cal = 1, one transient a step -----------------------------------------
* Step 0 at trim 0 gives D0, and the sign bit takes D0.  Steps 1..5 try bit 4..0 of the
* magnitude and clear it when the decision differs from D0.  The decision of a step is
* each slicer's second one, so that it follows a decision as in steady clocking.
while s_step lt 6
  tran 10p 3.2n 0 25p
  * second clock pin edges at about 1.46, 1.77, 2.09 and 2.39 ns; q read 0.8 ns later
  meas tran q_t0d find v(qd0) at=2.26n
  meas tran q_t0e find v(qe0) at=2.57n
  meas tran q_t1d find v(qd180) at=2.89n
  meas tran q_t1e find v(qe180) at=3.19n
  let s_q[0] = q_t0d
  let s_q[1] = q_t0e
  let s_q[2] = q_t1d
  let s_q[3] = q_t1e
  if s_step eq 0
    let s_vdd = v(vdd)[0]
    let s_vref = v(vref)[0]
  end
  let s_k = 0
  while s_k lt 4
    if abs(s_q[s_k] - s_vdd/2) lt 0.3*s_vdd
      echo "Error: slicer $&s_k unresolved in SAR step $&s_step"
    end
    if s_step eq 0
      let s_d0[s_k] = s_q[s_k] gt s_vdd/2
      let s_sign[s_k] = s_d0[s_k]
    else
      if (s_q[s_k] gt s_vdd/2) ne s_d0[s_k]
        let s_mag[s_k] = s_mag[s_k] - 2^s_bit
      end
    end
    let s_k = s_k + 1
  end

  * next trial code (after step 5: the code reached)
  let s_step = s_step + 1
  if s_step lt 6
    let s_bit = 5 - s_step
    let s_mag = s_mag + 2^s_bit
  end
  let s_k = 0
  foreach sl t0d t0e t1d t1e
    alter v{$sl}5 dc = s_sign[s_k]*s_vdd
    let s_b = 0
    while s_b lt 5
      let s_level = floor(s_mag[s_k]/2^s_b) - 2*floor(s_mag[s_k]/2^(s_b + 1))
      alter v$sl$&s_b dc = s_level*s_vdd
      let s_b = s_b + 1
    end
    let s_k = s_k + 1
  end
end

* ---- trip points with cal = 0, at the codes reached ---------------------------------
* Probes x = inp - VREF per slicer: 0 first, then outward (3.2, 12.8, 51.2, 204.8 mV;
* from 51.2 mV at once where the SAR ran to code 31, past the trim's reach) until the
* decision turns, then the bracket is halved down to 0.2 mV, or to 2 % of the level
* where that is coarser (only past 10 mV, never at a residual the trim can reach).
* VREF is the vref cell's output at the operating point.
alter vcal dc = 0
while s_alldone eq 0
  if s_round ge 20
    echo "Error: trip point search did not end in 20 transients"
    break
  end
  let s_va = s_vref + s_x[0]
  let s_vb = s_vref + s_x[1]
  alter @vinp0[pwl] = [ 0 $&s_va 1.5n $&s_va 1.52n $&s_vb ]
  let s_va = s_vref + s_x[2]
  let s_vb = s_vref + s_x[3]
  alter @vinp1[pwl] = [ 0 $&s_va 2.13n $&s_va 2.15n $&s_vb ]
  tran 10p 4.46n 0 25p
  * data slicers: second decision; edge slicers: third, 1.5 ns after their inp moved
  meas tran p_t0d find v(qd0) at=2.26n
  meas tran p_t0e find v(qe0) at=3.82n
  meas tran p_t1d find v(qd180) at=2.89n
  meas tran p_t1e find v(qe180) at=4.44n
  let s_q[0] = p_t0d
  let s_q[1] = p_t0e
  let s_q[2] = p_t1d
  let s_q[3] = p_t1e
  let s_k = 0
  while s_k lt 4
    if s_done[s_k] eq 0
      if abs(s_q[s_k] - s_vdd/2) lt 0.3*s_vdd
        echo "Error: slicer $&s_k unresolved in trip search round $&s_round"
      end
      if s_q[s_k] gt s_vdd/2
        let s_hi[s_k] = s_x[s_k]
        let s_havehi[s_k] = 1
      else
        let s_lo[s_k] = s_x[s_k]
        let s_havelo[s_k] = 1
      end
      if s_havelo[s_k] and s_havehi[s_k]
        if s_hi[s_k] - s_lo[s_k] lt max(0.2001e-3, 0.01*abs(s_hi[s_k] + s_lo[s_k]))
          let s_done[s_k] = 1
        else
          let s_x[s_k] = (s_lo[s_k] + s_hi[s_k])/2
        end
      else
        if abs(s_x[s_k]) gt 0.2
          echo "Error: slicer $&s_k trip point beyond 204.8 mV of VREF"
          let s_done[s_k] = 1
        end
        if abs(s_x[s_k]) lt 1e-6
          let s_x[s_k] = 3.2e-3
          if s_mag[s_k] ge 31
            let s_x[s_k] = 51.2e-3
          end
        else
          let s_x[s_k] = 4*abs(s_x[s_k])
        end
        if s_havehi[s_k]
          let s_x[s_k] = -s_x[s_k]
        end
      end
    end
    let s_k = s_k + 1
  end
  let s_alldone = s_done[0]*s_done[1]*s_done[2]*s_done[3]
  let s_round = s_round + 1
end

* ---- figures ----------------------------------------------------------------------
* code: +m with the sign bit set (trip raised), -m without; offset: trip point minus
* VREF (negative: the slicer says 1 at VREF)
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
let transients = 6 + s_round
print code_t0d code_t0e code_t1d code_t1e
print offset_t0d_mv offset_t0e_mv offset_t1d_mv offset_t1e_mv
print vref_v transients
let residual_mv = vecmax(abs(s_mv))
print residual_mv
.endc
.end
