# Subpix

Subpix is one photon-counting pixel channel for an industrial X-ray imager, designed at transistor level on SKY130 (sky130A, 1.8 V, 1.62 to 1.98 V, -40 to 85 C). A charge-sensitive amplifier with a switched feedback capacitor (3,000 e- fine and 30,000 e- coarse ranges) and Krummenacher leakage feedback drives a CR-RC shaper with a 1 us peaking time, followed by a two-stage discriminator whose offset is trimmed at start-up by a 5-bit current DAC. A SystemVerilog sequencer runs the trim by successive approximation with majority reads and is co-simulated with the transistors in ngspice through d_cosim. After power-up its settle output puts the front end into a fast start, so that the CSA follows its leakage before the first trim decision.

```
 detector        +---------+ csa_out  +--------+ shp_out +---------------+ disc_out
 100 fF, leakage-| CSA     |--------->| CR-RC  |-------->| discriminator |--------> sequencer
 Cinj 10 fF MIM--| Cf fine |  (NMOS   | shaper |  vth -->| stage 1 | 2   |
                 | Cf coarse, follower)| peak   |         |  ^ trim DAC   |
                 | Krummenacher, fast  | select |         +--|------------+
                 | start   |           +--------+            | trim[4:0], cal
                 +---------+                                 |
   iref -> bias mirrors -> every block    settle <---------- subpix_seq (SystemVerilog, d_cosim, 2 MHz)
```

## Results

Figures come from the whole `signoff run` of each configuration that `bash .ci/run` made on a clean clone of commit 3766325 (768 s on 8 cores; this checkout adds only the ring bench, its make target and tests, and documents; every configuration SIGNOFF PASS except subpix, SIGNOFF OPEN with every failing row in signoff/pending), unless the last column names another run. The CSA, bias and shaper are schematic (transistors with estimated wire loads); the discriminator and trim DAC are drawn by layout/draw.py and simulated as extracted (capacitance only) netlists in every bench. No model exists yet.

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| ENC, fine, 100 pA (at most 70 e- rms) | 60.7 | 59.0 | 63.9 | noise, .noise estimate |
| ENC stretch (50 e- rms) | missed, 60.7 | 59.0 | 63.9 | noise |
| ENC at 1 nA (reported) | 133.0 | 125.8 | 150.4 | noise; a .noise figure about an operating point that does not hold at 1 nA, where the leakage compensation oscillates (below) |
| nine-read residual from noise (reported) | 24.7 | 24.0 | 26.0 | noise |
| peaking fine / coarse (0.8 to 1.4 us) | 1.105 / 1.050 | 1.074 / 1.018 | 1.126 / 1.059 | pulse, with the peaking select of the production test (0, short, long) |
| follower output resistance (at most 10% of R1) | 5.8% | 4.2% | 7.8% | pulse |
| shaper tail sink above saturation (reported) | 157 mV | 76 mV | 232 mV | pulse |
| INL fine / coarse, 10 to 100% of full scale (3% FS) | 1.80 / 0.17 | 1.34 / 0.12 | 2.26 / 0.17 | linearity |
| phase margin fine / coarse / shaper (at least 55 deg) | 87.3 / 65.7 / 87.8 | 87.4 / 56.7 / 94.4 | 88.5 / 66.8 / 81.4 | loop |
| power after calibration, tt (at most 60 uW) | 49.96 | 40.6 | 58.5 | channel (only tt is a row) |
| counts of 1,000 e- and 250 e- pulses (5 of 5, 0 of 5) | 5 / 0 | 5 / 0 | 5 / 0 | channel, nine-read calibration, vth at 500 e- from the measured gain (76.9, 60.9, 97.7 uV/e-) |
| residual after one-read trim (+-60 e-), extracted discriminator and DAC | -14.2 to 9.8 (20 samples) | -17.1 to 13.7 (10 samples) | -9.8 to 8.4 (10 samples) | trim |
| offset before trim (reported), same samples | -89.7 to 101.6 | -60.2 to 138.1 | -42.0 to 75.8 | trim |
| start-up settle margin, 100 pA (at least 0 us) | 1,613 | 1,111 | 1,524 | startup command bench (doc/startup.md); its slowest corner took 68 s (slow_cold) |
| start-up at the six crossings, 100 pA | 417 to 1,582 us | | | `make crossings CROSSING_BENCHES=startup JOBS=6` on this design, schematic with the extracted blocks (doc/crossings.md) |
| start-up at 0 nA / 1 nA (recorded) | missed, -53.6 us as printed / failed, no answer to the gain pulse | | | `make startup-0na`, `make startup-1na` at tt (doc/startup.md); both in signoff/pending |
| leakage compensation after one pulse, swing ratio late/early (recorded) | 0.12 at 300 pA, 1.51 at 500 pA, 2.51 at 1 nA | 0.70, 1.85, 1.66 | 0.00006, 0.021, 3.43 | `make ring` at each corner; above 1 is a growing oscillation (doc/failures/frontend-krummenacher-oscillation.md), in signoff/pending |
| peaking at the crossings (0.8 to 1.4 us) | 0.896 to 1.255 us over six crossings | | | `make crossings`, pulse and loop only, before the fast start was widened (doc/crossings.md) |
| discriminator delay at 1 mV overdrive / gain (at most 200 ns / at least 2000) | 144.9 ns / 3378 | 143.8 ns / 3318 | 155.1 ns / 3431 | signoff/disc.toml, extracted |
| trim DAC worst DNL (at most 0.5 LSB) | 0.011 | 0.013 | 0.010 | signoff/trim_dac.toml, extracted |

