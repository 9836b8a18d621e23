# Discriminator clamp current over corners

## Seen
The first-stage gain of the discriminator (benches/disc.sp, disc_gain1, extracted) was 38 at tt, 46 at fast_hot and only 17.7 at slow_cold. In a plain ngspice run the kit's ss model of the clamp sources (pfet_01v8, W = 0.42 um, L = 20 um) stops at -40 C with a negative Pclm, and only the model check that signoff switches off let the bench run.

## Cause
The clamp followers set the first-stage load, and their current came from single narrow, long devices against the 8/1 reference diode. Narrow pmos devices have a lower threshold, and at L = 20 um the ratio moved with the corner. The operating point gave 5.4 nA at tt, 16.6 nA at slow_cold and 3.6 nA at fast_hot. At slow_cold the clamps took the gain, and at fast_hot the weak clamps let trim_node swing furthest, which made that corner the slowest.

## Fix
The clamp sources are W = 1 um, L = 6 um. One operating point of a mirror from the reference diode gave these currents for W = 1 um:

| L | tt | slow_cold | fast_hot |
|---|---|---|---|
| 4 um | 20 nA | 26 nA | 18 nA |
| 8 um | 8.9 nA | 8.6 nA | 9.3 nA |

At W = 0.42 um and L = 4 um the same mirror gave 23, 40 and 17 nA. With L = 6 um the first-stage gain is 25.3, 23.8 and 26.3 at tt, slow_cold and fast_hot (extracted),. This size passes the model check at slow_cold in a plain ngspice run, though not under the HSPICE compatibility mode, where signoff switches the check off.
