# Peaking time at the crossings of the specification's ranges

## Seen
The first cut peaked at 1.484 us (fine) and 1.433 us (coarse) with ff transistors at 1.98 V and 85 C and high R and C, and at 0.839 us (fine) and 0.766 us (coarse) with ss transistors at 1.62 V and -40 C and low R and C. The window is 0.8 to 1.4 us.

## Cause
Schematic pulse runs of the first cut at single corners split the spread as follows.

| source | effect on the peaking time |
|---|---|
| high-po sheet resistance and MIM capacitance, high against low corner | factor 1.67 on R1 C1 and R2 C2 |
| high-po temperature coefficient (0.51e-3/K), -40 to 85 C | about +5% |
| shaper amplifier, its gain-bandwidth falls with temperature because the pair runs in weak inversion from a fixed current | about +6% from -40 to 85 C at tt |
| poly width bias of the transistor corner on the 0.35 um resistors | about +-3.7% on R, high with ff |
| CSA rise time and follower output resistance | about 1% over temperature |

The 1.92 to 1 spread is wider than the 1.75 to 1 window. Halving the Miller capacitor of the shaper amplifier cut its share of the temperature effect from 6% to 4%, but the shaper loop margin fell to 49 degrees at slow_cold, 18 degrees with the lvt pair. That change was not kept.

## Fix
The shaper has a peaking select of two static pins, set once per die at production test. peak_long joins a further 24% of C1 and C2 through switches at the amplifier's virtual ground, and peak_short cuts 18% of them. The gain R2/(e R1) does not change. The test takes a fine-range pulse at 27 C and 1.8 V with both pins low, sets peak_long if it peaks before 0.97 us and peak_short if it peaks after 1.25 us. The pulse, noise and linearity benches repeat this test at every corner before they measure, and the loop bench holds the shaper margin at every select.
