# Slow return of the CSA

## Seen
A scratch transient of the channel of commit ad14466 from its operating point (tt, schematic, 100 pA) with one pulse put csa_out back to half its height 68.7 us after a 1,000 e- pulse in the fine range (time constant 50.8 us fitted between 50% and 10%), and after a 10,000 e- pulse in the coarse range csa_out had not fallen to half of its height 290 us later. A 3,000 e- pulse in the fine range left csa_out more than 16 mV (about 500 e-) above its level for 141.5 us.

## Cause
The CSA returns at Ikrum/2, 2.9 pA at tt, from a tail of 5.7 pA, and the coarse range has the same current for ten times the Cf.

## Fix
Ikrum/2 is 42 pA in the fine range and ten times that in the coarse range, where nine more tail units and nine more Ikrum/2 units are switched in. The same deck on commit 340a926 gives time constants of 4.9 us (fine, 1,000 e-) and 6.0 us (coarse, 10,000 e-), and after 3,000 e- in the fine range csa_out is within 16 mV of its level after 13.8 us. Ikrum/2 stays below the 50 pA first planned because the pair and the compensation device set the noise (frontend-krummenacher-noise.md). After 30,000 e- in the fine range csa_out rails, is within 16 mV of its level after 230 us and undershoots by 36.6 mV, because ikrum_half winds up while the pair is steered to one side. Both stay open.
