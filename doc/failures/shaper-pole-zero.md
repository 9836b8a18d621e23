# Shaper undershoot after the faster CSA return

## Seen
With the Krummenacher current of 134 pA (merge 1113991) the CSA returns with a time constant of about 3.3 us, and the shaper, unchanged, followed each 1,000 e- pulse with an undershoot of 28% of its peak at tt (29% at slow_cold). The run was a scratch transient of the whole channel (one 1,000 e- pulse from the operating point, schematic, tt and slow_cold), not a bench of the sign-off.

## Cause
C1 differentiates the CSA output. A return of a few microseconds is no longer a step to the shaper, so the pulse is followed by the return's own decay with the opposite sign.

## Fix
A pole-zero cancels the return in the shaper. A kit resistor across C1 could not follow the return, because the return's time constant tracks nUt and the Krummenacher current, not the resistor corner, and the same scratch deck gave 3.34 us at tt and 3.68 us at slow_cold where the passive corners move R x C by about 20% the other way. The pole-zero is therefore a transconductor that copies the Krummenacher pair: a weak-inversion pmos pair compares r1end with agnd and sources gm (r1end - agnd) into inn, which puts a zero at gm/C1. Its tail is fed from iref and follows the peaking select like C1. Because both pairs saturate alike, large hits are cancelled too, which the resistor could not do. The undershoot at 10 us after a 1,000 e- pulse is now 1.8% at tt and 2.7% at slow_cold.

The Krummenacher return is not a single pole: a fit of csa_out after one pulse gives a first-order return of 5.2 us behind a delay of 1.6 us, because the pair runs at picoamps. A first-order zero therefore leaves 13% of the peak at 5 us in the direction of the pulse at tt. A low-pass of 1 to 2 us in front of the copy's input was tried and left a longer tail, so it was not kept.

C1 and its select capacitors are 12% smaller than before, so that the peaking time and the gain stay close to the design without the pole-zero (pulse bench on 7226cb8: 1.159 / 1.099 us fine / coarse at tt, 95 uV/e- fine).

The copy's current is set by a count of units and does not follow a change of the Krummenacher current in the design. When that current went from 134 pA to 83 pA (merge d19d451, return 5.3 us at tt), the same copy left 26% of the peak at 5 us, and its diode went from four units to six (38e2f93).

With six units the copy was tuned to cancel the delayed return on small pulses, which made it about 1.5 times stronger than the Krummenacher pair once both saturate. After a 30,000 e- hit its saturated current held shp_out 500 to 1,000 e- toward the threshold while csa_out slewed back, and the recovery bench on 38e2f93 counted again only 114 us after the hit at tt and slow_cold (84 us at fast_hot, limit 100 us). With eight units (7d1d7ba) the copy matches the pair's saturated return more closely at the price of a small undershoot (2.6% of the peak 8 to 10 us after a 1,000 e- pulse at tt).
