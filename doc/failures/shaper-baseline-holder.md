# Baseline holder too weak at 100 kcps

## Seen
With the first holder (2 pF on hold, sink capped by a narrow device at a few times its source) the baseline before a pulse after a 10 us gap sat at +97 e- on average, and 72% of the hits counted, over 100 pulses after 1 ms of a steady 100 kcps beam (rate bench, tt, working tree after the merge 1113991, holder with 2 pF and a cap of five). During bursts, shp_out stood up to 20 mV above agnd between pulses while hold moved the wrong way.

## Cause
The cap xbl had its gate on the lvt load's diode voltage, some 0.32 V, where a narrow regular nfet carries only a few times the holder's source current. In a burst the pulses and their tails keep shp_out below agnd for most of the time, so the source's pull during pulses outweighed the capped sink in the short gaps. The first cut also had a regular-threshold load, which put 553 pA through xbe at balance instead of some tens of picoamps.

## Fix
The load is nfet_01v8_lvt (xbe carries 65 pA at balance at tt), the cap is w=2 l=1, and hold went to 0.6 pF for speed (later 1.5 pF, see shaper-holder-noise.md).

## Also met
With the cap at w=2 l=1 (7d1d7ba), csa_out undershoots by some 35 mV after a 30,000 e- hit, the pole-zero copy turns that into shp_out 400 to 600 e- away from the threshold, and the capped sink took some 20 us to bring it back. The recovery bench then counted again only 106 us after the hit at tt (limit 100 us). With the cap at w=8 l=1 (3040cdb) the same bench gave 50 us at tt, 68 us at slow_cold and 22 us at fast_hot.

The sign-off run of commit 5532dc5 spread the offset before trim to -300.7 e- at tt (sample 1) and -418.6 e- at slow_cold (sample 1), against -68 to 85 e- before the holder, close to the trim range of about +-360 e- at tt. At the operating point of the tt sample the holder was balanced with shp_out 25.3 mV above agnd: the preamplifier's pair (8/1 um) and its mirror load (16/0.5 um), both in weak inversion, set shp_out at rest. Making both four times wider (commit f4ff53f) took sample 1 at tt to -158.9 e- and the ENC at fast_hot to 66.3 e-, but its CI run gave 106 us for recovery_30000 at tt (limit 100 us) and a transient operating point in one trim sample at slow_cold, so it was taken back. The residual rows hold with the narrow preamplifier; the spread of the offset before trim stays open.
