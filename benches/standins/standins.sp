* Behavioural stand-ins for the lane's leaf blocks (bench use only, never in the IP).
* Same names and ports as the transistor cells in lane/; the lane bench swaps a cell
* for its stand-in with --standin CELL, to close the lane on behaviour before each
* block is brought in as transistors.  Ideal elements are used on purpose here.
.model sb_sw sw vt=0.6 vh=0.01 ron=200 roff=1e12

* transparent latch: q follows d while en is high, holds while en is low; rst clears
.subckt sb_latch d en rst q vdd vss
s1 d m en vss sb_sw
s2 m vss rst vss sb_sw
c1 m vss 5f
b1 qi vss v = v(m,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0
r1 qi q 500
c2 q vss 10f
.ends sb_latch

.subckt sb_inv a y vdd vss
b1 yi vss v = v(a,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
r1 yi y 500
c1 y vss 10f
.ends sb_inv

.subckt dff d ck rst q vdd vss
xi ck ckb vdd vss sb_inv
xm d ckb rst m vdd vss sb_latch
xs m ck rst q vdd vss sb_latch
.ends dff

.subckt div2 ck rst q qb vdd vss
xf qb ck rst q vdd vss dff
xi q qb vdd vss sb_inv
.ends div2

* d0 retimed on ck, d1 on ckb; d1r goes out while ck is high, d0r while it is low,
* so d0's bit leads on the pad
.subckt mux2to1 d0 d1 ck ckb q vdd vss
x0 d0 ck vss d0r vdd vss dff
x1 d1 ckb vss d1r vdd vss dff
b1 qi vss v = v(ck,vss) > v(vdd,vss)/2 ? (v(d1r,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) : (v(d0r,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)
r1 qi q 300
c1 q vss 10f
.ends mux2to1

.subckt clkbuf a y vdd vss
b1 yi vss v = v(a,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0
r1 yi y 300
c1 y vss 20f
.ends clkbuf

.subckt cml2cmos inp inn en ck ckb vdd vss
b1 ci vss v = v(en,vss) > v(vdd,vss)/2 && v(inp) > v(inn) ? v(vdd,vss) : 0
b2 cbi vss v = v(en,vss) > v(vdd,vss)/2 && v(inp) < v(inn) ? v(vdd,vss) : 0
r1 ci ck 300
c1 ck vss 20f
r2 cbi ckb 300
c2 ckb vss 20f
.ends cml2cmos

* interpolator: weighted sum of the I and Q differential inputs
.subckt pi ip in qp qn sgn_i sgn_q th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11
+ th12 th13 th14 th15 en outp outn vdd vss
b1 nq vss v = (v(th0)>0.6)+(v(th1)>0.6)+(v(th2)>0.6)+(v(th3)>0.6)+(v(th4)>0.6)+(v(th5)>0.6)
+ +(v(th6)>0.6)+(v(th7)>0.6)+(v(th8)>0.6)+(v(th9)>0.6)+(v(th10)>0.6)+(v(th11)>0.6)
+ +(v(th12)>0.6)+(v(th13)>0.6)+(v(th14)>0.6)+(v(th15)>0.6)
b2 od vss v = ((16-v(nq))/16*(v(sgn_i)>0.6 ? -1 : 1)*v(ip,in) + v(nq)/16*(v(sgn_q)>0.6 ? -1 : 1)*v(qp,qn))
b3 opi vss v = v(vdd,vss) - 0.3 + 0.5*v(od)
b4 oni vss v = v(vdd,vss) - 0.3 - 0.5*v(od)
r1 opi outp 500
c1 outp vss 20f
r2 oni outn 500
c2 outn vss 20f
.ends pi

* one phase of samplers: ideal comparators captured by flops at the clock's rising edge
.subckt samplers inp vref ckd cke cal trimd0 trimd1 trimd2 trimd3 trimd4 trimd5
+ trime0 trime1 trime2 trime3 trime4 trime5 qd qe vdd vss
b1 cmpi vss v = v(inp) > v(vref) ? v(vdd,vss) : 0
r1 cmpi cmp 100
c1 cmp vss 2f
xd cmp ckd vss qd vdd vss dff
xe cmp cke vss qe vdd vss dff
.ends samplers

.subckt vref vref en vddq vss
b1 vi vss v = v(en,vss) > 0.6 ? 0.7*v(vddq,vss) : 0
r1 vi vref 2k
c1 vref vss 5p
.ends vref

.subckt pad_esd pad vddq vss
c1 pad vss 90f
.ends pad_esd

.subckt term60 pad en vddq vss
b1 vddq pad i = (v(en,vss) > 0.6 ? 1 : 0)*v(vddq,pad)/60
.ends term60

* gate drive: pu_b low and pd high turn the legs on; oe = 0 turns both off
.subckt predrv d oe pu_b pd vdd vss
b1 pui vss v = (v(oe,vss) > 0.6 && v(d,vss) > 0.6) ? 0 : v(vdd,vss)
b2 pdi vss v = (v(oe,vss) > 0.6 && v(d,vss) < 0.6) ? v(vdd,vss) : 0
r1 pui pu_b 1k
c1 pu_b vss 40f
r2 pdi pd 1k
c2 pd vss 40f
.ends predrv

.subckt drv40 pad pu_b pd vddq vss
b1 vddq pad i = max(0, min(1, (0.8*v(vddq,vss) - v(pu_b,vss))/(0.6*v(vddq,vss))))*v(vddq,pad)/40
b2 pad vss i = max(0, min(1, (v(pd,vss) - 0.2*v(vddq,vss))/(0.6*v(vddq,vss))))*v(pad,vss)/40
.ends drv40
