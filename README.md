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
devices, rppd and rhigh resistors, cap_cmim capacitors and ESD diodes, run in ngspice;
the sampler group of one phase is drawn (gdstk), checked (KLayout DRC, netgen LVS) and
extracted (Magic) back into every run.  The logic (SystemVerilog, routed through the
kit's stock OpenROAD flow) trains the lane by itself: slicer-offset calibration, phase
acquisition and tracking with a second-order bang-bang loop, a threshold loop that sets
the slicers' common trim from the edge samples, word alignment and a PRBS-7 check; in
idle it turns off termination, interpolators and slicers while the loop's frequency
integrator keeps the phase moving, and wakes to error-free tracking in under 1.6 us
(model).  Read energy at typical: 8.45 pJ/bit, termination and clocks included.

```
             WCK I/Q 800 MHz (CML, 50 ohm)
                 |                         |
            pi (data)                  pi (edge)          code_e = code_d + 16 (90 deg)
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
 logic (rtl/, clk100): calibration, Alexander loop -> codes, threshold loop -> trims, PRBS, idle
```

## Results

Every row of the specification, with its figure at each corner it is judged at (tt:
tt, 1.20 V, 27 C; slow: ss, wcs passives, 1.14 V, 125 C; fast: ff, bcs passives,
1.26 V, -40 C).  Source: "extracted" where the sampler group is simulated from its drawn
and extracted netlist (Magic, capacitance only), "schematic" for the hand-written
netlists with junction areas and wire-load estimates, "model" for the NumPy model fed by
transistor block runs at the same corner with the logic (SystemVerilog under cocotb on
Icarus) closing its loops around it.  Runs: "CI" is `signoff run signoff/blams.toml` in
CI on a clean clone of a407944, 2026-12-21 (the same code as the run of record under CI
time, f976c5a, whose log gives the same figures for the rows that miss), whose benches
print every figure (its bench lane is `make lane CORNER=C`: the block runs, the model,
the logic and the lane transient at each corner); the make targets named otherwise, on
2026-12-20.  doc/datasheet.rst has the full tables and each run.

| row (specification) | tt | slow | fast | limit | source | run |
|---|---|---|---|---|---|---|
| read and write bursts error-free, codes the logic found: lane.errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, 128 bits | extracted samplers, schematic rest | CI, bench lane |
| residual slicer offset after trim, worst of 20 mismatch samples (mV) | -- | 2.38 | 3.27 | <= 12 | extracted | CI, bench offset |
| edge sampler dead zone, 100 ps bench edge (ps) | 68.2 | **85.8** | 54.6 | <= 30 at slow (stretch 12) | extracted | `make sampler` |
| data and edge aperture centres (ps) | 0.25 | 0.11 | 0.04 | <= 15 at slow | extracted | `make sampler` |
| interpolators monotonic over 64 codes: steps not advancing / codes | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | schematic | `make pi` |
| interpolator INL (deg) | 3.97 | 3.88 | 4.37 | <= 15 at slow | schematic | slow: CI; tt: `make pi` (2026-12-21); fast: `make pi` (four periods a code) |
| read energy, termination and clocks included (pJ/bit) | 8.46 | 6.98 | 10.37 | <= 18 at tt (stretch 12) | extracted samplers, schematic rest | CI, bench lane |
| read eye height at 1e-12, worst bit of the byte (mV) | 112.1 | 105.7 | **94.6** | >= 100 | model | CI, bench model |
| read eye width at 1e-12, worst bit of the byte (UI) | 0.442 | 0.431 | 0.428 | >= 0.4 | model | CI, bench model |
| training (us) | 4.68 | 7.88 | 6.92 | <= 100 | model | CI, bench model |
| tracking a 0.05 UI/us ramp: errors / bits | 0 / 64000 | 0 / 64000 | 0 / 64000 | 0, >= 64000 bits | model | CI, bench model |
| wake from idle to error-free tracking (us) | 1.22 | 1.22 | 1.22 | <= 2 | model | CI, bench model |
| model against transistors on eye height (%) | 0.34 | 0.87 | 0.18 | <= 20 | model, lane | CI, bench lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 22 / 0 | | | 0 / >= 4 / 0 | RTL, model lane | CI, bench logic |
| logic through the stock OpenROAD flow: DRC after routing | 0 | | | 0 | layout (logic) | CI, bench flow |
| worst setup / hold slack, slow and fast, 5 % derate (ns) | 0.670 / 0.064 | | | >= 0 / >= 0 | layout (logic) | CI, bench flow |
| planted faults caught (two circuit, one logic, one layout) | 4 of 4 | | | 4 of 4 | trim sign: residual_offset_nominal; VREF leg: read_eye_width_fast; loop coasting: logic bench; strap short: LVS | CI |

Figures in bold miss their row; each stands in signoff/pending with its reason and best
figure, after three recorded attempts (doc/failures.rst): the dead zone (three attempts
on the schematic, three on the layout) and the read eye's height at fast. The height was
met at every corner by a data clock 3 codes later against the edge clock (113 / 112 /
106 mV in the model, with the logic of 2026-12-20), which departs from the
specification's 90 degrees between the interpolators, and was not adopted. Project rows
at crossed corners (the plan's budgets where a locked corner can state them): pre-driver
skew 52.2 ps at slow and -40 C and 23.4 ps at fast, 125 C and 1.14 V (15 ps),
termination off-leakage 5.7 uA at the latter (1 uA), each out of reach after three
recorded attempts. The plan's own budgets that miss (sampler set-up/hold, C2Q0/tau,
energy, input capacitance, layout dead-zone growth, loop dither, the RX retiming set-up
margin) are listed in signoff/pending too. A short transistor run proves no low error
rate: the lane compares 128 bits a corner, and a rate from the model is an estimate
under its 1 mV rms noise and 0.02 UI rms jitter.

Pictures (doc/img/): channel.png (loss and crosstalk), eyes_<corner>.png (the read and
write eyes of the lane runs), model_eye_<corner>.png (the model's statistical eye),
bathtub.png (the model's bathtub at 1e-12), training_tt.png (code and votes over
training, the ramp, idle and wake), samplers_layout.png (the drawn sampler group);
`make plots`, `make model CORNER=C` and `make layout-plot` draw them.

## Set up and run (fresh machine)

Two commands, each setting up what it needs (Python packages from PyPI, pinned in
requirements.txt; ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, netgen, the
`signoff` command, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and, for
`make flow`, OpenROAD with the kit's stock OpenROAD flow under `$FLOW_HOME` (default
`/opt/orfs/flow`) must be installed; both first draw and extract the sampler group):

    make lane      # set-up, then the lane at typical, trained by its own logic (main job)
    make test      # set-up, then the project's tests (pytest)

`make lane` runs `benches/model_lane.py lane` at tt: the lean block runs on transistors
(six decks, the extracted samplers; 494 CPU s at tt on a loaded machine on 2026-12-21
against 674 for the previous decks run just before them, which took 270 to 300 s in
quieter runs; datasheet), the model, the logic under cocotb on
the model's lane (training, 64,000 bits of a 0.05 UI/us ramp, idle and wake; about 10
CPU s), then one ngspice transient of the whole lane on the codes the logic found
(about 455 CPU s at tt on the machine of 2026-12-20), and prints every figure.  `make
model` stops before the lane transient and draws doc/img/model_eye_<corner>.png and
doc/img/training_<corner>.png.

