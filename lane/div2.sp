* div2: divide-by-two, a toggle flip-flop with asynchronous reset and buffered outputs.
*   ports: ck rst q qb vdd vss     rst = 1 forces q = 0, qb = 1 (a known divider phase).
* q and qb toggle on every rising edge of ck.  Clocked-inverter (C2MOS) master-slave as
* in the cell dff (see there for why no non-overlapping phases are needed), dynamic:
* the master holds m while ck = 1, the slave s while ck = 0 (at most 2.5 ns, for the
* third divider of a chain from 800 MHz).
*   master (transparent while ck = 0): m = !qs;  slave (transparent while ck = 1):
*   s = !m;  qs = !s.  So m = s before the edge and s = !s after it: a toggle.
*   rst sets s = 1 (a PMOS across the slave's pull-up, an NMOS in series with its
*   pull-down, both on rstb = !rst): then qs = 0, m = 1, q = 0, qb = 1 statically, and
*   the first rising edge of ck after rst falls makes q rise.
* Outputs: q = !s and qb = !qs through 1.0/2.0 um inverters, sized for a clock net of
* up to 60 fF (latch clock gates of the des1to8 tree plus 100 um of wire) at 100 MHz,
* or about 30 fF at 400 MHz: about 60 ps edges into 20 fF at tt (delay table: FO4
* 49 ps at Wp/Wn = 2).  qb comes one stage later than q (about 25 ps at tt): the users
* of the pair (mux2to1 selectors and latches, des1to8 latches) tolerate either order
* (clocked-inverter latches) and the mux2to1 selector relies on this one.
.subckt div2 ck rst q qb vdd vss
* ckb = !ck for the clocked inverters (master NMOS 0.3 um, slave PMOS 1.2 um, 2.3 fF):
* 0.3/0.6 um
xcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* rstb = !rst (minimum, static)
xrn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* master clocked inverter from qs: drives the slave's data gates (2.4 um, 3.6 fF):
* 2-stacks of 0.6 um PMOS and 0.3 um NMOS (about 60 ps at tt, against 625 ps of half
* period at 800 MHz)
xm1p mx qs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2p m ck mx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2n m ckb mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1n mn qs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave clocked inverter with set, on the clk-to-q path into s (q driver 3 um and qs
* 1.5 um of gate, about 8 fF): pull-up 2-stack of 1.2 um PMOS (0.6 um effective),
* pull-down 3-stack of 1.2 um NMOS (clock, data, rstb; 0.4 um effective)
xs1p sx m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs2p s ckb sx vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs2n s ck sn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs1n sn m sr vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs0n sr rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* set PMOS across the pull-up (minimum: it only has to hold s at 1)
xs0p s rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* qs = !s: drives the master's data gates (0.9 um) and the qb driver (3 um), 6 fF:
* 0.5/1.0 um
xqn qs s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqp qs s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output q = !s and qb = !qs: 1.0/2.0 um, the clock-net drivers (see header)
xoqn q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoqp q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xobn qb qs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xobp qb qs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div2
