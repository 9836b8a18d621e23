# Wide devices in the coarse Krummenacher units

## Seen
The operating point of the channel in the coarse range at tt put csa_out 98 mV below agnd. The coarse tail (one nmos, w=9 um, l=4 um) carried 1.55 nA, while the coarse Ikrum/2 source (one pmos, w=9 um, l=4 um) carried 72 pA, about one unit's current.

## Cause
Against the w=1 um units of the bias, a wide nmos gives more current than its width and a wide pmos far less, because their thresholds move with width. The pair then had to unbalance by about 100 mV to share the tail.

## Fix
Both are nine separate w=1 um, l=4 um units. In the coarse range at tt the pair now carries 418 and 398 pA, and csa_out sits 0.3 mV below agnd.