Other targets: `make layout`, `make extract` and `make layout-plot` (the sampler
group's GDS, its extraction, doc/img/samplers_layout.png), `make logic` (the logic
bench), `make synth` (Yosys, no latch), `make flow` (the logic through the stock
OpenROAD flow, timed at slow and fast; build/flow/), `make plots` (channel, eyes,
bathtub),
`make offset CORNER=slow|fast` (the mismatch run), `make channel`, `make sampler`,
`make pi`, `make pad`, `make serdes`, `make vref` (block benches; `CORNER=slow|fast`),
`make crossed` (every block bench at the four crossed corners, outside CI), `make
margin` (read sampling-phase scan), `make eyes`, `make tables`, `make signoff`, `make
block DECK=name CORNER=c` (one deck of the model's block runs, benches/blocks/, as a
plain ngspice run in build/runs/blocks_<corner>_<deck>).

## CI time

`bash .ci/run` installs what is missing, draws and extracts the sampler group (`make
layout extract`), runs `make test`, then `signoff run signoff/blams.toml` on all cores
with `signoff run signoff/samplers.toml` beside it on two.  CI is held to 200 CPU
minutes in all and aims at 45 minutes on 8 cores.  What sets it: the sign-off's benches
and its planted faults, each fault a second run of the row it moves (signoff runs them
after the rows).

