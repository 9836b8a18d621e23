# Fast Krummenacher pair winds up the CSA input

## Seen
With settle held high for 1 to 2 ms after a 10 us supply ramp at tt (100 pA, scratch transient of the channel with settle from a source, no sequencer), csa_out swung between the rails instead of settling. ikrum_half fell from vdd to about 1.08 V, csa_out dropped from the upper rail to 0 V and stayed there for some 0.5 ms, ikrum_half was driven back to vdd, and the cycle repeated. A tail of 17 nA, 8.5 nA and about 4 nA gave the same limit cycle, only slower. The main loop then needed more than 2 ms after release.

## Cause
The fast pair senses csa_out, which stays on its upper rail until the compensation current exceeds the leakage, and then leaves it at only (Icomp - Ileak)/Cf. While it waits, ikrum_half keeps slewing and the compensation current grows by a decade every 90 mV, so it overshoots the leakage many times before the pair reverses, and the excess charges the CSA input far beyond its operating point. The loop has two integrators (ikrum_half on 1.9 pF and the CSA on Cf) and the fast pair adds no proportional path, so the main pair's small transconductance is the only damping.

## Fix
The fast pair now drives a diode (xkfd, w/l 840 times that of the compensation device) instead of a mirror into the capacitor, and ikrum_half is joined to that diode while settle is high. The compensation current then follows csa_out in proportion, the CSA is the only integrator, and nothing winds up on a rail. The diode's low impedance puts the ikrum_half pole above the loop crossover. Its largest compensation current (120 nA over 840, about 290 pA at tt) bounds how fast the CSA input is charged from its power-up level, about 0.45 ms at tt. A scratch transient at tt, ss and ff (settle released at 1.5 ms) has no ringing in the settle phase.
