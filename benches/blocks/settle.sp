* blocks: enable to settled of termination, VREF and both sampler phases; idle currents;
* clock-pin charge of the sampler clocks' loads
* Run folder: corner.sp and cells.sp beside this deck.
.include corner.sp
.include cells.sp

* operating point by gmin stepping at once: the plain Newton iteration that ngspice
* tries first fails on this circuit at every corner (tt: 1347 iterations in all
* against 295, the same solution within 1 uV)
.options noopiter

* ten: termination, VREF and both sampler phases enabled (50 ps edges through 100 ohm);
* tend: end of the run
.param ten=5n tend=200n

* one source per supply group of lane.sp; the pre-driver apart (its group also
* holds the write path)
vsamp vdd_samp 0 {vdd}
vpre vdd_pre 0 {vdd}
vterm vddq_term 0 {vddq}
vdrv vddq_drv 0 {vddq}
vvref vddq_vref 0 {vddq}
vvrefs vddq_vrefs 0 {vddq}
vld vdd_ld 0 {vdd}
vsl vdd_sl 0 {vdd}

ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_src en 100
venq enq_src 0 pwl(0 0 {ten} 0 {ten+50p} {vddq})
renq enq_src enq 100
vhq hq_src 0 {vddq}
rhq hq_src hq 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* the DRAM holds the read's low level at the pad through its 40 ohm driver
vdram dram 0 0
rdram dram pad 40

* the pad node as in lane.sp, clocks low (idle), trim code 0.  VREF stays on in idle
* (the logic has no enable for it): the measured slicers hang on one that is on from
* the start; a second one shows the block's own start, loaded by two more sampler
* phases enabled with it (their bias kicks it by up to 1.4 mV at fast)
xesd pad vddq_drv 0 pad_esd
xterm pad en vddq_term 0 term60
xdrv pad pu_b pd_n vddq_drv 0 drv40
xpre lo lo pu_b pd_n vdd_pre 0 predrv
cw_pu_b pu_b 0 6f
cw_pd_n pd_n 0 6f
cw_pad_samp pad 0 9f
xvrefs vrefs hq vddq_vrefs 0 vref
cw_vrefs vrefs 0 12f
xs0 pad vrefs lo lo lo en lo lo lo lo lo lo lo lo lo lo lo lo qd0 qe0 vdd_samp 0 samplers
xs1 pad vrefs lo lo lo en lo lo lo lo lo lo lo lo lo lo lo lo qd180 qe180 vdd_samp 0 samplers
cw_qd0 qd0 0 6f
cw_qe0 qe0 0 6f
cw_qd180 qd180 0 6f
cw_qe180 qe180 0 6f
xvref vref enq vddq_vref 0 vref
cw_vref vref 0 12f
xsl0 pad vref lo lo lo en lo lo lo lo lo lo lo lo lo lo lo lo ql0 ql1 vdd_sl 0 samplers
xsl1 pad vref lo lo lo en lo lo lo lo lo lo lo lo lo lo lo lo ql2 ql3 vdd_sl 0 samplers

* clock loads of the interpolators' outputs, each on its own bench clock (four
* periods, 50 ps edges through 100 ohm), for the charge each draws up to mid-rail,
* which sets the buffer's delay: a slicer's clock pin (a sampler group's ckd, its input
* held 100 mV over VREF, so the StrongARM's inputs are apart as in a read; the group's
* clock wiring included), a retiming flop (input held), the RX divider's first stage
.subckt probeclock out
v1 src 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n 4)
r1 src out 100
.ends probeclock
xcksa cksa probeclock
xckff ckff probeclock
xckdv ckdv probeclock
* inputs through 30 ohm, as the sampler bench drives them
vsa_p sa_p_src 0 {0.7*vddq+0.1}
rsa_p sa_p_src sa_p 30
vsa_n sa_n_src 0 {0.7*vddq}
rsa_n sa_n_src sa_n 30
vsa_en sa_en_src 0 {vdd}
rsa_en sa_en_src sa_en 100
xsa sa_p sa_n cksa lo lo sa_en lo lo lo lo lo lo lo lo lo lo lo lo sax say vdd_ld 0 samplers
csax sax 0 6f
csay say 0 6f
xff lo ckff lo ffq vdd_ld 0 dff
xdv ckdv lo dvq dvqb vdd_ld 0 div2

* gear: trapezoidal steps of 0.5 ns ring in the supply currents through the decaps
.options method=gear
.tran 10p {tend} 0 0.5n

.control
set num_threads=1
save v(vref) v(pad) i(vsamp) i(vterm) i(vdrv) i(vvref) v(cksa) v(ckff) v(ckdv) i(v.xcksa.v1) i(v.xckff.v1) i(v.xckdv.v1)
run
set filetype=binary
write out.raw v(vref) v(pad) i(vsamp) i(vterm) i(vdrv) i(vvref) v(cksa) v(ckff) v(ckdv) i(v.xcksa.v1)
+ i(v.xckff.v1) i(v.xckdv.v1)
.endc
.end
