# Behavioural model of the CSA and shaper

model/csa_shaper.va describes the CSA and the CR-RC shaper by their state equations, with parameters only and no transistors. `make model` compiles it with OpenVAF into build/model/csa_shaper.osdi, which ngspice loads with pre_osdi. The model has two terminals, the input in (a virtual ground) and the shaper output out. OpenVAF models are continuous-time only, so the model uses ddt and no events.

## Equations

The charge arrives as the current i into in, which the model holds at ground through rin. With v the CSA excursion from its baseline, w the low-pass copy of v and y the shaper state:

| stage | equation |
|---|---|
| CSA, inverting, with the Krummenacher return | Cf dv/dt = -i - (Ikrum/2) tanh(v / vlin) |
| CR | tau1 dw/dt = v - w |
| RC | tau2 dy/dt = (v - w) - y |
| output, inverting | out = baseline - gain y |

Cf is cf_fine or cf_coarse as the parameter coarse selects. For a charge Q of electrons the CSA steps by Q/Cf, and with tau1 = tau2 = tau the output peaks gain Q/(e Cf) below the baseline at tau after the charge. The return is a constant current Ikrum/2 for a large excursion and the time constant Cf vlin/(Ikrum/2) near the baseline. The internal equations are scaled by 1 us, so that their branch currents stay far above the simulator's current tolerance.

## Parameters

| parameter | meaning | taken from, at the corner of the run |
|---|---|---|
| cf_fine, cf_coarse | feedback capacitance seen at csa_out, follower gain included | charge of the smallest injection over the csa_out step at the shaper peak |
| ikrum | tail current of the Krummenacher pair | sum of the drain currents of the pair at the operating point |
| vlin | linear range of the pair, 2 n Ut | twice Id/gm of the return side of the pair at the operating point |
| tau1 = tau2 | shaper time constant, one a range | peaking time of the smallest injection |
| gain | shaper gain, one a range | e times the shaper peak over the csa_out step, then scaled so that the model meets the transistor peak at the smallest injection |
| baseline | shaper output level | shp_out before the injection |

The peaking time includes the rise of the CSA and the poles of the shaper OTA, which differ between the ranges, so tau and gain are fitted in each range. The return is taken from the operating point and not from a transient, because a full-scale fine pulse at tt with the stacked pair of the first cut left csa_out rising by 8 mV over the 40 us after the pulse, and no constant-current return could be fitted to it. The pair devices are found in the CSA netlist by their sources on the ikrum tail, the return side being the one with its gate on agnd, so the bench follows a change of the pair.

## Model bench

The model bench is the command bench model of signoff/subpix.toml (subpix/model_bench.py). It runs once a corner in the run folder that sign-off gives and writes three decks.

| deck | what it simulates | result |
|---|---|---|
| model_tran.sp | the channel (cells/channel.spice) with the corner header and the five cells that sign-off gives: schematic bias, CSA and shaper, extracted discriminator and trim DAC. The sources, detector (100 fF, 100 pA), injection capacitor (benches/injection.inc, 20 ns edge through 50 Ohm) and peaking select test are those of benches/linearity.sp. After the operating point and the peaking test, six charges a range from 10 to 100% of full scale, each a 4.2 us transient from the operating point, on the injection capacitor measured in the same run | model_tran.txt (charges, select, pair currents), model_RANGE_N.dat (shp_out, csa_out) |
| model_fit.sp | the model at the smallest charge of each range | the gain scale |
| model_compare.sp | the model at every transistor charge, driven by a 20 ns current pulse that carries that charge | the model peaks |

The bench prints peak_error_fine_pct and peak_error_coarse_pct, the largest difference between the model peak and the transistor peak over the six charges of a range, in percent of the transistor peak. Rows model_fine and model_coarse hold them to the specification's 5%. It also prints the fitted parameters as figures, which gate nothing. It exits non-zero on a failed simulation, a log that does not reach the end of its deck, and a missing or garbled record. The transistor deck took 111 s (tt), 72 s (slow_cold) and 66 s (fast_hot) on one core, and the two model decks under a second each.

## Results

