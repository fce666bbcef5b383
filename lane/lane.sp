* lane: one Blams DQ slice, read and write, on one pad (level above the leaf cells).
* Plan of record, sections 1, 3 and 4.  One supply pin per block group, so the bench
* reads each group's energy:
*   vdd_pi    both interpolators and their cml2cmos      vdd_ck   RX clock buffers
*   vdd_samp  both sampler phases (slicers, latches, DACs) vdd_des  RX dividers, 4 des1to8
*   vdd_tx    TX clock path, ser8to2, mux2to1, predrv
*   vddq_term term60    vddq_drv  drv40 and the pad's ESD    vddq_vref  vref
* Interpolator codes arrive decoded (the logic's decoder): data PI pins pd_*, edge PI
* pins pe_*.  Trim codes per slicer: t0d (phase 0 data), t0e, t1d, t1e.
.subckt lane pad wck_ip wck_in wck_qp wck_qn
+ en_term oe cal en_clk en_samp en_vref rst_rx rst_tx
+ pd_sgn_i pd_sgn_q pd_th0 pd_th1 pd_th2 pd_th3 pd_th4 pd_th5 pd_th6 pd_th7
+ pd_th8 pd_th9 pd_th10 pd_th11 pd_th12 pd_th13 pd_th14 pd_th15
+ pe_sgn_i pe_sgn_q pe_th0 pe_th1 pe_th2 pe_th3 pe_th4 pe_th5 pe_th6 pe_th7
+ pe_th8 pe_th9 pe_th10 pe_th11 pe_th12 pe_th13 pe_th14 pe_th15
+ t0d0 t0d1 t0d2 t0d3 t0d4 t0d5 t0e0 t0e1 t0e2 t0e3 t0e4 t0e5
+ t1d0 t1d1 t1d2 t1d3 t1d4 t1d5 t1e0 t1e1 t1e2 t1e3 t1e4 t1e5
+ txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 clk200 clk100
+ rd0_0 rd0_1 rd0_2 rd0_3 rd0_4 rd0_5 rd0_6 rd0_7
+ rd180_0 rd180_1 rd180_2 rd180_3 rd180_4 rd180_5 rd180_6 rd180_7
+ re0_0 re0_1 re0_2 re0_3 re0_4 re0_5 re0_6 re0_7
+ re180_0 re180_1 re180_2 re180_3 re180_4 re180_5 re180_6 re180_7 rck100
+ vdd_pi vdd_ck vdd_samp vdd_des vdd_tx vddq_term vddq_drv vddq_vref vss

* ---- pad node: ESD, termination, driver ---------------------------------------
xesd pad vddq_drv vss pad_esd
xterm pad en_term vddq_term vss term60
xdrv pad pu_b pd_n vddq_drv vss drv40
* pad to samplers: 60 um of Metal3 to the two sampler phases
cw_pad_samp pad vss 9f

* ---- VREF -----------------------------------------------------------------------
xvref vref en_vref vddq_vref vss vref
* vref to the four slicers: 80 um of Metal2
cw_vref vref vss 12f

* ---- read clocks: two interpolators, CML to CMOS, buffers --------------------------
xpid wck_ip wck_in wck_qp wck_qn pd_sgn_i pd_sgn_q pd_th0 pd_th1 pd_th2 pd_th3
+ pd_th4 pd_th5 pd_th6 pd_th7 pd_th8 pd_th9 pd_th10 pd_th11 pd_th12 pd_th13
+ pd_th14 pd_th15 en_clk pid_p pid_n vdd_pi vss pi
xpie wck_ip wck_in wck_qp wck_qn pe_sgn_i pe_sgn_q pe_th0 pe_th1 pe_th2 pe_th3
+ pe_th4 pe_th5 pe_th6 pe_th7 pe_th8 pe_th9 pe_th10 pe_th11 pe_th12 pe_th13
+ pe_th14 pe_th15 en_clk pie_p pie_n vdd_pi vss pi
* PI output to its converter: 30 um each (differential pair, both legs)
cw_pid_p pid_p vss 4.5f
cw_pid_n pid_n vss 4.5f
cw_pie_p pie_p vss 4.5f
cw_pie_n pie_n vss 4.5f
xc2cd pid_p pid_n en_clk ckd_r ckdb_r vdd_pi vss cml2cmos
xc2ce pie_p pie_n en_clk cke_r ckeb_r vdd_pi vss cml2cmos
xbd ckd_r ckd vdd_ck vss clkbuf
xbdb ckdb_r ckdb vdd_ck vss clkbuf
xbe cke_r cke vdd_ck vss clkbuf
xbeb ckeb_r ckeb vdd_ck vss clkbuf
* buffer outputs to the sampler clock pins and retiming flops: 100 um each
cw_ckd ckd vss 15f
cw_ckdb ckdb vss 15f
cw_cke cke vss 15f
cw_ckeb ckeb vss 15f

* ---- samplers: phase 0 on ckd/cke, phase 180 on ckdb/ckeb ---------------------------
xs0 pad vref ckd cke cal en_samp t0d0 t0d1 t0d2 t0d3 t0d4 t0d5 t0e0 t0e1 t0e2 t0e3 t0e4 t0e5
+ qd0 qe0 vdd_samp vss samplers
xs1 pad vref ckdb ckeb cal en_samp t1d0 t1d1 t1d2 t1d3 t1d4 t1d5 t1e0 t1e1 t1e2 t1e3 t1e4 t1e5
+ qd180 qe180 vdd_samp vss samplers
* sampler outputs to the retiming flops: 40 um each
cw_qd0 qd0 vss 6f
cw_qe0 qe0 vss 6f
cw_qd180 qd180 vss 6f
cw_qe180 qe180 vss 6f

* ---- deserialisers: three retiming flops per stream then a 1:2 tree to 100 MHz
*      (plan section 3: data0 first at ckdb, edge0 and data180 at ckd, edge180 at
*      ckdb; the second and third flops bring all four streams into one ckdb slot)
xrxclk ckd rst_rx ck400 ck400b ck200 ck200b rck100 ck100b vdd_des vss rxclk
xdes_d0 qd0 ckdb ckdb ckdb ck400 ck400b ck200 ck200b rck100 ck100b rst_rx
+ rd0_0 rd0_1 rd0_2 rd0_3 rd0_4 rd0_5 rd0_6 rd0_7 vdd_des vss des1to8
xdes_e0 qe0 ckd ckdb ckdb ck400 ck400b ck200 ck200b rck100 ck100b rst_rx
+ re0_0 re0_1 re0_2 re0_3 re0_4 re0_5 re0_6 re0_7 vdd_des vss des1to8
xdes_d180 qd180 ckd ckdb ckdb ck400 ck400b ck200 ck200b rck100 ck100b rst_rx
+ rd180_0 rd180_1 rd180_2 rd180_3 rd180_4 rd180_5 rd180_6 rd180_7 vdd_des vss des1to8
xdes_e180 qe180 ckdb ckd ckdb ck400 ck400b ck200 ck200b rck100 ck100b rst_rx
+ re180_0 re180_1 re180_2 re180_3 re180_4 re180_5 re180_6 re180_7 vdd_des vss des1to8

* ---- write path: WCK I to CMOS, serialiser, half-rate mux, pre-driver -----------------
* the TX converter's enable is tied on: its divider makes clk100 and clk200, on which the
* logic keeps running (and the phase keeps following the drift) while en_clk is low in idle
xc2ct wck_ip wck_in vdd_tx ck_tx_r ckb_tx_r vdd_tx vss cml2cmos
xbt ck_tx_r ck800 vdd_tx vss clkbuf
xbtb ckb_tx_r ck800b vdd_tx vss clkbuf
* TX clock wires: 80 um each to the serialiser and mux
cw_ck800 ck800 vss 12f
cw_ck800b ck800b vss 12f
xser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck800 rst_tx sq0 sq1 clk400 clk200 clk100
+ vdd_tx vss ser8to2
xmux sq0 sq1 ck800 ck800b txq vdd_tx vss mux2to1
xpre txq oe pu_b pd_n vdd_tx vss predrv
* pre-driver to driver gates: 40 um each
cw_pu_b pu_b vss 6f
cw_pd_n pd_n vss 6f
.ends lane
