# Count rate and recovery

The CSA returns each pulse through its Krummenacher pair (Ikrum 83 pA in the fine range) in about 5.3 us at tt. Two additions to the shaper keep the channel counting at a steady flux: a pole-zero that cancels the CSA's return, and a slow one-sided holder that keeps the baseline of shp_out at agnd. Both sit in cells/shaper.spice and leave its ports unchanged.

## Pole-zero

A copy of the Krummenacher pair, scaled by C1/Cf, compares r1end with agnd and sources gm (r1end - agnd) into inn. This adds a zero at gm/C1 to the input network, which cancels the CSA's return pole Cf/gm_krum while the shaping pole R1 C1 stays where it was. The copy is a weak-inversion pmos pair (xza, xzb, pfet_01v8_lvt) with an nmos mirror, and its tail is a count of identical units copied from a local diode, so its current follows iref as the Krummenacher current does. Both transconductances scale as current over nUt, so the zero follows the return over temperature, and both pairs saturate alike on a large hit.

| part | value |
|---|---|
| tail, nominal select | 2.5 units copied from a diode of eight, 18 nA a unit at tt (14.8 nA slow_cold, 21.9 nA fast_hot) |
| tail legs | 2 units with xc1, half a unit with xc1s (off with peak_short), 0.6 unit with xc1l (on with peak_long) |
| pair | 4/1 um each, transconductance 0.49 uS at tt (0.44 slow_cold, 0.55 fast_hot) |
| C1, C1s, C1l | 2.54, 0.56, 0.74 pF, 12% below the design without the pole-zero |

A fit of csa_out after one pulse gives a first-order return of 7.6 us behind a delay of 2.3 us at tt (8.2 and 2.4 us at slow_cold, 6.3 and 2.3 us at fast_hot), because the pair runs at picoamps, so a first-order zero cannot cancel it exactly. The copy's strength is a compromise between small and large pulses. A stronger copy cancels more of the delayed return of a 1,000 e- pulse, but once both pairs saturate it outweighs the CSA's return and holds shp_out toward the threshold while csa_out slews back from a large hit. With eight diode units, 8% of the peak of a 1,000 e- pulse remains 5 us after it on the side of the pulse and 2.6% the other way 8 to 10 us after it at tt.

A pulse still carries the same area, and the copy couples the shaper to the CSA at DC with a gain of gm R2, about 2. The leakage compensation returns the mean signal current as if it were leakage, so the mean of csa_out stays at agnd and, without the holder, the baseline between pulses would sit the rate times the pulse area away from rest.

## Baseline holder

The holder drives the reference of the shaper's first stage (hold, the gate of xm2) from a 1.5 pF capacitor to agnd. A preamplifier (pmos lvt pair with an nmos lvt mirror) compares shp_out with agnd, and its output drives xbe, whose sink from hold grows exponentially while shp_out sits above agnd and vanishes during a pulse. A constant source xbps, copied from xbe at balance (70 pA at tt), pulls hold back during pulses, so a pulse of duty d moves the baseline by about d nUt / ((1 - d) A) only, A being the gain of the preamplifier. The sink is capped by xbl near 3 nA at tt, which slews hold at 2 mV/us when csa_out undershoots after a large hit.

| figure (schematic, .ac of the whole channel with the loop broken at the gate of xm2, d4f3f67) | tt | slow_cold | fast_hot |
|---|---|---|---|
| crossover | 3.9 kHz | 3.3 kHz | 4.7 kHz |
| phase margin | 94 deg | 95 deg | 93 deg |
| gain margin, at 167 to 190 kHz | 17.9 dB | 18.1 dB | 18.5 dB |

The capacitor is as large as it is for noise. With 0.6 pF the loop still had a gain of about 0.3 in the shaping band and raised the ENC at fast_hot to 70.9 e- (doc/failures/shaper-holder-noise.md).

The preamplifier's offset (about 2 mV sigma, an estimate from the area of its pair, not simulated) moves shp_out at rest, and the calibration trims it with the discriminator's own offset. The benches are noiseless. With the shaper's noise at the holder's input, the sink's exponential will act on the noise peaks above the baseline, which lowers the resting baseline by a fraction of the noise; this is static at a given leakage and is trimmed, but it has not been simulated.

