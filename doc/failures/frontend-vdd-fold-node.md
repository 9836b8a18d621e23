# vdd reaching the CSA input through the fold node

## Seen
A scratch transient of the channel from its operating point (tt, schematic, 100 pA) with a 10 mV step of 100 ns on vdd moved shp_out by 31.8 mV, 379 e- at the gain that a 1,000 e- pulse in the same run gave.

## Cause
pcasc comes from a pmos diode on vdd, so the fold node follows vdd, and the input device's drain, on the fold node, couples the step into the input through its overlap capacitance.

## Fix
A cascode (xinc, nmos, gate on ncasc) holds the input device's drain against vss, so the fold node may follow vdd. xrp has its body on vdd in place of vddd. The same deck, with the peaking select of the production test at each corner, gave 47.1 e- (tt), 43.0 e- (slow_cold) and 47.2 e- (fast_hot) for the design of commit 340a926, and 1.5 e- for 10 mV on vddd at tt. The rest comes mostly from the drain junctions of xlc and xrp on fb, whose n-wells are on vdd: an xlc of w=0.42 um took about 9 e- off at tt, but moved the fast start's balance and was not kept.

With the shaper's pole-zero copy and holder merged, the sign-off run of commit dac78b8 gave 50.4 e- at tt for the vdd step (47.2 at slow_cold, 49.4 at fast_hot), over the row's 50 e-, because the shaper now passes more of the slow part of the step. The range switch was then made an nmos alone (xrn): fb sits at agnd, where the nmos has a volt of gate drive at every corner, and the range is static, so the pmos half of the transmission gate did nothing but couple its well into the input. The supply bench at tt then gave 38.6 e- for vdd and 0.7 e- for vddd, and the loop, pulse and linearity rows at slow_cold did not move by more than 0.05 deg, 0.2 ns and 0.001% FS (`signoff sim`, schematic, on dac78b8 with xrp removed).
