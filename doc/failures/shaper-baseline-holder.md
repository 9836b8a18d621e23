# Baseline holder too weak at 100 kcps

## Seen
With the first holder (0.6 to 2 pF on hold, sink capped near five to nine times its source) the baseline before a pulse after a 10 us gap sat at +97 e- on average, and 72% of the hits counted, over 100 pulses after 1 ms of a steady 100 kcps beam (rate bench, tt, working tree after the merge 1113991, holder with 2 pF and a cap of five). During bursts, shp_out stood up to 20 mV above agnd between pulses while hold moved the wrong way.

## Cause
The cap xbl had its gate on the lvt load's diode voltage, some 0.32 V, where a narrow regular nfet carries only a few times the holder's source current. In a burst the pulses and their tails keep shp_out below agnd for most of the time, so the source's pull during pulses outweighed the capped sink in the short gaps. The first cut also had a regular-threshold load, which put 553 pA through xbe at balance instead of some tens of picoamps.

## Fix
The load is nfet_01v8_lvt (xbe carries 65 pA at balance at tt), the cap is w=2 l=1, and hold is 0.6 pF. The loop crosses over at 8.8 kHz with 96 deg of phase margin and 12 dB of gain margin at tt (7.4 to 9.6 kHz over the corners), from an .ac of the whole channel with the loop broken at the gate of xm2.
