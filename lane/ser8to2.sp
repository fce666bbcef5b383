* ser8to2: TX 8:2 serialiser, a two-stage tree of mux2to1 cells with its own divider.
*   ports: d0 d1 d2 d3 d4 d5 d6 d7 ck800 rst q0 q1 clk400 clk200 clk100 vdd vss
*   d0..d7   the byte from the logic, launched on clk200 rising (bit 0 first on the pad)
*   ck800    the 800 MHz CMOS clock (from clkbuf; the same net as mux2to1's ck); its
*            complement is not needed here (it goes to mux2to1's ckb only)
*   rst      1: clk400 = clk200 = clk100 = 0 (known divider phase)
*   q0, q1   to mux2to1 d0, d1 (mux2to1 ck = ck800, ckb = ck800b): q0 = bits 0,2,4,6,
*            q1 = bits 1,3,5,7, each at 800 Mb/s, changing d1 + two gates after ck800
*            rising (so mux2to1 captures them one period later: setup slack T - d1 -
*            two gates, hold slack d1 + two gates, both scaling with the corner)
*   clk400   400 MHz (internal, brought out for the bench), clk200, clk100 to the logic
* Divider: clk400 toggles at each ck800 rising edge R + d1; clk200 at each clk400
*   rising edge + d2; clk100 at each clk200 rising edge + d3.  After rst falls, the
*   first ck800 rising edge makes clk400, clk200 and clk100 all rise (cascaded).
*   Release rst away from a ck800 rising edge (by >= 200 ps) for a deterministic phase.
* Timing, with L = a rising edge of clk200 at this cell's pin and R_L = the ck800
* rising edge that caused it (L = R_L + d1 + d2), T = 1.25 ns:
*   8:4 stage (4 x mux2to1 on ck = clk200b): the byte is captured at clk200 falling,
*     L + 2.5 ns, so the logic may launch it up to about 2.3 ns after L (its clock
*     insertion delay plus clk-to-q) and must hold it to at least L + 2.7 ns.
*     s0 = (d0, d4), s2 = (d2, d6), s1 = (d1, d5), s3 = (d3, d7): s0 carries d0 from
*     L + 5 ns to L + 7.5 ns, then d4 until L + 10 ns.
*   4:2 stage (2 x mux2to1 on ck = clk400b): captures at clk400 falling, in the middle
*     of the 400 Mb/s bits (L - d2 + 6.25 ns for the pair d0/d2); q0 carries d0 from
*     L - d2 + 7.5 ns (= R_L + 6 T + d1 + two gates) for one T, then d2, d4, d6 (and q1
*     d1, d3, d5, d7 alike).
*   mux2to1 (after this cell, ck = ck800) captures q0/q1 at ck800 rising R_L + 7 T;
*     bit 0 leaves its q from ck800 falling R_L + 7.5 T = L + 9.375 ns - (d1 + d2)
*     (plus mux2to1's two gates), followed by bits 1..7 at 625 ps each.
*   Latency, launch edge L -> start of bit 0 at q0: 7.5 ns - d2 + two gates; at the
*   mux2to1 output: 9.375 ns - d1 - d2 + two gates; the serdes bench measures both
*   (tx_q0_latency_ns, tx_latency_ns) and checks every bit at this alignment.
* Wire loads: clk200/clk400 nets span the 6 mux cells, about 60 um each (9 fF).
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck800 rst q0 q1 clk400 clk200 clk100 vdd vss
* divider chain from ck800
xdv4 ck800 rst clk400 clk400b vdd vss div2
xdv2 clk400 rst clk200 clk200b vdd vss div2
xdv1 clk200 rst clk100 clk100b vdd vss div2
* 8:4 stage at 200 MHz (capture at clk200 falling)
xm80 d0 d4 clk200b clk200 s0 vdd vss mux2to1
xm82 d2 d6 clk200b clk200 s2 vdd vss mux2to1
xm81 d1 d5 clk200b clk200 s1 vdd vss mux2to1
xm83 d3 d7 clk200b clk200 s3 vdd vss mux2to1
* 4:2 stage at 400 MHz (capture at clk400 falling)
xm40 s0 s2 clk400b clk400 q0 vdd vss mux2to1
xm41 s1 s3 clk400b clk400 q1 vdd vss mux2to1
* wire loads: clock nets across the mux cells, 60 um of Metal2 each at 0.15 fF/um
cw_clk200 clk200 vss 9f
cw_clk200b clk200b vss 9f
cw_clk400 clk400 vss 9f
cw_clk400b clk400b vss 9f
.ends ser8to2
