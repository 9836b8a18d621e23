# CSA coarse-range margin after the input cascode

## Seen
After the cascode on the input device's drain was added, the loop bench at slow_cold gave a coarse-range CSA margin of 53.4 deg against 57.3 deg before, below the row's 55 deg. The crossover had moved from 15.8 to 17.8 MHz.

## Cause
The cascode takes the input device's drain off the fold node, which raises the loop gain near the crossover, and the coarse range, with its larger feedback factor, has the least margin.

## Fix
The load capacitor on the core output is 0.18 pF in place of 0.15 pF (w=9.5 um). The loop bench at slow_cold then gave 66.7 deg in the coarse range, and 70.9 deg once pcasc was filtered.
