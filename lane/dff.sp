* dff: positive-edge D flip-flop with asynchronous clear: clocked-inverter (C2MOS)
* master-slave, dynamic storage, one local clock inverter, static output.
*   ports: d ck rst q vdd vss      rst = 1 forces q = 0 at once, whatever ck does.
* di = !d;  master (transparent while ck = 0): m = !di = d, a clocked inverter (PMOS
* clock ck, NMOS clock ckb = !ck);  slave (transparent while ck = 1): s = !m (NMOS clock
* ck, PMOS clock ckb);  q = NOR(s, rst).  Each clocked inverter has its clock devices
* next to its output and its data devices at the rails (less charge sharing onto the
* output, less kick back onto the driving node).  m holds while ck = 1, s while ck = 0,
* on their gate and junction capacitance (625 ps at 800 MHz; the same clocked inverter
* holds up to 5 ns in the 100 MHz tree, demux2_ci in lane/demux2.sp, where the leakage at slow moves a
* node by a few mV: the serdes bench's hold run).  A clocked-inverter pair needs no
* non-overlapping phases: while ck and ckb are both high only pull-downs conduct (m
* falling turns the slave's pull-down off), while both are low only pull-ups.
* Hold: the master closes fully only when ckb falls, one inverter after ck rises; the
* input inverter delays d by about as much, so the hold time stays near zero and a flop
* can feed another on the same clock edge (clk-to-q is the slave and the NOR, about
* 80 ps at tt).  Setup: the input inverter and the master, about 60 ps at tt.
* The clear acts on the static output only (s and m follow the clocks).
* Sizes from sizing/tables/*_delay.csv: FO4 49/48 ps at tt, 69/66 ps at slow (Wn = 1 um,
* Wp/Wn = 2).  A stack of k devices of width W drives like one of W/k.  Loads: q drives
* the next flop's d (0.9 um of gate, 1.4 fF) or the next level's latches (1.8 um) plus
* up to 30 um of wire (5 fF).
.subckt dff d ck rst q vdd vss
* ckb = !ck: drives the master's clock NMOS (0.3 um) and the slave's clock PMOS (0.8 um),
* about 1.7 fF; minimum inverter 0.3/0.6 um (about 20 ps at tt)
xcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* di = !d: the same size as the clock inverter, so that d reaches the master about as
* late as ckb does (hold near zero); d pin 0.9 um of gate (1.4 fF)
xin di d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip di d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* master clocked inverter: drives the slave's data gates (1.2 um, 1.8 fF); 2-stacks of
* 0.6 um PMOS and 0.3 um NMOS (about 40 ps at tt)
xm1p mx di vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2p m ck mx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2n m ckb mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1n mn di vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave clocked inverter: drives the NOR (2.0 um, 3 fF); 2-stacks of 0.8 um PMOS and
* 0.4 um NMOS (about 40 ps at tt)
xs1p sx m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs2p s ckb sx vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xs2n s ck sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs1n sn m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* q = NOR(s, rst): into about 8 fF (the next d pins, wire); parallel NMOS 0.4 um, series
* PMOS 2 x 1.2 um (rst device at the rail), about 45 ps each way at tt
xqn1 q s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xqn2 q rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xqp1 qx rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqp2 q s qx vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends dff
