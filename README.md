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

The front end was reworked for flux and supplies after the table further below was made. A whole `signoff run signoff/subpix.toml` on commit 5532dc5 (16 to 20 minutes on 8 cores) met every row of the specification at every corner, and the rows below; its one failure was a pending row left after the vdd step was met, since removed. The design of the final commit is that of 5532dc5. CSA, bias and shaper are schematic; discriminator and DAC extracted.

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| ENC, fine, 100 pA, with the full shot noise of xlc and xkb (at most 70 e- rms) | 67.1 | 65.1 | 68.5 | noise, .noise estimate |
| ENC at 1 nA (reported) | 155.6 at worst | | | noise |
| counted, beam switched on / steady at 100 kcps (at least 70%) | 75 / 72 | 76 / 72 | 75 / 72 | rate |
| baseline between pulses, steady 100 kcps (within 50 e-) | -6.5 | -15.7 | -17.0 | rate |
| counted at 50 / 200 kcps, steady (reported) | 84% / 57.5% | | | rate_sweep |
| counting again after 3,000 e- / 30,000 e- (at most 10 / 100 us) | 6 / 94 at worst over the corners | | | recovery |
| 10 mV step in 100 ns on vdd / vddd / vssd at the discriminator input (at most 50 e-) | 39.4 / 0.79 / 7.4 at worst over the corners | | | supply |
| power after calibration, tt (at most 60 uW) | 55.9 | | | channel |
| start-up settle margin, 100 pA (at least 0 us) | 2,815.9 at worst over the corners | | | startup |
| model peak error fine / coarse (at most 5%) | 4.48 / 2.08 at worst | | | model |
| residual after one-read trim (+-60 e-) | -14.9 to 14.1 over 40 samples | | | trim |
| offset before trim (reported) | -300.7 (tt) and -418.6 e- (slow_cold) at worst | | | trim; the holder's preamplifier sets it (doc/failures/shaper-baseline-holder.md) |

The older table, from the sign-off run of af8f042:

Figures come from a whole `signoff run signoff/subpix.toml` on commit af8f042 (12 min 45 s on 8 cores; verdict SIGNOFF PASS, the three planted faults of that configuration caught), and from `signoff run` of signoff/disc.toml and signoff/trim_dac.toml on the same design (both SIGNOFF PASS), unless the last column names another run. The CSA, bias and shaper are schematic (transistors with estimated wire loads); the discriminator and trim DAC are drawn by layout/draw.py and simulated as extracted (capacitance only) netlists in every bench. The model rows compare the Verilog-A model with those transistors. doc/datasheet.md gives every figure with its source, generated from the same run.

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| ENC, fine, 100 pA (at most 70 e- rms) | 61.5 | 59.8 | 64.4 | noise, .noise estimate |
| ENC stretch (50 e- rms) | missed, 61.5 | 59.8 | 64.4 | noise |
| ENC at 1 nA (reported) | 133.1 | 126.9 | 141.0 | noise |
| nine-read residual from noise (reported) | 25.0 | 24.3 | 26.2 | noise |
| peaking fine / coarse (0.8 to 1.4 us) | 1.101 / 1.048 | 1.072 / 1.017 | 1.120 / 1.057 | pulse, with the peaking select of the production test (0, short, long) |
| follower output resistance (at most 10% of R1) | 6.2% | 4.6% | 8.4% | pulse |
| INL fine / coarse, 10 to 100% of full scale (3% FS) | 0.020 / 0.013 | 0.072 / 0.007 | 0.014 / 0.048 | linearity |
| phase margin CSA fine / coarse / shaper (at least 55 deg) | 88.1 / 66.1 / 87.8 | 88.2 / 57.2 / 94.4 | 89.3 / 67.2 / 81.3 | loop |
| leakage compensation margin fine / coarse at 100 pA, fine / coarse at 1 nA (at least 55 deg) | 68.2 / 60.7, 64.8 / 76.1 | 68.3 / 63.7, 68.0 / 80.7 | 69.7 / 61.0, 63.0 / 72.1 | loop, broken at krum_in |
| power after calibration, tt (at most 60 uW) | 49.97 | 40.59 | 58.52 | channel (only tt is a row) |
| counts of 1,000 e- and 250 e- pulses (5 of 5, 0 of 5) | 5 / 0 | 5 / 0 | 5 / 0 | channel, nine-read calibration, vth at 500 e- from the measured gain (80.0, 63.7, 102.3 uV/e-) |
| residual after one-read trim (+-60 e-) | -12.5 to 11.6 (20 samples) | -12.4 to 13.5 (10 samples) | -13.7 to 5.4 (10 samples) | trim |
| offset before trim (reported), same samples | -109.0 to 115.3 | -129.3 to 70.6 | -90.6 to 37.1 | trim |
| start-up settle margin, 100 pA (at least 0 us) | 1,024 | 456.5 | 1,051 | startup command bench (doc/startup.md) |
| model peak error fine / coarse (at most 5%) | 0.16 / 0.09 | 0.54 / 0.02 | 0.17 / 0.25 | model command bench (doc/model.md) |
| sequencer bench failures, outputs unknown after reset (0, 0) | 0, 0 | | | sequencer and reset command benches (Icarus) |
| routed sequencer: violations, setup and hold slack slow / fast (0, at least 0 ns) | 0; 396.4, 0.638 / 398.5, 0.162 | | | flow command bench (sky130hd OpenROAD flow, 2 MHz, 5% derate) |
| sequencer power, routed (reported) | 6.68 uW | | | flow, OpenSTA estimate, typical Liberty, inputs toggling once in ten cycles |
| discriminator delay at 1 mV overdrive / gain (at most 200 ns / at least 2000) | 144.9 ns / 3378 | 143.8 ns / 3318 | 155.1 ns / 3431 | signoff/disc.toml, extracted |
| trim DAC worst DNL (at most 0.5 LSB) | 0.011 | 0.013 | 0.010 | signoff/trim_dac.toml, extracted |
| start-up at the six crossings, 100 pA | 456.5 to 1,273.5 us at five; no figure at ff_hot_high_rc | | | `make crossings CROSSING_BENCHES=startup JOBS=3` on af8f042 (doc/crossings.md, signoff/pending) |
| start-up at 0 nA / 1 nA (recorded) | missed, -53.6 us as printed / met, 1,660 us | | | `make startup-0na`, `make startup-1na` at tt (doc/startup.md); 0 nA in signoff/pending |
| leakage compensation after one pulse, late/early swing at 100 pA, 1 nA, 2 nA (recorded) | 0.035, 0.00006, 0.00004 | 0.028, 0.0004, 0.0009 (4 fF) | 0.012, 0.000001, 0.000009 (4 fF) | `make ring`; below 1 is a decaying ring (doc/failures/frontend-krummenacher-oscillation.md) |
| one-read and nine-read trim with read noise, pixels outside +-60 e- (recorded) | 20.1%, 1.2% | 20.0%, 1.4% | 19.6%, 1.0% | `make model-calibration`, model, 10,000 pixels, inputs from the CI run of 5c8a51d (doc/model.md) |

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
