# Subpix

Subpix is one photon-counting pixel channel for an industrial X-ray imager, designed at transistor level on SKY130 (sky130A, 1.8 V, 1.62 to 1.98 V, -40 to 85 C). A charge-sensitive amplifier with a switched feedback capacitor (3,000 e- fine and 30,000 e- coarse ranges) and Krummenacher leakage feedback drives a CR-RC shaper with a 1 us peaking time, followed by a two-stage discriminator whose offset is trimmed at start-up by a 5-bit current DAC. The CSA returns each pulse in about 5 us (Ikrum/2 of 42 pA fine and 420 pA coarse), a pole-zero copy of the Krummenacher pair in the shaper cancels that return, and a slow one-sided holder keeps the shaper's baseline at agnd, so that the threshold holds at a flux of 100 kcps. Switch drivers, DAC bit drivers and the output inverter return to their own vssd, so vss carries the analog only. A SystemVerilog sequencer runs the trim by successive approximation with majority reads and is co-simulated with the transistors in ngspice through d_cosim. After power-up its settle output puts the front end into a fast start, so that the CSA follows its leakage before the first trim decision.

```
 detector        +---------+ csa_out  +-------------+ shp_out +---------------+ disc_out
 100 fF, leakage-| CSA     |--------->| CR-RC       |-------->| discriminator |--------> sequencer
 Cinj 10 fF MIM--| Cf fine |  (NMOS   | shaper      |  vth -->| stage 1 | 2   |
                 | Cf coarse, follower)| pole-zero,  |         |  ^ trim DAC   |
                 | Krummenacher, fast  | baseline    |         +--|------------+
                 | start   |           | holder,     |            | trim[4:0], cal
                 +---------+           | peak select |            |
                                       +-------------+            |
   iref -> bias mirrors -> every block    settle <---------- subpix_seq (SystemVerilog, d_cosim, 2 MHz)
   supplies: vdd and vss analog, vddd and vssd for every driver and inverter
```

## Results

