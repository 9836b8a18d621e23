# Noise bench under-counted the shot noise at the input

## Seen
The ENC printed by the noise bench rested on the kit's MOS noise model for every device that feeds the CSA input. Comparing each device's drain noise with the detector's 2qI at the same node (the diode generator of the bench) gave the model's share of full shot noise:

| device | current at 100 pA | tt | slow_cold | fast_hot | tt at 1 nA |
|---|---|---|---|---|---|
| xlc, compensation | leakage + Ikrum/2 | 0.68 | 0.40 | 0.84 | 0.43 |
| xkb, pair side on the input | Ikrum/2 | 0.21 | 0.25 | 0.26 | 0.21 |

Both are saturated in weak inversion, where the drain carries full shot noise.

## Cause
The BSIM noise model of the kit's 1.8 V devices gives a weak-inversion channel less than 2qI, and less as the current grows. ngspice's current sources are silent, so nothing else in the bench made up the difference.

## Fix
benches/noise.sp runs a first .noise at each leakage, reads the ratio at 158 kHz from the per-device spectra, and adds the missing current, (1 - k) I for each device, through a diode shot generator beside them at the input. Its dc is returned by a noiseless source, so the operating point is unchanged. On the design of ad14466 the ENC at 100 pA went from 61.5, 59.8 and 64.4 e- to 64.6, 65.3 and 66.2 e- (tt, slow_cold, fast_hot), and at 1 nA from 133.3 to 155.0 e- at tt (`signoff sim signoff/subpix.toml noise`, schematic, commit 2198545). The bench prints the model's share for xlc as xlc_model_shot_fraction.
