# Follower output resistance lifted by the compensation loop

## Seen
With Ikrum/2 at 42 pA, the pulse bench at fast_hot gave a follower output resistance of 23.0 kOhm, 10.5% of R1, against the 10% that the shaper's sizing allows. At tt it rose from 6.2% to 7.5%.

## Cause
The bench measures the resistance at 50 kHz. The Krummenacher loop now crosses over at 16 to 18 kHz, and at 50 kHz its loop gain of about 0.35 at -120 deg raises the impedance at csa_out by some 15%, where the old loop, crossing over near 2 kHz, had no effect.

## Fix
The follower sink is six bias units (xsfs w=12 um) in place of five, about 3.5 uA at tt. The pulse bench at fast_hot then gave 19.2 kOhm, 8.7% of R1.
