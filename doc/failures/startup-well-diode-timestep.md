# Well diode stalls the supply ramp

## Seen
With the kit's sky130_fd_pr__diode_pw2nd_05v5 at the follower well (csa_out to vdd, 159 um2), every supply-ramp transient stopped near the end of the ramp with "Timestep too small ... trouble with node vvdd#branch", at 10, 20, 30 and 50 us ramps, with trap or gear, with KLU, with reltol 1e-3 and with itl4=500. A 100 us ramp crawled. The diode current printed there jumped between -24 and +35 uA at a reverse bias of 0.8 V. A linear 0.2 pF in its place ran.

## Cause
The kit subcircuit gives the diode a series resistance (rs_int, 981e-12 Ohm m2, about 6 Ohm here), which adds an internal node with a time constant of about a picosecond against the junction capacitance. While the follower is starved during the ramp, that node cannot be solved at the step sizes of the transient.

## Fix
The instance sets rs_int=0, as the kit's own ESD wrapper of the same diode does. The series resistance has no effect on a capacitive well load. The ramp then runs at the normal speed.
