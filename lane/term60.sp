* term60: 60 ohm pseudo-open-drain termination from the pad to vddq, on for reads.
* Ports: pad, en (logic high = vdd turns it on), vddq, vss.
* Leg: vddq - PMOS switch - rppd - pad.  The switch sits at the rail so the pad side
* is the resistor (the resistor takes the ESD stress, the switch's drain is behind it).
* Sizing (sizing/tables/*_triode.csv, rppd from the kit's res_rppd model):
*  - rppd spreads 234/260/286 ohm/sq at bcs/typ/wcs plus +170 ppm/K: x0.89 at fast
*    and x1.12 at slow; its contact heads (35 ohm*um each, -950 ppm/K, no corner
*    spread in the model) pull the other way a little.
*  - PMOS on-resistance per um at |VGS| = VDD: 2119 (tt), 2957 (slow), 1504 (fast)
*    ohm*um at |VDS| = 0.1 V: x1.37 at slow, x0.70 at fast.
*  - so the switch takes <= 10 % of the leg at tt: 6 ohm of 60.  Its drain
*    capacitance is no cost in read mode (the on channel shorts it to vddq; pad bench:
*    term60 on adds 7..14 fF at the pad), only in write mode, when it is off.
* Off: gate at vddq, the PMOS blocks; leakage is its subthreshold current alone.
.subckt term60 pad en vddq vss
* gate drive: one inverter from vddq (en high -> gate low -> on).  The switch gate is
* 360 um x 1.55 fF/um (tt_gmid.csv: gm / 2 pi fT at |VGS| = VDD) = 0.56 pF; a small
* inverter moves it in about 1 ns, plenty for a burst enable, and its energy is small.
xgn g en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp g en vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* switch: 360 um / 0.13 um in 36 fingers of 10 um (drain = inner, shared side);
* 2119 ohm*um / 360 um = 5.9 ohm at tt: 9.8 % of the leg (off drain about 195 fF)
xsw m g vddq vddq sg13_lv_pmos w=360u l=0.13u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
* rppd: 53 ohm at tt, two segments in parallel, each w 10 um x l 3.818 um:
* 260 * 3.818 / 10.006 = 99 ohm body + 2 x 3.5 ohm heads = 106 ohm; width 20 um
* for 12.5 mA at pad = 0.45 V (about 0.6 mA per um).  The leg is set about 1.5 %
* under 60 ohm at tt so that slow (+12.8 %) and fast (-13.5 %) sit evenly in +-15 %
* (pad bench: 51.9..67.7 ohm over corners and pad voltage)
xr1 pad m vss rppd w=10u l=3.818u b=0
xr2 pad m vss rppd w=10u l=3.818u b=0
* wire from switch to resistors: 20 um of Metal2 at 0.15 fF/um
cw_m m vss 3f
.ends term60
