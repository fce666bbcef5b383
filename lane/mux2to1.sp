* mux2to1: half-rate 2:1 serialiser, two streams at f_ck in, one at 2 f_ck out.
*   ports: d0 d1 ck ckb q vdd vss      (ck and ckb complementary, e.g. from two clkbuf)
* Timing (T = clock period, 1.25 ns at 800 MHz; edges at mid-rail of the pins):
*   - d0 and d1 are both captured at the rising edge of ck (flops ff0, ff1): they must
*     be stable from t_su before to t_h after it (one flop's setup and hold).
*   - ff0's output a0 changes just after ck rises and is selected while ck = 0.
*   - ff1's output goes through the latch lat1, transparent while ck = 0, so a1 changes
*     just after ck falls (d1 retimed half a period after d0) and is selected while
*     ck = 1.  Each selector input is therefore stable for the whole half period in
*     which it is selected; it changes only after the selector has moved away.
*   - q carries d0 (captured at the ck rise at t0) from the next ck fall, t0 + T/2,
*     to t0 + T, then d1 (same capture) from t0 + T to t0 + 3T/2: d0's bit goes first.
*     q = (a0 and ckb) or (a1 and ck), a NAND-NAND selector fed from the ck/ckb pins,
*     so q's transitions follow the clock pins by two gates.
* Flops and latch are clocked inverters (C2MOS, as in the cell dff), dynamic, clocked
* straight from the ck and ckb pins (no local clock buffer); the selector's inputs a0
* and a1 come from static inverters:
*   ff0: d0n = !d0; master (transparent while ck = 0) m0 = d0; slave (while ck = 1)
*        s0 = !d0; a0 = !s0 = d0.
*   ff1: master m1 = !d1; slave s1 = d1;  lat1: clocked inverter transparent while
*        ck = 0, l1 = !d1; a1 = !l1 = d1.
*   No inverter sits between two clocked inverters switched by the same edge (ff1's
*   slave and lat1): b1 falling through the slave's NMOS early in the ck rising edge
*   would turn lat1's data NMOS on while its clock NMOS (ckb) still conducts.
* a0 and a1 are static because the selector NANDs kick their inputs: a held a0 or a1
* at 1 sagged to 1.0 V when n0 or n1 fell (Miller capacitance of the NAND), and the
* clock-to-output delay then moved with the data (doc/notes/digital.rst).
* Glitches: a0 changes a slave and an inverter after ck rises (about 60 ps at tt),
* after ckb has fallen (ckb in step with ck from the clock buffers, or ahead by one
* gate from a div2); a1 changes a clocked inverter and an inverter after ck falls.
* Load: q drives the predrv input (about 13 fF of gate) plus 20 um of wire, or another
* mux2to1's d pin (0.9 um of gate, 1.4 fF).  Sizes from sizing/tables/*_delay.csv
* (Wp/Wn = 2; a k-stack of width W drives like one device of W/k; NAND2 with series
* NMOS at 2x).

.subckt mux2to1 d0 d1 ck ckb q vdd vss
* ff0 input inverter d0n = !d0 (minimum; d0 pin 0.9 um of gate)
xf0in d0n d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf0ip d0n d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ff0 master, transparent while ck = 0 (PMOS clock ck, NMOS clock ckb): m0 = d0, drives
* the slave's data gates (0.9 um): 2-stacks of 0.6 um PMOS / 0.3 um NMOS
xf0m1p f0mx d0n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf0m2p m0 ck f0mx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf0m2n m0 ckb f0mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf0m1n f0mn d0n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ff0 slave, transparent while ck = 1 (NMOS clock ck, PMOS clock ckb): s0 = !d0 drives
* the a0 inverter (1.5 um): 2-stacks of 0.6 / 0.3 um (about 40 ps at tt)
xf0s1p f0sx m0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf0s2p s0 ckb f0sx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf0s2n s0 ck f0sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf0s1n f0sn m0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a0 = !s0: static drive of the selector NAND (1.6 um, 2.4 fF): 0.5/1.0 um
xa0n a0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa0p a0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ff1 master (as ff0's, from d1 directly; d1 pin 0.9 um): m1 = !d1
xf1m1p f1mx d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1m2p m1 ck f1mx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1m2n m1 ckb f1mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf1m1n f1mn d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ff1 slave: s1 = d1 drives lat1's data gates (0.9 um): 2-stacks of 0.6 / 0.3 um
xf1s1p f1sx m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1s2p s1 ckb f1sx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1s2n s1 ck f1sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf1s1n f1sn m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* lat1 clocked inverter, transparent while ck = 0 (PMOS clock ck, NMOS clock ckb):
* l1 = !d1 drives the a1 inverter (1.5 um): 2-stacks of 0.6 / 0.3 um
xl1p1 l1x s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl1p2 l1 ck l1x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl1n2 l1 ckb l1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1n1 l1n s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a1 = !l1: static drive of the selector NAND: 0.5/1.0 um
xa1n a1 l1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p a1 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* selector: n0 = NAND(a0, ckb), n1 = NAND(a1, ck); series NMOS 0.8 um, PMOS 0.8 um,
* each drives the output NAND's 4 um of gate (about 5 fF)
xs0n1 n0 a0 n0x vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs0n2 n0x ckb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs0p1 n0 a0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs0p2 n0 ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs1n1 n1 a1 n1x vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs1n2 n1x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs1p1 n1 a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs1p2 n1 ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output q = NAND(n0, n1): drives about 15 fF (predrv input 13 fF + 20 um wire):
* series NMOS 2 um each (1 um effective), PMOS 2 um each, about 40 ps at tt
xsqn1 q n0 sqx vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsqn2 sqx n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsqp1 q n0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsqp2 q n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends mux2to1
