# Baseline holder noise in the shaping band

## Seen
With hold on 0.6 pF (3040cdb), the noise bench gave an ENC of 70.9 e- at fast_hot (limit 70) and 67.6 e- at tt. The same bench with the xm2 gate on agnd in place of hold, in a scratch copy of the tree, gave 65.6 e- at fast_hot, and with the shaper of ad14466 63.1 e- at tt.

## Cause
The loop crossed over at 10 to 12 kHz and still had a loop gain of about 0.3 near 170 kHz, where the shaper passes its signal. In that band the loop impresses the preamplifier's own noise on shp_out.

## Fix
hold is 1.5 pF, which lowers the loop gain in the band by 2.5 times. The same scratch run gave 67.0 e- at fast_hot (66.6 e- with 2 pF). The holder now raises the ENC by 1.4 e- at fast_hot over the run without it. The pole-zero copy adds the rest of the rise from the shaper of ad14466, because it removes the differentiation that the fast CSA return gave to the low-frequency noise.
