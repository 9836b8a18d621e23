# Logic drivers returned to the analog ground

## Seen
With the channel's vss pin stepped by 10 mV in 100 ns against the bench ground that holds the detector, agnd and vth (a copy of benches/supply.sp, commit ad14466, tt, schematic CSA and shaper with the extracted discriminator and DAC), csa_out rose from 0.5996 V to 0.8470 V and shp_out went to its rail. That is about 770 e- for each millivolt, more than the 500 e- threshold of every pixel.

## Cause
vss was at once the reference of the CSA input device and the return of every switch driver, of the DAC bit drivers and of the discriminator's cal and output inverters. Any current that the logic switches into vss moves the ground that the input charge is measured against.

## Fix
Every block with drivers (bias, csa, shaper, disc and trim_dac) and the channel have a vssd pin, and the nmos of every driver and inverter has its source on vssd. Their bodies stay on vss, because the p-substrate is one node. vss carries the analog only and is meant to join the sensor's return at one point. The DAC dump switches stay on vss, since the sum of the unit currents into vss does not depend on the code. Every bench has its own vssd source at 0 V, and layout/draw.py draws the new net in both drawn blocks.

The supply bench (benches/supply.sp) steps vssd by 10 mV at rest and divides the largest move of shp_out by the gain of the same run. On commit 3833b48, with the schematic CSA and shaper and the extracted discriminator and DAC (`signoff sim signoff/subpix.toml supply` at each corner), it gives:

| corner | vssd | vddd | vdd |
|---|---|---|---|
| tt | 7.3 e- | 13.5 e- | 386.3 e- |
| slow_cold | 7.2 e- | 14.7 e- | 369.5 e- |
| fast_hot | 7.7 e- | 12.3 e- | 397.6 e- |

The vdd row misses its limit of 50 e- through pcasc, which is listed in signoff/pending.
