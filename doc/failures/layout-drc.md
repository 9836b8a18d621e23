# First DRC runs of the drawn blocks

## Seen
The first layouts of the discriminator and the trim DAC matched their schematics but failed DRC. KLayout reported metal 1 and via spacing, and a via longer than 0.15 um. Magic's full rules also reported LU.2 and LU.3 (diffusion more than 15 um from a tap of the other type) and metal 3 enclosure of via2.

## Cause
Metal 1 stubs of one net that met at the same place on a track were drawn as two shapes 0.135 um apart, or with overlapping vias. Rows had taps at their ends only, and rows of the load mirror and of the DAC units are longer than 30 um. Metal 3 risers were 0.30 um wide, which leaves 0.05 um around a 0.20 um via2.

## Fix
Stubs of one net closer than 0.40 um are joined by metal 1 and share one via. Rows get a tap wherever the diffusion would lie more than 13 um from one, and the unit rows of the DAC have taps between the column groups 2, 2, 1, 2 and 2, which keeps them symmetric. Risers are 0.34 um wide.
