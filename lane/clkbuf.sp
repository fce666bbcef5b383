* clkbuf: non-inverting sampler clock buffer, two CMOS inverters (schematic).
* Load it drives (plan, section 4): one sampler clock pin (about 30 fF, an estimate
* until the samplers' netlist gives it), one retiming-flop clock (about 5 fF) and
* 100 um of wire (15 fF): about 50 fF; the data clock also drives the RX divider
* chain (a few fF).  Sized from sizing/tables/tt_delay.csv: Wp/Wn = 2 balances rise and
* fall (FO4 fall 49 ps, rise 48 ps at tt), stage ratio ~3.3 (50 fF / 15 fF of stage-2
* gate, 15 fF / 4.5 fF of stage-1 gate).  Stage 2 at 5u/10u holds the four buffers
* under 0.3 pJ/bit and the 20-80 % edge at the sampler pin near 50 ps at tt.
.subckt clkbuf a y vdd vss
* stage 1: Wn 1.5u / Wp 3u; ~4.5 fF of gate for the cml2cmos to drive
xm1n yb a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm1p yb a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* stage 2: Wn 5u / Wp 10u (3.3x stage 1), drives ~50 fF (FO ~3.3)
xm2n y yb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm2p y yb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* wire between the stages: 10 um of Metal1 at 0.15 fF/um
cw_mid yb vss 1.5f
.ends clkbuf