Figures come from the CI run of commit b9b78ef on a clean clone (`bash .ci/run`, 24 min 42 s on 8 cores), in which `signoff run` gave SIGNOFF PASS on signoff/subpix.toml (every row at every corner, the three planted faults caught), signoff/disc.toml, signoff/trim_dac.toml and signoff/crossings.toml. The CSA, bias and shaper are schematic (transistors with estimated wire loads); the discriminator and trim DAC are drawn by layout/draw.py and simulated as extracted (capacitance only) netlists in every bench. The model rows compare the Verilog-A model with those transistors. doc/datasheet.md gives the front-end, trim, start-up, model and logic rows with their sources, generated from the same run.

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| ENC, fine, 100 pA, with the full shot noise of xlc and xkb (at most 70 e- rms) | 67.1 | 65.1 | 68.5 | noise, .noise estimate |
| ENC stretch (50 e- rms) | missed, 67.1 | 65.1 | 68.5 | noise |
| ENC at 1 nA (reported) | 155.6 | 154.4 | 156.1 | noise |
| nine-read residual from noise (reported) | 27.3 | 26.5 | 27.8 | noise |
| peaking fine / coarse (0.8 to 1.4 us) | 1.105 / 1.049 | 1.062 / 1.003 | 1.135 / 1.076 | pulse, with the peaking select of the production test (none, short, long) |
| follower output resistance (at most 10% of R1) | 6.3% | 4.5% | 8.7% | pulse |
| INL fine / coarse, 10 to 100% of full scale (3% FS) | 0.177 / 0.034 | 0.161 / 0.039 | 0.432 / 0.054 | linearity |
| phase margin CSA fine / coarse / shaper (at least 55 deg) | 88.7 / 66.9 / 86.9 | 89.2 / 69.0 / 94.2 | 89.2 / 66.4 / 80.5 | loop |
| leakage compensation margin fine / coarse at 100 pA, fine / coarse at 1 nA (at least 55 deg) | 70.9 / 75.7, 63.9 / 65.8 | 72.2 / 75.9, 64.0 / 65.0 | 68.7 / 74.9, 62.0 / 64.9 | loop, broken at krum_in |
| power after calibration, tt (at most 60 uW) | 55.9 | 43.0 | 65.2 | channel (only tt is a row) |
| counts of 1,000 e- and 250 e- pulses (5 of 5, 0 of 5) | 5 / 0 | 5 / 0 | 5 / 0 | channel, nine-read calibration, vth at 500 e- from the gain measured in the same run (89.3, 69.4, 116.2 uV/e-) |
| residual after one-read trim (+-60 e-) | -14.9 to 8.6 (20 samples) | -10.2 to 14.1 (10 samples) | -9.3 to 6.9 (10 samples) | trim |
| offset before trim (reported), same samples | -300.7 to 173.0 | -418.6 to 165.4 | -220.4 to 102.6 | trim; the holder's preamplifier sets the spread (doc/failures/shaper-baseline-holder.md) |
| counted, beam switched on / steady at 100 kcps (at least 70%) | 75 / 72 | 76 / 72 | 75 / 72 | rate |
| baseline between pulses, steady 100 kcps (within 50 e-) | -6.5 | -15.7 | -17.0 | rate |
| counted and baseline at 50 / 200 kcps, steady (reported) | 84%, -1.5 e- / 57.5%, -19.1 e- | | | rate_sweep |
| counting again after 3,000 e- / 30,000 e- (at most 10 / 100 us) | 6 / 50 | 6 / 66 | 6 / 94 | recovery |
| 10 mV step in 100 ns on vdd / vddd / vssd at the discriminator input (at most 50 e-) | 38.6 / 0.73 / 6.6 | 39.4 / 0.79 / 6.7 | 38.8 / 0.62 / 7.4 | supply |
| start-up settle margin, 100 pA (at least 0 us) | 2,815.9 | 2,824.5 | 2,888.6 | startup command bench (doc/startup.md) |
| model peak error fine / coarse (at most 5%) | 2.23 / 1.78 | 2.49 / 2.08 | 4.48 / 1.17 | model command bench (doc/model.md) |
| sequencer bench failures, outputs unknown after reset (0, 0) | 0, 0 | | | sequencer and reset command benches (Icarus) |
| routed sequencer: violations, setup and hold slack slow / fast (0, at least 0 ns) | 0; 396.4, 0.638 / 398.5, 0.162 | | | flow command bench (sky130hd OpenROAD flow, 2 MHz, 5% derate) |
| sequencer power, routed (reported) | 6.68 uW | | | flow, OpenSTA estimate, typical Liberty, inputs toggling once in ten cycles |
| discriminator delay at 1 mV overdrive / gain (at most 200 ns / at least 2000) | 145.9 ns / 3378 | 144.8 ns / 3318 | 156.2 ns / 3431 | signoff/disc.toml, extracted |
| trim DAC worst DNL (at most 0.5 LSB) | 0.011 | 0.013 | 0.009 | signoff/trim_dac.toml, extracted |
| peaking fine / coarse, compensation margin fine at 1 nA, at ff_hot_high_rc and ss_cold_low_rc (0.8 to 1.4 us, at least 55 deg) | 1.282 / 1.231 us, 68.2 deg and 0.954 / 0.873 us, 56.0 deg | | | signoff/crossings.toml |

A 10 mV step on vdd with 10 ns edges, in place of the 100 ns of benches/supply.sp, moves the discriminator input by more than 50 e-, because the faster edge couples a short spike through the shaper. No bench of the sign-off runs that edge.

Records made outside the sign-off run are kept, each with the commit that made it, in doc/startup.md (start-up at 0 and 1 nA and at the six crossings), doc/crossings.md, doc/rate.md and doc/model.md. The ring of the leakage compensation (`make ring`, doc/failures/frontend-krummenacher-oscillation.md) was last recorded at tt on af8f042 and the model's calibration record with read noise (`make model-calibration`) from inputs of 5c8a51d, both before the rework of the front end, and their figures no longer hold for it.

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
