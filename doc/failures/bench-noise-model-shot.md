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
benches/noise.sp runs a first .noise at each leakage, reads the ratio at 158 kHz from the per-device spectra, and adds the missing current, (1 - k) I for each device, through a diode shot generator beside them at the input. Its dc is returned by a noiseless source, so the operating point is unchanged. The sign-off run of af8f042 gave 61.5, 59.8 and 64.4 e- at 100 pA (tt, slow_cold, fast_hot) and 133.1 e- at 1 nA (tt). The same circuit with the added shot noise and gmin 1e-15 gives 64.6, 65.3 and 66.2 e-, and 155.0 e- at 1 nA (`signoff sim signoff/subpix.toml noise` at each corner, schematic, commit 2198545); at tt the same run without the added part gave 61.5 e-. The bench prints the model's share for xlc as xlc_model_shot_fraction.