The follower is an NMOS in its own p-well rather than the planned PMOS, because the kit PMOS needs 0.9 to 1.06 V of source-gate voltage and leaves no headroom. Each isolated p-well carries the kit's p-well diode to a deep n-well on vdd. The shaper has a peaking select (peak_long, peak_short) set once a die at production test; the crossings of supply, temperature and passives are in doc/crossings.md, and the start-up in doc/startup.md. Every row or part not yet met or built is listed in signoff/pending, which CI prints.

## Setup and the main job

```
bash .ci/run          # installs packages, builds, runs the tests and the whole sign-off
make channel          # main job: the whole channel with the co-simulated sequencer at tt
```

`make test` runs the unit tests of the measurement code (pytest). `make build` compiles the sequencer for the co-simulation, draws the discriminator and trim DAC, compiles the Verilog-A model with OpenVAF (`make model`) and takes the sequencer through the sky130hd OpenROAD flow into build/flow (`make flow`). `make startup` runs the start-up bench (supply ramp, product sequencer, 100 pA) at CORNER (tt by default), and `make startup-0na` and `make startup-1na` at those leakages. `make crossings` runs the pulse, loop and start-up benches at the six crossings of the specification's ranges. `make ring` runs benches/ring.sp at CORNER: csa_out after one pulse from the operating point at 100 pA to 2 nA of leakage. `make model-linearity` and `make model-calibration` make the model's records (doc/model.md). `make plots` redraws the datasheet's plots from a sign-off run folder, and `python3 -m subpix.datasheet` its tables (doc/datasheet.md). `make layout` draws the discriminator and trim DAC into build/layout, and `make layout-png` redraws their pictures in doc/. `make gmid` builds the gm/ID tables that the sizing comments quote.

## Sign-off

The project needs the `signoff` command of the machine (`signoff help`). It runs the benches of signoff/subpix.toml at the three corners and with mismatch samples, and holds each figure to the specification's limits, which signoff/subpix.limits.toml keeps as an equal copy of the locked file. signoff/disc.toml and signoff/trim_dac.toml check the drawn blocks (DRC, LVS, extraction and one row each), and signoff/crossings.toml holds the rows at the two crossings where a design was mended (peaking time, and the leakage compensation margin at 1 nA). Beside the specification's rows, signoff/subpix.toml holds the leakage compensation's phase margin in both ranges at 100 pA and 1 nA to 55 degrees, and reports the sequencer's power from the flow. Its planted faults are a shaper capacitor drawn too long (peaking), a shaper output sink drawn too narrow (model), and a stuck trim bit in the RTL (sequencer bench); the layout fault (a via spacing in the DAC) is planted through signoff/trim_dac.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: bias, csa, shaper, disc, trim_dac, and channel.spice wiring them |
| benches/ | ngspice decks: noise, loop, pulse, linearity, trim, channel, ring, the block benches disc.sp and dac.sp, and the fixtures they share (injection.inc, channel_fixture.inc, startup_fixture.inc, peaking_test.inc, and sequencer_cosim.inc with the sequencer's digital clock) |
| rtl/ | subpix_seq.sv and its d_cosim wrapper |
| verif/ | the sequencer's self-checking testbench and its reset test (Icarus) |
| flow/ | the script, configuration and constraints that take the sequencer through the OpenROAD flow |
| model/ | the Verilog-A model of the CSA and shaper, and the calibration record's inputs |
| subpix/ | the measurements that benches run as post scripts, and the command benches (start-up, model, sequencer, reset, flow), the datasheet generator and the plots |
| layout/ | draw.py, the gdstk script that draws the discriminator and trim DAC, and png.py for their pictures |
| tests/ | pytest tests of the measurements; tests/cases holds the inputs written here, tests/faults the planted faults |
| doc/ | datasheet.md and its plots, model.md, design_review.rst, startup.md, crossings.md, the layout pictures, and doc/failures with a note for each design failure met |
| scripts/ | gmid.py |
