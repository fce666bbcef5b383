* Hand-written netlist for the PSP device counter (tests/test_serdes.py): inv has 2
* devices, nand2 4, buf two inv (4), top one buf, one nand2, one device on two lines
* and a plain capacitor (not counted): 4 + 4 + 1 = 9.
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends inv
.subckt nand2 a b y vdd vss
xn1 y a x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 x b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends nand2
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
.subckt top a b y vdd vss
xb a c vdd vss buf
xg c b y vdd vss nand2
* a device written over two lines
xk y a vss
+ vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_y y vss 2f
.ends top
