# Start-up at zero leakage

## Seen
The start-up bench at tt with the detector leakage at 0 (`-D startup_leakage=0n`, commit c1ae105) printed -53.68 us. csa_out rested 47.3 mV below its settled level during the settle phase and was still 1.22 mV (35 e-) below it at the first trim decision.

## Cause
After settle falls, only Ikrum/2 moves ikrum_half at zero leakage, so the offset left by the fast start decays with Cg nUt / (Ikrum/2), about 0.86 ms with Cg at 1 pF.

## Fix
Cg is 0.6 pF, and the damping capacitor xcd is 10 fF in place of 6 fF to keep the compensation margin at 1 nA (61.9 deg at fast_hot). The same run on commit 7f08329 met the row with 448.1 us, and on commit 340a926 with 449.2 us.
