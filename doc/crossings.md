# Crossings of the specification's ranges

The three sign-off corners pair slow transistors with high R and C at low supply and cold, and fast transistors with low R and C at high supply and hot. A die can also combine them the other way. The pulse and loop benches are therefore run at six crossings of supply (1.62 to 1.98 V), temperature (-40 to 85 C), transistor corner and passive corner. The start-up bench belongs to the same set.

| crossing | transistors | supply | temperature | R and C |
|---|---|---|---|---|
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold | ss | 1.62 V | -40 C | high |
| tt_hot_low_supply | tt | 1.62 V | 85 C | typical |
| tt_cold_high_supply | tt | 1.98 V | -40 C | typical |

## Peaking select

The spread of the peaking time over these crossings is wider than the 0.8 to 1.4 us window, so the shaper has a peaking select that is set once per die at production test. Two static pins switch capacitor segments of C1 and C2 at the shaper amplifier's virtual ground, so the gain does not change.

| peak_long | peak_short | C1 and C2 | select |
|---|---|---|---|
| 0 | 0 | nominal (3.5 pF and 0.52 pF) | 0 |
| 1 | 0 | 24% more | 1 |
| 0 | 1 | 18% less | -1 |

The test applies a 1,000 e- fine-range pulse at 27 C and 1.8 V with both pins low. A die whose pulse peaks before 0.97 us gets peak_long, one that peaks after 1.25 us gets peak_short, and the code is kept for the life of the die. The thresholds come from the window. A die must peak at least at 0.95 us at test, because its coarse range peaks about 7% earlier than its fine range and cold takes a further 5%. It must peak at most at 1.28 us, because heat adds 5%.

The pulse, noise and linearity benches repeat this test inside the deck at every corner (benches/peaking_test.inc holds the pins and the test conditions), and then measure with the chosen code. The pulse bench prints the test figure (pulse.tpeak_test_us) and the code (pulse.peaking_select). The loop bench measures the shaper margin at all three codes and prints the smallest. The channel, trim and start-up benches tie both pins low.

## Results

Schematic runs of the pulse and loop benches by `make crossings CROSSING_BENCHES="pulse loop" JOBS=3` on this checkout, with the fast start in the CSA and the discriminator and trim DAC as schematics.

| crossing | select | fine (us) | coarse (us) | test (us) | CSA fine / coarse margin (deg) | shaper margin, worst code (deg) |
|---|---|---|---|---|---|---|
| ff_hot_high_rc | -1 | 1.255 | 1.204 | 1.412 | 86.4 / 66.9 | 97.3 |
| ss_cold_low_rc | 1 | 0.969 | 0.896 | 0.851 | 89.7 / 58.2 | 82.1 |
| ff_hot_low_supply | 1 | 1.140 | 1.069 | 0.907 | 88.8 / 66.1 | 82.9 |
| slow_cold | -1 | 1.073 | 1.018 | 1.321 | 87.2 / 56.5 | 96.5 |
| tt_hot_low_supply | 0 | 1.173 | 1.113 | 1.105 | 87.1 / 64.8 | 88.3 |
| tt_cold_high_supply | 0 | 1.046 | 0.988 | 1.105 | 88.2 / 67.8 | 91.9 |

Every peaking time lies in the 0.8 to 1.4 us window and every phase margin is above 55 degrees. Before the select the first cut peaked at 1.484 and 1.433 us at ff_hot_high_rc and at 0.839 and 0.766 us at ss_cold_low_rc (fine and coarse). The two mended crossings are kept as rows of signoff/crossings.toml, which CI runs. These pulse and loop runs predate the widened fast start (a 2 uA tail while settle is high and a skewed pair in the CSA); the fast start is idle in both benches, and they were not run again.

Schematic runs of the start-up bench (100 pA, product sequencer, supply ramp) by `make crossings CROSSING_BENCHES=startup JOBS=6`, with the widened fast start and the discriminator and trim DAC extracted. The peaking select is 0 in this bench.

| crossing | settle margin (us) | csa_out last outside its band (us) | shaper gain (uV/e-) | CSA gain (uV/e-) |
|---|---|---|---|---|
| ff_hot_high_rc | 1,055.3 | 3,477.7 | 61.37 | 25.57 |
| ss_cold_low_rc | 417.5 | 4,115.6 | 94.15 | 38.74 |
| ff_hot_low_supply | 1,582.3 | 2,950.7 | 96.58 | 40.85 |
| slow_cold | 1,110.6 | 3,422.5 | 60.97 | 25.25 |
| tt_hot_low_supply | 1,343.6 | 3,189.4 | 76.32 | 32.05 |
| tt_cold_high_supply | 1,330.8 | 3,202.3 | 76.82 | 31.94 |

The first trim decision comes at 4,533.1 us in every run, so the row startup (at least 0) holds at all six crossings. The smallest margin is 417 us, at ss_cold_low_rc, where csa_out came into its band last (4,115.6 us); its cause was not analysed.

## Leakage compensation and start-up after the Krummenacher fix

The compensation loop was redesigned after the runs above (doc/failures/frontend-krummenacher-oscillation.md). The loop bench was then run at the six crossings with `signoff sim build/crossings/crossings.toml loop --corner ... -j 6` (schematic bias, CSA and shaper, extracted discriminator and DAC, damping capacitor of 6 fF), and its four compensation margins (degrees) are:

| crossing | fine, 100 pA | fine, 1 nA | coarse, 100 pA | coarse, 1 nA |
|---|---|---|---|---|
| ff_hot_high_rc | 73.5 | 68.8 | 62.1 | 74.7 |
| ss_cold_low_rc | 62.1 | 59.6 | 62.1 | 78.5 |
| ff_hot_low_supply | 69.4 | 62.6 | 60.6 | 72.0 |
| slow_cold | 68.3 | 68.0 | 63.7 | 80.7 |
| tt_hot_low_supply | 70.2 | 64.9 | 60.5 | 73.9 |
| tt_cold_high_supply | 67.4 | 64.1 | 63.0 | 77.6 |

With the first value of the damping capacitor, 4 fF, the fine range at 1 nA had 53.4 degrees at ss_cold_low_rc, below the 55 of rows pm_krummenacher_*, which is why it is 6 fF. The start-up bench at the six crossings (`make crossings CROSSING_BENCHES="loop startup" JOBS=3`, 4 fF, select pins grounded) met the row startup at all six, from 456.0 us (ff_hot_high_rc) to 1,373.3 us (ss_cold_low_rc). With 6 fF and the select of the production test (`make crossings CROSSING_BENCHES=startup JOBS=3` on commit af8f042) it met the row at five crossings: 1,273.5 us (ss_cold_low_rc), 1,111.5 us (ff_hot_low_supply), 456.5 us (slow_cold), 773.2 us (tt_hot_low_supply) and 871.0 us (tt_cold_high_supply). At ff_hot_high_rc the co-simulation stopped at the first clock edge after the reset release and gave no figure (doc/failures/bench-cosim-time-reversal.md, signoff/pending).

## Where the spread comes from

Single-corner pulse runs of the first cut give these shares of the peaking spread.

| source | effect |
|---|---|
| high-po sheet resistance and MIM capacitance, high against low | factor 1.67 on both time constants |
| high-po temperature coefficient, -40 to 85 C | about +5% |
| shaper amplifier gain-bandwidth, set by a weak-inversion pair on a fixed current | about +6% from -40 to 85 C |
| poly width bias of the transistor corner on the 0.35 um wide resistors | about +-3.7%, high with ff |
| CSA rise time and follower output resistance | about 1% |
