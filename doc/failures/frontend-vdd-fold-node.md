# vdd reaching the CSA input through the fold node

## Seen
A scratch transient of the channel from its operating point (tt, schematic, 100 pA) with a 10 mV step of 100 ns on vdd moved shp_out by 31.8 mV, 379 e- at the gain that a 1,000 e- pulse in the same run gave.

## Cause
pcasc comes from a pmos diode on vdd, so the fold node follows vdd, and the input device's drain, on the fold node, couples the step into the input through its overlap capacitance.

## Fix
A cascode (xinc, nmos, gate on ncasc) holds the input device's drain against vss, so the fold node may follow vdd. xrp has its body on vdd in place of vddd. The same deck, with the peaking select of the production test at each corner, gave 47.1 e- (tt), 43.0 e- (slow_cold) and 47.2 e- (fast_hot) for the design of commit 340a926, and 1.5 e- for 10 mV on vddd at tt. The rest comes mostly from the drain junctions of xlc and xrp on fb, whose n-wells are on vdd: an xlc of w=0.42 um took about 9 e- off at tt, but moved the fast start's balance and was not kept.