## Benches

The benches rate, rate_sweep and recovery are command benches (subpix/rate_bench.py) on the whole channel at a fixed trim code of 10000, with cal and settle low and the peaking select that the production test of the same die picks. A first transient measures the injection capacitor, a second one the gain of one 1,000 e- pulse, and vth is set 500 e- toward the pulse from that gain. Each case then runs from the operating point, with its staircase of 1,000 e- steps (20 ns edges) through the common injection capacitor. Every rising edge of disc_out counts.

| case | train | judged |
|---|---|---|
| rest_100k | 100 Poisson pulses at 100 kcps from rest (seed 1) | every edge over the 100 pulses |
| steady_100k | 1 ms of the same beam, then 100 pulses (seed 2) | edges and baseline over the 100 pulses |
| steady_50k, steady_200k (bench rate_sweep, tt only) | as steady_100k with 50 and 200 pulses (seeds 3, 4) | reported |
| hit_3000, hit_30000 | one hit at 20 us, then 1,000 e- pulses 10 us apart, five runs offset by 2 us | delay of the first pulse from which every later pulse counts |

The baseline is the mean of shp_out over the 300 ns before each judged pulse that follows 10 us without one, less its mean over the 10 us before the beam, divided by the gain. A positive baseline lies away from the threshold. A pulse of the recovery bench counts if disc_out rises within 4 us of it, and a hit after which the last pulse does not count fails the bench.

## Results

Schematic CSA, shaper and bias with the extracted discriminator and DAC. The design figures are from signoff sim of each bench on d4f3f67. The figures before the change are from ad14466 at tt (CSA with Ikrum/2 of 3.5 pA, shaper without pole-zero or holder); the 50 and 200 kcps figures of ad14466 come from one deck that ran all four trains.

| row (limit) | before, ad14466, tt | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| counted, beam switched on (at least 70%) | 20% (csa_out railed) | 75% | 76% | 75% |
| counted, steady 100 kcps (at least 70%) | 0% (csa_out railed) | 72% | 72% | 72% |
| baseline, steady 100 kcps (within 50 e-) | no figure, railed | -6.1 e- | -15.2 e- | -15.6 e- |
| counted / baseline, steady 50 kcps (reported) | 92% / +106 e- | 84% / -1.4 e- | | |
| counted / baseline, steady 200 kcps (reported) | 0%, railed | 57.5% / -18.3 e- | | |
| counting again after 3,000 e- (at most 10 us) | 4 us | 6 us | 6 us | 6 us |
| counting again after 30,000 e- (at most 100 us) | not within 200 us | 50 us | 68 us | 22 us |
| csa_out swing from rest, beam switched on (printed) | 629 mV | 119 mV | 96 mV | 145 mV |

CPU time of one corner (signoff sim, one thread): rate 300 to 314 s (fast_hot 310 s), recovery 212 to 234 s, rate_sweep 433 s at tt. The rows of rate and recovery stand at every corner.

The other rows that the shaper touches were run on the same commit: peaking fine / coarse 1.112 / 1.053 us (tt, no select), 1.070 / 1.007 us (slow_cold, peak_short), 1.144 / 1.081 us (fast_hot, peak_long); ENC 63.6, 59.1 and 67.0 e- at tt, slow_cold and fast_hot. On the same commit at tt, pm_shaper is 86.7 deg, the fine INL 0.18% FS, and the channel bench counts 5 of 5 and 0 of 5 with 54.0 uW. The loop and linearity rows at slow_cold and fast_hot ran on 3040cdb, whose circuit differs only in the holder's capacitor (0.6 pF): pm_shaper 96.1 and 82.4 deg, INL fine 0.15 and 0.47% FS.

After the merge of the CSA's follower sink and bias lines (d17108d), the same benches gave at tt: counted 75% and 72%, baseline -6.5 e-, counting again 6 us and 50 us after the hits, peaking 1.105 / 1.049 us, and ENC 66.2 e- at fast_hot. The other corners were not run again on that commit.
