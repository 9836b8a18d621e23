# Leakage compensation oscillated at 500 pA and above

## Seen
After the fast start was widened to 1 nA, `make startup-1na` (tt) still gave no answer to the gain pulse: after release csa_out swung between about 0.03 and 1.17 V with a period near 0.75 ms and a growing amplitude. A scratch transient of the same circuit from its operating point (supplies held, settle low, no ramp) with one 1,000 e- pulse gave the same growing oscillation at 1 nA and 2 nA, a slowly growing one at 500 pA, and a ringing that decays at 300 pA. The design before the fast start (commit 28e8a74) behaves the same at 1 nA. The noise bench, whose enc_1na figure comes from a .noise analysis about the operating point, cannot see it.

`make ring CORNER=...` (benches/ring.sp) repeats that test at 100 pA, 300 pA, 500 pA, 1 nA and 2 nA, each from its own operating point, and prints the ratio of the peak-to-peak of csa_out 2 to 3 ms after the pulse to that 0.2 to 1.2 ms after it (above 1: a growing oscillation; 2 nA reached the rails, which caps its ratio). For the design of commit 5c8a51d:

| leakage | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 pA | 0.0009 | 0.019 | 0.0007 |
| 300 pA | 0.12 | 0.70 | 0.00006 |
| 500 pA | 1.51 | 1.85 | 0.021 |
| 1 nA | 2.51 | 1.66 | 3.43 |
| 2 nA | 1.21 (rails) | 1.45 | 1.00 (rails) |

## Cause
The compensation is a PI loop around the CSA. The pair's Ikrum/2 into the CSA input is the proportional path, and its other half into Cg, whose voltage sets the compensation device, is the integrating path. Two faults added up:

- The proportional gain stays at Ikrum/4nUt while the integrating gain grows with the compensation device's transconductance, (Ileak + Ikrum/2)/nUt, so the damping falls as the square root of the leakage. In the coarse range, with ten times the Cf, it is a third of the fine range's.
- Each half of the pair was two 15 um devices in series. The pair's nodes are moved by picoamps, so a few femtofarads on them delay the proportional current near the loop crossover, and since their poles scale with Ikrum just as the crossover does, a larger Ikrum did not help. In loop-gain runs with a voltage injection at the pair's gates (tt, 100 pA, fine range), one 15 um device in place of the two raised the margin from 33 to 50 degrees, and one 4 um device to 67 degrees.

The loop gain of that design at tt gave phase margins of 56 degrees at 0 pA, 33 at 100 pA, 10 at 300 pA, -21 at 1 nA and -38 at 2 nA in the fine range, and 28 at 100 pA and 1 at 1 nA in the coarse range.

## Tried (scratch transients at tt from the operating point, one 1,000 e- pulse)
- Cg 2 pF: at the edge of oscillation at 1 nA, oscillating at 2 nA.
- Ikrum doubled (four tail units in series instead of eight): worse at 1 nA.
- Ikrum four times: oscillating at 1 nA and 2 nA with a shorter period.
- Cg 2 pF with Ikrum doubled: decays at 1 nA, oscillates at 2 nA.

## Fix
- Each half of the pair is one device, w = 0.42 um, l = 8 um. That is short enough for its lag and long enough to keep the tail 0.15 V below fb at fast_hot.
- A 6 fF capacitor runs from kfo to ikrum_half. kfo is the fast pair's diode node, whose tail stays on at 120 nA after settle, so it follows csa_out inverted at about unit gain. The compensation device turns the step into a proportional current that grows with the leakage as the integrating gain does.
- In the coarse range a further 16 fF is switched from vdd to kfo on the plate away from ikrum_half, so no switch junction leaks into that node.
- The CSA has a krum_in pin, which the channel ties to csa_out, so benches/loop.sp can break the loop there. It prints the margin in both ranges at 100 pA and 1 nA. Rows pm_krummenacher_* hold it to 55 degrees, as the CSA loop is held.

Scratch loop-gain runs with a 4 fF capacitor at tt, slow_cold and fast_hot (ss and ff models, no R and C corner), from 0 to 2 nA, gave margins of 58.7 degrees or more in both ranges, and the ring bench decayed at every leakage and corner. The loop bench at the six crossings then gave 53.4 degrees in the fine range at 1 nA at ss_cold_low_rc (ss, -40 C, 1.62 V, low R and C), below the rows' 55. With 6 fF the crossings give 59.6 degrees or more (doc/crossings.md), and that case is a row of signoff/crossings.toml. The whole sign-off run of commit af8f042 gave 60.7 to 80.7 degrees at the three corners, and the ring bench at tt gave decay ratios of 0.035 at 100 pA and below 0.001 from 300 pA up.
