* drv40: 40 ohm pseudo-open-drain write driver (pull-up to vddq, pull-down to vss).
* Ports: pad, pu_b (0 turns the pull-up on), pd (1 turns the pull-down on), vddq, vss.
* Gates come from predrv (vdd domain; vdd = vddq in value at every corner).
* Each leg: rail - MOS switch - rppd - pad.  The resistor is on the pad side (it takes
* the ESD stress), the switch's drain is behind it.
* Balance of the MOS share (sizing/tables/*_triode.csv, rppd from res_rppd):
*  - rppd x1.12 at slow, x0.89 at fast (body), heads 35 ohm*um each at -950 ppm/K;
*  - PMOS on-resistance x1.37 at slow, x0.70 at fast; NMOS x1.40 at slow but only
*    x0.83 at fast (cold), so the NMOS share may be larger than the PMOS share;
*  - every um of switch adds off drain capacitance at the pad in read mode:
*    0.54 fF/um PMOS, 0.65 fF/um NMOS.
*  A 10 % share would cost 520 um of PMOS and 165 um of NMOS (about 390 fF at the
*  pad); 13 % PMOS and 17 % NMOS shares (400 + 120 um, 326..336 fF with predrv, pad
*  bench) hold +-15 % at mid-swing at every corner (pad bench: 34.4..45.3 ohm), with
*  the resistors set so tt sits in the middle of the slow..fast spread.  Share and
*  spread were first tried at 15 % / 20 %: mid-swing held, but the pull-down's
*  small-signal resistance at a 1.2 V pad reached 73 ohm at slow (triode edge).
.subckt drv40 pad pu_b pd vddq vss
* pull-up switch: 400 um / 0.13 um, 40 fingers of 10 um, drain inner;
* 2119 ohm*um / 400 um = 5.3 ohm at |VDS| 0.1 V: 13 % of the 40 ohm leg
xpu mu pu_b vddq vddq sg13_lv_pmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* pull-up rppd: 34.5 ohm at tt, four segments of w 8 um x l 3.974 um in parallel
* (129 ohm body + 2 x 4.4 ohm heads = 138 ohm each); 32 um of width for 19 mA at
* pad = 0.45 V (0.6 mA per um; the kit's current limit for rppd was not read here)
xru1 pad mu vss rppd w=8u l=3.974u b=0
xru2 pad mu vss rppd w=8u l=3.974u b=0
xru3 pad mu vss rppd w=8u l=3.974u b=0
xru4 pad mu vss rppd w=8u l=3.974u b=0
* pull-down switch: 120 um / 0.13 um, 12 fingers of 10 um, drain inner;
* 796 ohm*um / 120 um = 6.6 ohm at VDS 0.2 V (mid-swing current): 17 % of the leg
xpd md pd vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
* pull-down rppd: 33 ohm at tt, four segments of w 8 um x l 3.801 um in parallel
* (123 ohm body + 2 x 4.4 ohm heads = 132 ohm each); 32 um for 31 mA at 1.26 V
xrd1 pad md vss rppd w=8u l=3.801u b=0
xrd2 pad md vss rppd w=8u l=3.801u b=0
xrd3 pad md vss rppd w=8u l=3.801u b=0
xrd4 pad md vss rppd w=8u l=3.801u b=0
* switch-to-resistor straps: 20 um of Metal2 each at 0.15 fF/um
cw_mu mu vss 3f
cw_md md vss 3f
.ends drv40
