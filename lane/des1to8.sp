* des1to8: RX 1:8 deserialiser of one sampler stream, three retiming flops and a 1:2
* tree at 400, 200 and 100 MHz (leaf cells dff, demux2, dout_inv and dout_buf;
* clocks from rxclk).  Dynamic storage throughout (clocked-inverter latches, see dff);
* only the eight outputs are static gates.
*   ports: d rt rt2 ckdb ck400 ck400b ck200 ck200b ck100 ck100b rst q0..q7 vdd vss
*   d      one sampler stream, 800 Mb/s (SR-latch output, each value held one WCK period)
*   rt     first retiming clock (plan section 3): data0 ckdb, edge0 ckd, data180 ckd,
*          edge180 ckdb
*   rt2    second retiming clock: ckdb for data0, edge0 and data180; ckd for edge180
*   ckdb   third retiming clock, for every stream
*   rst    1: q0..q7 = 0 at once (static output gates) and the retiming flops' outputs
*          = 0; the tree's latches are not cleared (with rst = 1 rxclk holds its clocks,
*          and the first words after rst falls carry what the latches held: the logic
*          aligns after every wake, plan section 3)
*   q0..q7 8 consecutive samples, q0 the earliest, stable around ck100 rising
* Why three retiming flops: the tree below samples on ck400 edges, which follow ckd
* rising by a divider delay, so its input must change at ckdb (half a period away).
* With the same number of flops in every stream and the clocks above, all four
* streams reach that ckdb domain in the same slot: the value entering the tree at the
* ckdb edge of WCK cycle k+2 (T_k + 2.5 T, T = 1.25 ns, T_k = ckd rising of cycle k) is
* data0[k] (sampled at T_k), edge0[k] (T_k + T/4), data180[k] (T_k + T/2) and
* edge180[k] (T_k + 3T/4).  Flop steps (sampling instant -> rt -> rt2 -> ckdb):
*   data0   T_k      -> ckdb T_k+T/2  -> ckdb T_k+3T/2 -> ckdb T_k+5T/2
*   edge0   T_k+T/4  -> ckd  T_k+T    -> ckdb T_k+3T/2 -> ckdb T_k+5T/2
*   data180 T_k+T/2  -> ckd  T_k+T    -> ckdb T_k+3T/2 -> ckdb T_k+5T/2
*   edge180 T_k+3T/4 -> ckdb T_k+3T/2 -> ckd  T_k+2T   -> ckdb T_k+5T/2
* The first flop samples the stream (valid from about 200 ps to 1.45 ns after its
* sampling instant) 375 to 625 ps into that window; each later step is half or one
* period, after a flop's clk-to-q.
* Tree: seven 1:2 cells demux2 (five latches each: ye = the sample at ck rising,
* inverted, yl = the sample at ck falling; both change just after ck falls).  Level 1
* on ck400 samples the ckdb-domain stream at ck400 edges (ckd rising + d1, mid-bit);
* level 2 on ck200 and level 3 on ck100 sample their inputs at the faster clock's
* rising edges, half a faster period after those inputs changed.  The word q0..q7
* changes just after ck100 falls and, at the ck100 rising edge caused by the ckd rising
* edge of WCK cycle r, holds samples r-17, r-16, ..., r-10 of the stream (q0 = sample
* r-17).  So for the four streams the 32 bits of one ck100 edge are data0[k..k+7],
* edge0[k..k+7], data180[k..k+7], edge180[k..k+7] with k = r - 17: data bits in pad
* order data0.q0, data180.q0, data0.q1, data180.q1, ..., and edge bit 2i = edge0.q_i
* (between data0[k+i] and data180[k+i]), 2i+1 = edge180.q_i.
* Which ckd cycle r a ck100 edge belongs to is the divider's phase (set by rst); the
* logic's word alignment takes care of it (plan section 3).
* Polarity: each latch inverts, the retiming flops do not.  With s = d: level 1 gives
* A = !s (earlier), B = s; level 2 AA = s, AB = !s, BA = !s, BB = s (quad order AA,
* BA, AB, BB, as in time); level 3 gives q_i (earlier half) = !quad_i and q_{i+4} =
* quad_i, so z0, z3, z5, z6 are inverted (dout_inv) and z1, z2, z4, z7 true (dout_buf).
.subckt des1to8 d rt rt2 ckdb ck400 ck400b ck200 ck200b ck100 ck100b rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
* retiming at 800 MHz
xr1 d rt rst r1 vdd vss dff
xr2 r1 rt2 rst r2 vdd vss dff
xr3 r2 ckdb rst s vdd vss dff
* level 1, 400 MHz: s -> A (earlier, !s), B (later, s)
xl1 s ck400 ck400b sa sb vdd vss demux2
* level 2, 200 MHz: A -> AA (earlier), AB; B -> BA (earlier), BB
xl2a sa ck200 ck200b saa sab vdd vss demux2
xl2b sb ck200 ck200b sba sbb vdd vss demux2
* level 3, 100 MHz: each quad bit -> the earlier half of the word (q0..q3) and the later
* half (q4..q7)
xl3a saa ck100 ck100b z0 z4 vdd vss demux2
xl3b sba ck100 ck100b z1 z5 vdd vss demux2
xl3c sab ck100 ck100b z2 z6 vdd vss demux2
xl3d sbb ck100 ck100b z3 z7 vdd vss demux2
* static outputs with clear
xo0 z0 rst q0 vdd vss dout_inv
xo1 z1 rst q1 vdd vss dout_buf
xo2 z2 rst q2 vdd vss dout_buf
xo3 z3 rst q3 vdd vss dout_inv
xo4 z4 rst q4 vdd vss dout_buf
xo5 z5 rst q5 vdd vss dout_inv
xo6 z6 rst q6 vdd vss dout_inv
xo7 z7 rst q7 vdd vss dout_buf
* wire loads inside the cell: the tree spans about 30 x 15 um; 20 um of Metal1 on each
* internal data net between levels (3 fF)
cw_s s vss 3f
cw_sa sa vss 3f
cw_sb sb vss 3f
cw_saa saa vss 3f
cw_sab sab vss 3f
cw_sba sba vss 3f
cw_sbb sbb vss 3f
.ends des1to8
