# Noise of the larger Krummenacher current

## Seen
With Ikrum/2 at 67 pA and the input device unchanged, a scratch .noise of the channel (fine range, 100 pA, tt, schematic, per-device summary) gave an ENC of 76.5 e- with the kit model alone, above the specification's 70 e-. The largest contributors were the input device (37.5 e-), xkb (36.5 e-), xlc (32.7 e-), the Krummenacher tail xkn3 (18.1 e-) and xka (13.0 e-). Pair geometries from w=0.42, l=4 um to w=2, l=8 um moved the total by less than 2 e-.

## Cause
Every device that carries a standing current into the CSA input adds its shot noise there. xlc carries the leakage plus Ikrum/2, and xkb sinks Ikrum/2, so the parallel noise grows with Ikrum, and the return time constant falls only as fast as the noise rises. The kit model gives xkb about 1.8 times 2qI, and xlc 0.37 (slow_cold) to 0.80 (fast_hot) of it.

## Fix
- The input device is an nfet_01v8_lvt of the same size, whose 1/f noise brought its contribution from 37.5 to 14.3 e-.
- Ikrum/2 is 42 pA fine and 420 pA coarse at tt, in place of 67 and 670 pA.
- The ncasc line runs at three times its current with wider diodes, because it now also holds the input device's drain, and the pcasc and fold sinks are longer for their 1/f noise.

The noise bench of commit 7f08329 with the follower at six units (`signoff sim signoff/subpix.toml noise`, schematic, kit model alone) then gave 62.2 (tt), 57.0 (slow_cold) and 65.7 e- (fast_hot). The scratch .noise with the same peaking selects agrees within 0.2 e- and, with xlc at full shot noise estimated from the detector's contribution scaled by xlc's current, gives 66.3, 64.4 and 67.8 e-. A 2 pF capacitor from pcasc to vdd took another 0.5 e- off at slow_cold, but was removed because it stopped the co-simulation of the start-up bench at fast_hot. A fold sink of four bias units at l=4 um raised its current by 30% and the total, and three units at l=4 um were kept.
