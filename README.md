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

The sampler group is drawn (layout/samplers.py): every run that simulates it takes its
extracted netlist (Magic, capacitance only), and those figures are "extracted"; the
other blocks are hand-written netlists with junction areas and wire-load estimates
("schematic").  "Model" figures are from the NumPy model fed by transistor block runs
at the same corner (the samplers extracted), with the logic (SystemVerilog under cocotb
on Icarus) closing its loops around it.  Runs named "signoff run" are `signoff run
signoff/blams.toml` (or signoff/samplers.toml) in CI on a clean clone; the other runs
are the make targets named, run on 2026-12-20.  doc/datasheet.rst has the full tables.

| figure | tt | slow | fast | limit | source | run |
|---|---|---|---|---|---|---|
| lane.errors (read + write, 128 bits) | 0 | 0 | 0 | 0 | schematic, samplers extracted | `make lane` |
| codes the logic found (code_d; trims) | 58; 0 | 52; 0 | 1; 0 | -- | model + logic | `make lane` |
| lane.read_energy_pj_per_bit | 8.46 | 6.95 | 10.30 | <= 18 at tt (stretch 12) | schematic, samplers extracted | `make lane` |
| lane.eye_height_error_pct (model vs lane) | 0.44 | 0.53 | 0.08 | <= 20 | model, lane | `make lane` |
| model.eye_height_mv (byte, 1e-12) | 79.3 | 118.2 | 14.8 | >= 100 | model | `make model` |
| model.eye_width_ui (byte, 1e-12) | 0.436 | 0.436 | 0.338 | >= 0.4 | model | `make model` |
| model.training_us | 3.25 | 3.25 | 3.25 | <= 100 | model + logic | `make model` |
| model.tracking_errors / bits (0.05 UI/us) | 0 / 64000 | 0 / 64000 | 0 / 64000 | 0 / >= 64000 | model + logic | `make model` |
| model.wake_us | 2.035 | 1.075 | 1.075 | <= 2 | model + logic | `make model` |
| offset.residual_mv (20 samples) | -- | 2.5 | 3.3 | <= 12 | samplers extracted | `signoff sim ... offset` |
| sampler.deadzone_ps | 68.2 | 85.8 | 54.6 | <= 30 at slow | extracted | `make sampler` |
| sampler.aperture_skew_ps | 0.25 | 0.11 | 0.04 | <= 15 at slow | extracted | `make sampler` |
| samplers.area_um2 / wiring_fF | 4442 / 398 | | | -- | layout | `signoff run signoff/samplers.toml` |
| pi.inl_deg / nonmonotonic_steps | 3.95 / 0 | see datasheet | see datasheet | <= 15 at slow / 0 | schematic | `make pi` |
| logic.failures / cases / reset_unknown_outputs | 0 / 11 / 0 | | | 0 / >= 4 / 0 | RTL, model lane | bench logic |

Not met: the read eye's height (tt, fast) and width (fast) in the model, the wake time
at tt in the model (2.035 us against 2), the dead zone (after three recorded attempts
on the schematic and three on the layout), the plan's sampler and loop-dither budgets,
two plan budgets at crossed corners, the planted VREF fault (its row, the eye height,
fails without it), and what is not built yet (the logic's OpenROAD flow);
signoff/pending lists each with its reason and figure.  The sampler group's layout
passes the kit's DRC deck and netgen's LVS (signoff/samplers.toml).

## Set up and run (fresh machine)

Two commands, each setting up what it needs (Python packages from PyPI, pinned in
requirements.txt; ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, netgen, the
`signoff` command and the IHP SG13G2 kit under `$PDK_ROOT`, default `/opt/pdk`, must be
installed; both first draw and extract the sampler group):

    make lane      # set-up, then the lane at typical, trained by its own logic (main job)
    make test      # set-up, then the project's tests (pytest)

`make lane` runs `benches/model_lane.py lane` at tt: the lean block runs on transistors
(220 to 280 CPU s with the extracted samplers), the model, the logic under cocotb on
the model's lane (training, 64,000 bits of a 0.05 UI/us ramp, idle and wake; about 10
CPU s), then one ngspice transient of the whole lane on the codes the logic found
(about 400 CPU s at tt on the machine of 2026-12-20), and prints every figure.  `make model` stops before the lane
transient and draws doc/img/model_eye_<corner>.png and doc/img/training_<corner>.png.

Other targets: `make layout`, `make extract` and `make layout-plot` (the sampler
group's GDS, its extraction, doc/img/samplers_layout.png), `make logic` (the logic
bench), `make synth` (Yosys, no latch),
`make offset CORNER=slow|fast` (the mismatch run), `make channel`, `make sampler`,
`make pi`, `make pad`, `make serdes`, `make vref` (block benches; `CORNER=slow|fast`),
`make crossed` (every block bench at the four crossed corners, outside CI), `make
margin` (read sampling-phase scan), `make eyes`, `make tables`, `make signoff`.

## CI time

`bash .ci/run` installs what is missing, draws and extracts the sampler group (`make
layout extract`, seconds), runs `make test` (about 35 CPU s), `signoff run
signoff/blams.toml` and `signoff run signoff/samplers.toml`.  The runs of record with the
drawn samplers (clean clones, an empty HOME, 8 cores, 2026-12-20) took 55 and 49
minutes and 171 and 174 CPU minutes; the second (on the commit after 0452ec0, both
configurations SIGNOFF OPEN, exit 0): blams.toml 44 minutes (its rows 16, its three
planted faults 28), samplers.toml 4 minutes (DRC, LVS and extraction about 10 s, the
sampler bench on the extraction at slow).  The extraction makes the samplers' runs
dearer: the block runs of the model take 210 to 290 CPU s a corner (150 to 170 on the
schematic), the sampler bench 260 to 340 (120), an offset sample 25 to 45 (16 to 23),
and the offset bench's 40 samples under the planted trim fault, where the SAR runs every
trim to 31, set the faults' length.  174 CPU minutes is under the 200 the plan allows;
a 2-core machine needs about 90 of the 120 minutes at which CI stops.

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
