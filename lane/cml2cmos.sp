* cml2cmos: CML clock (PI output or the WCK itself) to CMOS ck/ckb (plan, section 4), schematic.
*
* Two identical single-ended paths, one per input leg: ck from inn (three inversions),
* ckb from inp.  Each input is AC-coupled (cap_cmim) into an inverter self-biased at
* its own trip point by an rhigh feedback resistor, so the input common mode does not
* matter (PI output at ~vdd-0.25 V, or the WCK at vdd-0.4 V for the TX instance) and
* each leg is sliced at its own mean.  Because the paths are identical and driven by
* complementary legs, ck rising and ckb rising are mirror images: their spacing is half
* a period whatever the rise/fall delay difference of the inverters (duty as the
* samplers see it).  Weak cross-coupled inverters between the second-stage outputs keep
* ck and ckb complementary and aligned.
*
* en=0: headers/footers of the biased stages open (no crowbar current) and the output
* NOR gates force ck = ckb = 0 (samplers precharged).
*
* Sizes (sizing/tables/tt_delay.csv, tt_gmid.csv):
*  - stage 1: Wn 1.5u / Wp 3u (Wp/Wn = 2: trip near vdd/2, equal rise/fall within 2 ps
*    at FO4); biased at the trip point it draws ~30 uA at tt (0.6 V on 1.5u, ~20 uA/um)
*    and gives a small-signal gain of ~8, enough to bring a 0.25 V leg to near rail.
*  - coupling 96 fF (8u x 8u MIM) against ~10 fF at the stage-1 gate: ~0.9 of the leg.
*  - feedback rhigh ~30 kohm: the bias settles with ~Rf x Cc ~ 3 ns (a 100 kohm first
*    cut crept for > 20 ns after a code step), high-pass corner ~60 MHz, far below
*    800 MHz; adds < 1 fF to the stage-1 output.
*  - stage 2: same size and ratio as stage 1 (same trip point as the bias level).
*  - stage 3: NOR2 with en_b, Wn 2u, Wp 2 x 6u series (rise ~ fall), drives one clkbuf
*    input (~9 fF) and the keeper.
.subckt cml2cmos inp inn en ck ckb vdd vss

* en inverter: drives 4 header gates and 2 NOR inputs (~20 fF)
xien_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xien_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- path P: inp -> ap -> bp -> cp -> ckb ----
xccp inp ap cap_cmim w=8u l=8u
* stage-1 feedback: rhigh 0.5u x 10u ~ 30 kohm
xrfp ap bp vss rhigh w=0.5u l=10u b=0
* stage 1 with its enable header/footer (4x the stage widths: < 5 % of its drive)
xh1p hp1 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=26.36u pd=12.76u
xf1p fp1 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs1pp bp ap hp1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs1pn bp ap fp1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* stage 2 (same header/footer structure, so it trips where stage 1 is biased)
xh2p hp2 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=26.36u pd=12.76u
xf2p fp2 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2pp cp bp hp2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs2pn cp bp fp2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* stage 3: ckb = NOR(cp, enb)
xs3pp1 n3p enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3pp2 ckb cp n3p vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3pn1 ckb cp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3pn2 ckb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- path N: inn -> an -> bn -> cn -> ck (mirror of path P) ----
xccn inn an cap_cmim w=8u l=8u
xrfn an bn vss rhigh w=0.5u l=10u b=0
xh1n hn1 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=26.36u pd=12.76u
xf1n fn1 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs1np bn an hn1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs1nn bn an fn1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xh2n hn2 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=26.36u pd=12.76u
xf2n fn2 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2np cn bn hn2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs2nn cn bn fn2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs3np1 n3n enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3np2 ck cn n3n vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3nn1 ck cn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3nn2 ck enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- keeper: weak cross-coupled inverters cp <-> cn (1/3 of stage 2) ----
xkpn cn cp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkpp cn cp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xknn cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xknp cp cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- wire loads: 20 um of Metal1-2 at each internal node, 30 um at each output ----
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_cp cp vss 3f
cw_cn cn vss 3f
cw_ck ck vss 4.5f
cw_ckb ckb vss 4.5f
.ends cml2cmos