The model bench of the CI run of commit b9b78ef (`bash .ci/run` on a clean clone, build/signoff/subpix/spec/model/), on the reworked front end with the pole-zero copy, the baseline holder and Ikrum/2 of 42 pA. Peaks come from the schematic CSA, shaper and bias with the extracted discriminator and trim DAC, and from the model.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak error, fine (%) | 2.234 | 2.490 | 4.478 |
| peak error, coarse (%) | 1.776 | 2.077 | 1.174 |
| gain at shp_out, fine (mV per 1,000 e-) | 89.81 | 69.98 | 116.4 |
| gain at shp_out, coarse (mV per 1,000 e-) | 7.964 | 6.729 | 9.481 |
| cf_fine (fF) | 4.782 | 6.013 | 3.770 |
| cf_coarse (fF) | 53.90 | 62.43 | 46.20 |
| shaper gain, fine and coarse | 7.910, 7.338 | 7.691, 7.179 | 8.228, 7.495 |
| peaking time, fine (us) | 1.101 | 1.059 | 1.129 |
| peaking time, coarse (us) | 1.055 | 1.012 | 1.077 |
| ikrum (pA) | 82.8 | 78.8 | 91.8 |
| vlin (mV) | 76.6 | 61.9 | 89.2 |
| return near the baseline, fine (us) | 8.85 | 9.44 | 7.33 |
| peaking select | 0 | -1 (peak_short) | 1 (peak_long) |

With the first cut's stacked pair (two l = 15 um devices a side) the fine range bent: against the 10% charge its gain rose by 3.6% at 46% of full scale and fell by 5.2% at full scale at fast_hot, while the coarse range stayed within 0.4%. The model then missed by 5.93% in the fine range at fast_hot and met the row with 4.2% at tt and 4.1% at slow_cold. A bend in the fine range alone, where Cf is a tenth of the coarse one, points at the feedback side of the CSA, and it is gone with the single-device pair.

## Planted fault

tests/faults/shaper_sink_width.patch draws the shaper's output sink xno 2.2 um wide for 4.4 um, so it sinks about half of its current. Small pulses are unchanged, so the fit at 10% of full scale is as before, but the top of each range is not: shp_out overshoots positive and then falls to 0.14 V. On a copy of the tree of commit af8f042 (before the front end's rework) with the patch applied, the model bench at tt gave peak errors of 59.1% (fine) and 57.6% (coarse) against 0.15% and 0.09% without it, so rows model_fine and model_coarse fail. The same copy gave 63.0% and 67.4% at slow_cold and 41.3% and 45.6% at fast_hot, against 0.53% and 0.02%, and 0.16% and 0.25%, without the patch.

## Linearity from the model

`make model-linearity` runs the model bench at tt, slow_cold and fast_hot into build/model/records and then sweeps the model at each corner's parameters from 2% to 100% of full scale in 2% steps (build/model/records/linearity/linearity.csv). The INL is that of subpix/linearity.py, against the least-squares line. The model holds no compression, slewing or leakage, so its curve shows only the Krummenacher return. The six transistor points of the same bench run are given beside it.

| corner | range | model INL (% FS) | model gain at full scale against 2 % (%) | transistor INL, 6 points (% FS) |
|---|---|---|---|---|
| tt | fine | 0.051 | +0.250 | 0.017 |
| tt | coarse | 0.005 | +0.022 | 0.013 |
| slow_cold | fine | 0.046 | +0.225 | 0.068 |
| slow_cold | coarse | 0.005 | +0.023 | 0.005 |
| fast_hot | fine | 0.086 | +0.445 | 0.014 |
| fast_hot | coarse | 0.007 | +0.033 | 0.045 |

The figures come from the `make model-linearity` run of commit af8f042, before the front end's rework, whose three bench runs gave peak errors of 0.150, 0.535 and 0.162% (fine) and 0.090, 0.017 and 0.251% (coarse). They no longer hold for the design as it stands. The model bends up by 0.2 to 0.45% in the fine range because the return of a large pulse is a constant current, which takes relatively less from it than the linear return takes from a small one. Its INL, like that of the transistors with the single-device pair, is below 0.1% of full scale, far inside the specification's 3%.

