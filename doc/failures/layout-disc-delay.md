# Discriminator delay after extraction

## Seen
With the first drawing of the discriminator, the delay at 1 mV overdrive after 10 mV of the other sign (benches/disc.sp, trim DAC as schematic) rose from 139 ns on the schematic to 575 ns at tt on the extracted netlist. The limit is 200 ns.

## Cause
The recovery from the clamped first-stage swing is carried by gm times the overdrive, about 20 nA, so the delay scales with the capacitance of trim_node, the high-impedance first-stage output, and then with that of out2 and fold. Removing the extracted wiring capacitance of single nets from the tt netlist of the second drawing (305 ns) showed the share of each: trim_node and ped_node 50 to 90 ns, out2 and fold 80 to 160 ns, the clamp lift nodes below 10 ns. Nets that reached more than one channel ran on full-width tracks to metal 1 trunks at the right side of the cell, so trim_node carried about 50 fF of wiring with 12 fF of coupling to the lift nodes.

## Fix in the drawing
The trunks became metal 3 risers beside each net's own contacts, nets that do not overlap share a track level, the load mirror is split around the devices on trim_node with its ABBA order kept, the cascodes stand right above it in a flipped row, and the second stage sits under its mirror. The clamp current sources moved to the mirror row, on the gate they share. trim_node now carries 10.7 fF of wiring, ped_node 27 fF, out2 7.9 fF and fold 6.2 fF.

That drawing still missed both rows in a whole `signoff run signoff/disc.toml`: a delay of 222 ns (tt), 239 ns (slow_cold) and 251 ns (fast_hot), and a gain of 1955 at slow_cold. Its devices on trim_node come to about 15 fF, so the wiring added some 70%, and no further change of the drawing could close the rows.

## Fix in the schematic
Trials on copies of the extracted netlist, with the devices edited by hand, gave these delays:

| change | tt | fast_hot |
|---|---|---|
| none | 222 ns | 251 ns |
| second stage twice as wide | 212 ns | |
| tail 1.5 times, DAC unit 1.5 times | 165 ns | |
| clamp sources W = 1 um, L = 8 um, second stage twice as wide | | 201 ns |
| tail 1.5 times, DAC 1.5 times, second stage twice as wide, clamp sources W = 1 um, L = 6 um | 138 ns | 147 ns |

The last row set the schematic change:
- The tail has 14 units instead of 9 (3.5 uA), which raises gm to about 29 uS.
- The DAC unit current rises with it from 40 to 60 nA (ib_dac 0.6 uA), so the LSB at the discriminator input stays at 2.0 to 2.2 mV.
- The clamp sources are W = 1 um, L = 6 um at about 13 nA (see the note on the clamp current).
- The second stage is twice as wide, 0.6 uA a branch.

The first-stage gain falls to 24 to 26, while the total gain stays above 3,300 at every corner.

The whole `signoff run signoff/disc.toml` on the redrawn cell gives these extracted figures (schematic DAC at code 10000):

| corner | delay | gain | first-stage gain | LSB | block current |
|---|---|---|---|---|---|
| tt | 144.9 ns | 3378 | 25.3 | 2.11 mV | 5.26 uA |
| slow_cold | 143.8 ns | 3318 | 23.8 | 1.97 mV | 4.46 uA |
| fast_hot | 155.1 ns | 3431 | 26.3 | 2.23 mV | 5.61 uA |

The delay keeps 22% and the gain 66% of margin at the worst corner. At tt the block bench draws 1.9 uA more in the discriminator and 1.15 uA more in the DAC, and the channel bench (`signoff sim signoff/subpix.toml channel --corner tt`, extracted discriminator and DAC) gives 49.8 uW after calibration, with 5 of 5 pulses of 1,000 e- counted and 0 of 5 of 250 e-.
