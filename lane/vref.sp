* vref: read reference, 0.70 VDDQ from an rhigh divider, cap_cmim decap, enable switch.
*   ports: vref en vddq vss      en = 1: on; en = 0: no path from vddq to vss (vref
*   then floats up to vddq through the top resistors, and the next enable starts there)
* Divider: 10 equal rhigh segments, 3 above vref and 7 below, so the ratio rests on
* matched units, not on the sheet resistance (1020..1700 ohm/sq over the kit's res
* corners).  A unit w = 2 um, l = 1.3 um is about 1.04 kohm (tt, simulated: 739 ohm/um
* of length at w = 2 um plus 80 ohm of heads), 10.4 kohm in all: about 115 uA, 0.14 mW
* at 1.2 V, inside the 0.16 mW budget (0.1 pJ/bit at 1.6 Gb/s).
* Switch: NMOS 10 um at the bottom (about 120 ohm on at vgs = 1.2 V, from the tt
* table's 352 uA/um at vds = 0.6 V and a triode estimate): it adds to the lower leg, so
* the three upper units are lengthened to keep 0.70: l = 1.315 um (0.6997 at tt,
* 0.7005 at slow, 0.6997 at fast, schematic).
* The NMOS at the bottom (not a PMOS at the top) makes en = 0 leave vref at vddq
* rather than at 0: the next start has 0.3 VDDQ to settle, not 0.7.
* Decap: 4 x cap_cmim 40 x 40 um (1.5 fF/um^2): 9.6 pF.  Thevenin resistance 0.21 x
* 10.4 kohm = 2.2 kohm, tau = 21 ns; settling 0.36 V to 1 mV takes ln(360) tau = 5.9 tau
* = 124 ns at tt.  rhigh is highest cold at wcs (14.4 kohm): ff devices with wcs passives
* at -40 C is the slowest start, not the slow corner.
* Kickback: each StrongARM input device (assumed W = 4 um, L = 0.13 um) moves about
* 4 fC per clock edge (0.3 fF/um overlap x 4 um x 1.2 V of drain swing plus about half
* its 4.4 fF channel charge); at most two such steps of one sign come before one of
* the other (data and edge slicers of a phase are 312 ps apart, the reset of one group
* coincides with the evaluation of the other), so 8 fC / 9.6 pF = 0.8 mV, under the
* 1 mV target.  The vref bench simulates a stand-in load of this kind (four 4 um
* NMOS at the four phases): 0.34 mV at tt, 0.28 at slow, 0.41 at fast (schematic).
.subckt vref vref en vddq vss
* upper leg: 3 units, lengthened by about 3/7 of the switch resistance (see above)
xrt1 vddq t1 vss rhigh w=2u l=1.315u b=0
xrt2 t1 t2 vss rhigh w=2u l=1.315u b=0
xrt3 t2 vref vss rhigh w=2u l=1.315u b=0
* lower leg: 7 units
xrb1 vref b1 vss rhigh w=2u l=1.3u b=0
xrb2 b1 b2 vss rhigh w=2u l=1.3u b=0
xrb3 b2 b3 vss rhigh w=2u l=1.3u b=0
xrb4 b3 b4 vss rhigh w=2u l=1.3u b=0
xrb5 b4 b5 vss rhigh w=2u l=1.3u b=0
xrb6 b5 b6 vss rhigh w=2u l=1.3u b=0
xrb7 b6 bot vss rhigh w=2u l=1.3u b=0
* enable switch: 10 um (4 fingers of 2.5 um), about 1.2 % of the lower leg
xsw bot en vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* decap: 4 x 2.4 pF
xc1 vref vss cap_cmim w=40u l=40u
xc2 vref vss cap_cmim w=40u l=40u
xc3 vref vss cap_cmim w=40u l=40u
xc4 vref vss cap_cmim w=40u l=40u
.ends vref