## Calibration from the model

`make model-calibration` repeats the sequencer's search for 10,000 pixels with seed 1 at each corner. The search runs in numpy (subpix/model.py), not in ngspice, so every figure of this section is a model figure. As rtl/subpix_seq.sv does, the code starts at 10000, each bit from the MSB down is set and read once or nine times with the threshold at agnd, and the bit is dropped on a majority of highs (one of one, five of nine). A read is high when the pixel's offset plus the DAC step of the code, less the half unit that joins during calibration, plus the read's noise lies above zero. A higher code raises the offset by one LSB, as the trim samples show: residual = offset before trim + (code - 16) LSB. Each bit k has 2^k unit sources with their own mismatch. The residual is the offset with the final code and without the half unit, as the channel sees it after done.

The inputs (model/calibration_inputs.toml) were generated by `python3 -m subpix.model_bench calibration-inputs` from the sign-off run folder of the CI run of commit 5c8a51d. That run had the first cut's stacked Krummenacher pair and predates the rework of the front end, so the figures of this section no longer hold for the design as it stands. They come from transistor runs as follows.

| input | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|
| offset before trim, mean (e-) | 16.7 | 18.0 | 10.4 | trim bench, offset_before_e of the 20 (tt) and 10 (extremes) mismatch samples |
| offset before trim, sigma (e-) | 46.9 | 57.2 | 35.7 | the same samples |
| DAC LSB (e-) | 27.0 | 31.3 | 22.0 | (offset_before_e - residual_e) / (16 - trim_code) of each sample off mid-scale, averaged |
| unit mismatch (relative) | 0.110 | 0.069 | 0.057 | spread of those per-sample LSBs, scaled by the root of the codes moved |
| read noise (e- rms) | 60.7 | 59.0 | 63.9 | noise bench, enc_e, a .noise estimate of the schematic CSA and shaper at 100 pA |

The read noise is the ENC, since the discriminator compares shp_out with agnd and the ENC is the output noise over the peak gain. Reads 1.5 us apart are taken as independent, which the 1 us shaping makes nearly true. The unit mismatch is an estimate from few samples, whose LSB estimates also carry the spread of the gain.

| corner | read noise (e- rms) | reads | residual mean (e-) | residual sigma (e-) | worst (e-) | beyond 60 e- (%) |
|---|---|---|---|---|---|---|
| fast_hot | 0.0 | 1 | -0.3 | 6.9 | -32 | 0.00 |
| fast_hot | 63.9 | 1 | -0.3 | 47.0 | -234 | 19.59 |
| fast_hot | 63.9 | 9 | -0.2 | 22.7 | -99 | 0.97 |
| slow_cold | 0.0 | 1 | -0.6 | 10.0 | -48 | 0.00 |
| slow_cold | 59.0 | 1 | -0.3 | 47.4 | -211 | 20.02 |
| slow_cold | 59.0 | 9 | -0.4 | 23.6 | -105 | 1.37 |
| tt | 0.0 | 1 | -1.4 | 9.9 | -65 | 0.02 |
| tt | 60.7 | 1 | -0.6 | 47.4 | +213 | 20.08 |
| tt | 60.7 | 9 | -0.7 | 23.6 | -104 | 1.24 |

Without noise the model gives a residual spread of 6.9 to 10.0 e- rms, close to that of the transistor trim bench, whose transients are noiseless (7.1, 11.9 and 5.8 e- rms over its 20, 10 and 10 samples at tt, slow_cold and fast_hot). With the read noise of the noise bench, one read a decision leaves about 20% of pixels outside the specification's 60 e- at every corner, and nine reads about 1%. The transistor trim bench, which is noiseless, cannot show this.

## What the model leaves out

The model is linear apart from the return. It holds no compression, slewing or swing limit, so it cannot stand in for the transistors near the top of a range or for a fault there. It has no leakage and no leakage compensation loop, so the slow ringing of that loop is not in it, and no noise. The peaking select enters only through the fitted tau of the corner's run.
