* demux2: the deserialiser tree's 1:2 cell (leaf cell; des1to8 instantiates seven),
* five clocked-inverter latches on the divider's ck/ckb pair, with its latch helper.
* demux2: 1:2 demultiplexer of five clocked-inverter latches (no clock buffer: ck
*     and ckb are the divider's pair).
*   ports: in ck ckb ye yl vdd vss
*   ye = !(in at ck rising), the earlier sample: latches lo -> hi -> lo (3 inversions)
*   yl =   in at ck falling,  the later sample:  latches hi -> lo       (2 inversions)
*   Both change just after ck falls (their last latch opens then) and hold while ck = 1:
*   the next level, clocked at the rising edges of this ck, samples them half a period
*   after they changed.  The input must be stable around both edges of ck.
.subckt demux2 in ck ckb ye yl vdd vss
* earlier sample: a1 holds !in from ck rising, a2 passes it while ck = 1, ye while ck = 0
xa1 in ckb ck a1 vdd vss demux2_ci
xa2 a1 ck ckb a2 vdd vss demux2_ci
xa3 a2 ckb ck ye vdd vss demux2_ci
* later sample: b1 holds !in from ck falling, yl passes it while ck = 0
xb1 in ck ckb b1 vdd vss demux2_ci
xb2 b1 ckb ck yl vdd vss demux2_ci
.ends demux2


* helper: clocked-inverter latch, y = !d while en = 1 (enb = 0), y held (dynamic)
*     while en = 0.  Transparent while ck = 0: en = ckb, enb = ck; while ck = 1:
*     en = ck, enb = ckb.  For the deserialiser tree at 400, 200 and 100 MHz, where a
*     stage has 1.25 to 5 ns: 2-stacks of 0.6 um PMOS and 0.3 um NMOS (about 60 ps into
*     3-4 fF at tt), small so that the clock nets stay light (0.9 um of gate a latch,
*     shared between the two phases).
.subckt demux2_ci d en enb y vdd vss
xp1 yp d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 y enb yp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y en yn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 yn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends demux2_ci

