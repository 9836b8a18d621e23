# Leakage compensation oscillates at 500 pA and above

## Seen
After the fast start was widened to 1 nA, `make startup-1na` (tt) still gave no answer to the gain pulse: after release csa_out swung between about 0.03 and 1.17 V with a period near 0.75 ms and a growing amplitude. A scratch transient of the same circuit from its operating point (supplies held, settle low, no ramp) with one 1,000 e- pulse at 0.2 ms gave the same growing oscillation at 1 nA and 2 nA, a slowly growing one at 500 pA, and a ringing that decays at 300 pA. The design before the fast start (commit 28e8a74) behaves the same at 1 nA, so the fault is older than the fast start. The noise bench, whose enc_1na figure comes from a .noise analysis about the operating point, cannot see it.

`make ring CORNER=...` (benches/ring.sp, schematic CSA, bias and shaper, extracted discriminator and DAC) repeats that test at 100 pA, 300 pA, 500 pA, 1 nA and 2 nA, each from its own operating point, and prints the peak-to-peak of csa_out 0.2 to 1.2 ms and 2 to 3 ms after the pulse and their ratio (above 1: a growing oscillation; 2 nA reaches the rails, which caps its ratio):

| leakage | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 pA | 0.0009 | 0.019 | 0.0007 |
| 300 pA | 0.12 | 0.70 | 0.00006 |
| 500 pA | 1.51 | 1.85 | 0.021 |
| 1 nA | 2.51 (411 to 1,034 mV) | 1.66 | 3.43 |
| 2 nA | 1.21 (rails) | 1.45 | 1.00 (rails) |

## Cause
The Krummenacher feedback is a proportional path (the pair's Ikrum/2 into the CSA input) and an integrating path (the pair's other half into Cg, whose voltage sets the compensation device). The integrating path's gain grows with the leakage, because the compensation device's transconductance is (Ileak + Ikrum/2)/nUt, while the proportional path stays at Ikrum/4nUt; the damping falls as 1/sqrt(Ileak). A two-pole estimate gives a damping of about 0.28 at 1 nA with Cg = 1 pF, Cf = 5 fF and Ikrum = 7 pA, and the simulated loop is worse than that, so some further lag acts near the loop's natural frequency (about 1.3 kHz). A likely source, not yet confirmed by simulation, is the common source node of the pair: at 7 pA its conductance is about 0.2 nS, so a few fF put its pole near 1e4 rad/s, where it delays the proportional half against the integrating half. Lowering Cg from 1.9 to 1 pF, done to speed the start-up at 100 pA, took damping away.

## Tried (scratch transients at tt from the operating point, one 1,000 e- pulse, before benches/ring.sp)
- Cg 2 pF: at the edge of oscillation at 1 nA, oscillating at 2 nA.
- Ikrum doubled (four tail units in series instead of eight): worse at 1 nA.
- Ikrum four times: oscillating at 1 nA and 2 nA with a shorter period.
- Cg 2 pF with Ikrum doubled: decays at 1 nA, oscillates at 2 nA.

## Fix
Not fixed. A fix changes the Krummenacher network (its damping against the start-up speed at 100 pA, the ballistic deficit and the parallel noise), and every row has then to be met again. signoff/pending lists the 1 nA start-up with this figure.
