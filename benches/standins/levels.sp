* Behavioural stand-ins for the levels above the leaves (ser8to2, rxclk, des1to8), for
* closing the lane bench before the transistor levels exist.  Bench use only.

.subckt rxclk ckd rst ck400 ck400b ck200 ck200b ck100 ck100b vdd vss
x1 ckd rst ck400 ck400b vdd vss div2
x2 ck400 rst ck200 ck200b vdd vss div2
x3 ck200 rst ck100 ck100b vdd vss div2
.ends rxclk

* retime on rt, shift on rt, capture 8 at ck100 rising; q0 the earliest
.subckt des1to8 d rt rt2 ckdb ck400 ck400b ck200 ck200b ck100 ck100b rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xr d rt rst s0 vdd vss dff
x1 s0 rt rst s1 vdd vss dff
x2 s1 rt rst s2 vdd vss dff
x3 s2 rt rst s3 vdd vss dff
x4 s3 rt rst s4 vdd vss dff
x5 s4 rt rst s5 vdd vss dff
x6 s5 rt rst s6 vdd vss dff
x7 s6 rt rst s7 vdd vss dff
xc0 s7 ck100 rst q0 vdd vss dff
xc1 s6 ck100 rst q1 vdd vss dff
xc2 s5 ck100 rst q2 vdd vss dff
xc3 s4 ck100 rst q3 vdd vss dff
xc4 s3 ck100 rst q4 vdd vss dff
xc5 s2 ck100 rst q5 vdd vss dff
xc6 s1 ck100 rst q6 vdd vss dff
xc7 s0 ck100 rst q7 vdd vss dff
.ends des1to8

* byte captured at clk200 rising; the divider state picks the bit pair; retimed on ck800b (mid-state)
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck800 rst q0 q1 clk400 clk200 clk100 vdd vss
xib ck800 ck800b vdd vss sb_inv
xa ck800 rst clk400 clk400b vdd vss div2
xb clk400 rst clk200 clk200b vdd vss div2
xc clk200 rst clk100 clk100b vdd vss div2
xb0 d0 clk200 rst b0 vdd vss dff
xb1 d1 clk200 rst b1 vdd vss dff
xb2 d2 clk200 rst b2 vdd vss dff
xb3 d3 clk200 rst b3 vdd vss dff
xb4 d4 clk200 rst b4 vdd vss dff
xb5 d5 clk200 rst b5 vdd vss dff
xb6 d6 clk200 rst b6 vdd vss dff
xb7 d7 clk200 rst b7 vdd vss dff
bidx idx vss v = 2*(v(clk200,vss) < 0.6) + (v(clk400,vss) < 0.6)
be ei vss v = v(idx)<0.5 ? v(b0,vss) : (v(idx)<1.5 ? v(b2,vss) : (v(idx)<2.5 ? v(b4,vss) : v(b6,vss)))
bo oi vss v = v(idx)<0.5 ? v(b1,vss) : (v(idx)<1.5 ? v(b3,vss) : (v(idx)<2.5 ? v(b5,vss) : v(b7,vss)))
re ei e 300
ce e vss 5f
ro oi o 300
co o vss 5f
xq0 e ck800b rst q0 vdd vss dff
xq1 o ck800b rst q1 vdd vss dff
.ends ser8to2
