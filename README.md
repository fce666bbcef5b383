# Blams

Blams is one DQ bit slice, read and write, of a GDDR-style memory-controller PHY at
1.6 Gb/s NRZ per pin on IHP SG13G2 1.2 V CMOS, at transistor level.  A read arrives
over a lossy coupled channel into a 60 ohm pseudo-open-drain termination and four
StrongARM-based slicers (data and edge, two half-rate phases) clocked by two 64-code
phase interpolators on the forwarded 800 MHz WCK, and is deserialised to 16-bit words at
100 MHz; a write leaves through an 8:2 CMOS serialiser, a half-rate 2:1 mux and a 40 ohm
POD driver on the same pad.  Read timing is held by an Alexander bang-bang phase
detector, whose dead zone the slicers' small, equal setup and hold times are meant to
keep narrow.  Every block of the data path is hand-written SPICE on the kit's sg13_lv
devices, rppd and rhigh resistors, cap_cmim capacitors and ESD diodes, run in ngspice.

```
             WCK I/Q 800 MHz (CML, 50 ohm)
                 |                         |
            pi (data)                  pi (edge)          code_e = code_d + 16
          cml2cmos + clkbuf         cml2cmos + clkbuf
           ckd/ckdb |                 cke/ckeb |
 PAD --+-- samplers[0]: data@ckd,  edge@cke  --> des1to8 x2 --+
  |    +-- samplers[1]: data@ckdb, edge@ckeb --> des1to8 x2 --+--> 4 x 8 bits @ 100 MHz
  |        (preamp + StrongARM + SR latch, trim DAC, pad/VREF mux)     (rxclk: /2 /2 /2)
  +-- term60 (rppd + PMOS switch to VDDQ, on for reads)
  +-- pad_esd (diodevdd_2kv, diodevss_2kv, pad metal)
  +-- drv40 <- predrv <- mux2to1 (800 MHz) <- ser8to2 <- byte @ 200 MHz (logic)
                            WCK I -> cml2cmos -> clkbuf -> ck800 -> /2 /2 /2 (clk200, clk100)
 vref: rhigh divider 0.70 VDDQ + cap_cmim
```

## Results

All figures are from ngspice 45 on the kit's models; "schematic" means hand-written
netlists with junction areas and wire-load estimates (no layout is drawn yet).  "signoff
run" is `signoff run signoff/blams.toml` in CI on a clean clone (2026-12-20); the make
targets named ran on 2026-12-19.  doc/datasheet.rst has the full tables;
doc/img/eyes_tt.png and doc/img/margin_tt.png are the lane's eyes and read scan.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| lane.errors (read + write) | 0 (0 slow, 0 fast) | 0 | tt, slow, fast | schematic | signoff run, bench lane |
| lane.read_errors / write_errors | 0 / 0 | 0 | tt, slow, fast | schematic | signoff run, bench lane |
| lane.bits compared | 128 | >= 128 | tt, slow, fast | schematic | signoff run, bench lane |
| lane.read_energy_pj_per_bit | 8.45 (6.95 slow, 10.37 fast) | <= 18 at tt (stretch 12) | tt | schematic | signoff run, bench lane |
| read eye at the IP pad, noiseless | 344 mV, 0.78 UI | -- | tt | schematic | signoff run, bench lane |
| write eye at the DRAM pad, noiseless | 286 mV, 0.70 UI | -- | tt | schematic | signoff run, bench lane |
| termination / driver pull-down in the lane | 59.0 / 39.1 ohm | 60 / 40 +-15 % | tt | schematic | signoff run, bench lane |
| error-free read codes (5 to 41, step 4) | 13 to 37 (7 of 10); lane at 24 | -- | tt | schematic | `make margin` |
| pad.cap_ff | 474.7 (487.6 slow) | <= 500 (plan) | tt, slow | schematic | `make pad` |
| sampler.deadzone_ps | 46.8 (65.6 slow) | <= 30 at slow | tt, slow | schematic | `make sampler` |
| sampler.threshold_mv (v*) | 7.8 (11.2 slow) | -- | tt, slow | schematic | `make sampler` |
| sampler.c2q0_ps / tau_ps | 84.8 / 33.8 | C2Q0 <= 250, ratio >= 14 (plan) | tt | schematic | `make sampler` |
| sampler.setup_ps / hold_ps | 142.7 / -90.9 | small, equal (plan) | tt | schematic | `make sampler` |
| sampler.aperture_skew_ps | 0.2 (0.1 slow) | <= 15 at slow | tt, slow | schematic | `make sampler` |
| pi.inl_deg | 4.13 (3.95 slow) | <= 15 at slow | tt, slow | schematic | `make pi` |
| pi.nonmonotonic_steps / codes | 0 / 64 | 0 / 64 | tt, slow, fast | schematic | `make pi` |
| pi.rel_inl_deg | 0.21 | <= 4 (plan) | tt | schematic | `make pi` |
| channel loss / FEXT at 800 MHz | -5.99 / -29.89 dB | 6.0 +-0.2 / -30 +-1 dB | -- | model and ladder | `make channel` |

Not met: the dead zone (65.6 ps at slow after three recorded attempts), the samplers'
equal setup and hold, the lane's CPU in CI (853 to 1014 s at tt against the plan's 900
s), and everything not built yet (logic, model, offset bench, layout, idle mode, flow,
faults); signoff/pending lists each with its reason.

## Set up and run (fresh machine)

Two commands, each setting up what it needs (Python packages from PyPI; ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`, default `/opt/pdk`, must be installed):

    make lane      # set-up, then the lane transient at typical (the main job)
    make test      # set-up, then the project's tests (pytest)

`make lane` runs `benches/lane_bench.py` at tt: one ngspice transient of the whole lane
on transistors with the channel and the DRAM bench, then prints the figures. At tt it
costs 886 CPU s of ngspice when it runs alone on the machine and 853 to 1014 s in two CI
runs beside the other benches (723 to 847 s at slow, 1082 to 1280 s at fast, of which
about 250 s is the operating point; about 2000 PSP devices over 106 ns of transient,
with trapezoidal integration), against the plan's 15 minutes (900 s). `make eyes` draws
the eyes of the last `make lane` run. CI, whose signoff run simulates the lane at three
corners in parallel, took 19 to 22.5 minutes on 8 cores (1100 to 1300 s of it the
signoff run).

Other targets: `make channel` (build and check the channel), `make sampler`, `make pi`,
`make pad`, `make serdes`, `make vref` (block benches; `CORNER=slow|fast`), `make tables`
(gm/ID and delay tables), `make margin` (read sampling-phase scan), `make signoff`.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of this
repository).  `signoff run signoff/blams.toml` runs the benches at the corners of the
locked limits (signoff/blams.limits.toml, an equal copy of the specification's) and
judges every row.  Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, each with its reason.
CI (`.ci/run`) installs what the project uses, runs `make test`, runs `signoff run`
whole on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | what |
|---|---|
| lane/ | the IP: one block a file (hand-written SPICE with sizing comments), lane.sp ties them |
| channel/ | the scikit-rf RLGC channel builder, its generated ladder and checks |
| benches/ | lane and block benches (Python driving ngspice), behavioural stand-ins |
| blams/ | the benches' shared code: ngspice runs, raw files, PRBS-7, measurements |
| sizing/ | gm/ID, delay and switch tables from the sg13_lv models, and their generator |
| tests/ | pytest tests of the measurement code and the channel; tests/cases/ inputs |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, failures, design notes per block |
