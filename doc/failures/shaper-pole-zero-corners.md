# Pole-zero copy off its current at slow_cold

## Seen
The first pole-zero copy left an undershoot of 12% of the peak 8 us after a 1,000 e- pulse at slow_cold, against 2% at tt (scratch transient of the whole channel, schematic).

## Cause
Two effects. The regular-threshold pmos pair needs about 0.9 V of source-gate voltage, so with its gates at agnd the tail node rose to 1.47 V at tt and left the tail sources in triode at 1.62 V. And the tail units (w=0.42 l=8) were mirrored from the shaper's bias diode (w=2 l=1), whose ratio to them moved from 38 nA a unit at tt to 62 nA at slow_cold once the pair had headroom.

## Fix
The pair is pfet_01v8_lvt, which puts the tail at 0.93 V (tt) and 1.18 V (slow_cold). The tail units copy a local diode of four identical units fed from the nmos bias line through a device of the same length as its diode, so the ratio is a count. A unit then carries 47 nA at tt, 38 nA at slow_cold and 58 nA at fast_hot, and the undershoot at 10 us is 1.8% (tt) and 2.7% (slow_cold).
