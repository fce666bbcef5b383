* dout_inv: a deserialiser word output with clear, q = !z and !rst (leaf cell).
* static output stages with clear (leaf cells dout_inv and dout_buf), from a dynamic latch node z to a pin
*     (the logic's input plus wire, about 5-10 fF):  dout_inv: q = !z and !rst;
*     dout_buf: q = z and !rst (inverter, then the same NOR).  NOR2: parallel NMOS 0.3 um,
*     series PMOS 2 x 0.8 um (0.4 um effective, about 90 ps into 8 fF at tt: the word
*     changes once in 10 ns).
.subckt dout_inv z rst q vdd vss
xn1 q z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 qx rst vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2 q z qx vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends dout_inv