Run of record: a clean clone of f976c5a, an empty HOME, this machine (8 cores, no other
load), 2026-12-21, exit 0, with the wall and CPU that .ci/run prints by phase:

| phase | wall (s) | CPU (s) |
|---|---|---|
| set-up (layout and extraction) | 8 | 9 |
| `make test` (438 passed) | 191 | 200 |
| sign-off, both configurations (blams.toml 1430 s wall, samplers.toml 784 s beside it) | 1430 | 8511 |
| whole run | 1629 | 8720 |

That is 27 minutes and 145 CPU minutes.  CPU by bench, from the benches' own figures:
the lane 16.2 to 18.6 minutes a corner (transient 9.7 to 11.9, block runs and model 6.4
to 6.8), the model 5.3 to 6.2 a corner, the interpolators 3.0 to 3.7 a run at four
runs, the sampler bench 8.5 at slow, the flow 10.2, the logic bench 2.9; blams.toml's
three faults took 141 s of wall after the rows.  A 2-core machine needs at least 73
minutes of wall for the same 145 CPU minutes, inside CI's 120-minute stop; no 2-core
run has been made.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of this
repository).  `signoff run signoff/blams.toml` runs the benches at the corners of the
locked limits (signoff/blams.limits.toml, an equal copy of the specification's) and
judges every row; it also plants the faults of tests/faults/ in copies.  Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, each with its reason.  CI (`.ci/run`) installs what the
project uses, runs `make test`, runs `signoff run` whole on each configuration in
signoff/ and prints signoff/pending.  signoff/samplers.toml signs off the sampler
group's layout (its locked limits, signoff/samplers.limits.toml, are an equal copy of
the specification's): DRC, LVS, extraction, and its row on the extracted netlist.  The
layout is built from layout/samplers.py (`make layout`, needs gdstk and KLayout's
Python module, both from PyPI) and extracted by `make extract` (`signoff extract`,
which runs Magic and netgen: both must be installed); `make lane`, `make test` and the
benches of the samplers use that extraction.

Release: `signoff run signoff/samplers.toml --release` gives SIGNOFF PASS (2026-12-20).
`signoff run signoff/blams.toml --release` was not run; its bar stands open on the dead
zone and the read eye's height, each with its analysis and three recorded attempts in
doc/failures.rst, while the three crossed-corner project rows are unmet and recorded as
out of reach (`out_of_reach` in signoff/blams.toml, records in doc/attempts/).

## Layout of the repository

| folder | what |
|---|---|
| lane/ | the IP's circuits: one block a file (hand-written SPICE with sizing comments), lane.sp ties them |
| rtl/ | the logic (SystemVerilog, one module a file) and its Yosys script |
| model/ | the NumPy model: statistical eye of a byte, the time-domain lane, block parameters at tt |
| channel/ | the scikit-rf RLGC channel builder, its generated ladder and checks |
| benches/ | lane, model, logic, offset and block benches; benches/blocks/ the model's block decks |
| blams/ | the benches' shared code: ngspice runs, raw files, PRBS-7, measurements, block runs |
| sizing/ | gm/ID, delay and switch tables from the sg13_lv models, and their generator |
| tests/ | pytest tests; tests/cases/ self-made inputs; tests/faults/ planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, failures, design notes per block |
