* predrv: gate drive of drv40, with tristate, slew control and break-before-make.
* Ports: d (data, 1 drives the pad high), oe (0: both driver legs off), pu_b, pd (to
* drv40's gates), vdd, vss.   pu_b = NAND(d, oe), pd = NOR(d, not oe), each through
* an inverter and a last stage.
* Loads (tt_gmid.csv, Cgg = gm / 2 pi fT at |VGS| = VDD): pull-up gate 400 um x
* 1.55 fF/um = 0.62 pF, pull-down gate 120 um x 1.89 fF/um = 0.23 pF, plus Miller.
* Slew control: each last stage drives its gate through two rppd resistors, one
* behind its NMOS and one behind its PMOS, so each of the four gate edges has its own
* R*C.  The resistors take most of each edge's resistance, so the edge rate follows
* rppd (x0.89..x1.12) more than the MOS (about x0.7..x1.5): pad edges stay inside
* 60..150 ps at every corner (pad bench: 74..117 ps).  Break-before-make: the first
* two stages are skewed (strong on the edge that turns a leg off, weak on the edge
* that turns a leg on), so the leaving leg's gate crosses mid-rail 50..72 ps before
* the arriving one's.  The pad's rise follows the pull-down letting go, its fall the
* pull-down taking hold; the pull-down's two edges are timed so the pad's rise and
* fall delays match (pad bench skew 3..11 ps over the corners;
* shoot-through at most 91 fC an edge, peak 1.6 mA).
* Resistor lengths: R = 260 ohm/sq * l / (w + 0.006 um) + 2 x 35 ohm*um / w (heads).
.subckt predrv d oe pu_b pd vdd vss
* oe inverter for the NOR: minimum size, loads one NOR input
xin0 oeb oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip0 oeb oe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- pull-up path: na = NAND(d, oe) drives 20 um of stage 2 (about 32 fF) ---
* series NMOS 2 um: slow fall of na (pull-up turning on is late)
xna1 na d nx vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna2 nx oe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* parallel PMOS 6 um: fast rise of na (pull-up turning off is early)
xpa1 na d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpa2 na oe vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* stage 2 drives the last stage's 70 um (about 110 fF): NMOS 12 um fast (pull-up off),
* PMOS 8 um slower (pull-up on)
xnb nb na vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xpb nb na vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* last stage of pu_b: NMOS 20 um (about 65 ohm) + 293 ohm rppd sets the falling edge
* (pull-up on, about 0.4 ns 10-90 % into 0.62 pF); PMOS 50 um (about 40 ohm) + 72 ohm
* rppd gives the faster rising edge (pull-up off)
xnc pu_n nb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpc pu_p nb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=12 as=10.75p ad=9.5p ps=63.49u pd=54.56u
* 293 ohm: w 2 um, l 1.991 um (258 ohm body + 35 ohm heads)
xrun pu_b pu_n vss rppd w=2u l=1.991u b=0
* 72 ohm: w 4 um, l 0.840 um (54.5 ohm body + 17.5 ohm heads)
xrup pu_b pu_p vss rppd w=4u l=0.840u b=0
* --- pull-down path: no = NOR(d, oeb) drives 7 um of stage 2 (about 11 fF) ---
* parallel NMOS 1 um: fall of no (pull-down turning off)
xno1 no d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno2 no oeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series PMOS 3 um: rise of no (pull-down turning on), timed against the fall above
xpo1 px oeb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpo2 no d px vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* stage 2 drives the last stage's 30 um (about 48 fF)
xnd nd no vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpd nd no vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* last stage of pd: NMOS 6 um (about 200 ohm) + 230 ohm rppd sets the falling edge
* (pull-down off: the pad's rise); PMOS 24 um (about 85 ohm) + 550 ohm rppd sets the
* rising edge (pull-down on: the pad's fall), both about 0.25..0.3 ns 10-90 %
xne pd_n nd vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpe pd_p nd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* 230 ohm: w 2 um, l 1.505 um (195 ohm body + 35 ohm heads)
xrdn pd pd_n vss rppd w=2u l=1.505u b=0
* 550 ohm: w 2 um, l 3.973 um (515 ohm body + 35 ohm heads)
xrdp pd pd_p vss rppd w=2u l=3.973u b=0
* straps from the last stages to the driver gates: 50 um of Metal2 each, 0.15 fF/um
cw_pu_b pu_b vss 7.5f
cw_pd pd vss 7.5f
.ends predrv
