# Start-up bench voided by its own operating point

## Seen
The start-up deck took its settled levels from an `op` after the supply-ramp transient. The transient ran to the end, but the `op` made d_cosim print "mismatched XSPICE/co-simulator input counts: 5/0" (and 8/0 for the outputs), and sign-off voided the run for it. An `op` ahead of the transient broke the transient's co-simulation in the same way.

## Cause
d_cosim runs one Icarus simulation an ngspice process. A second analysis in the same process finds the co-simulator already finished and gets no ports from it.

## Fix
The bench became a command bench (subpix/startup_bench.py) that runs two ngspice processes on the same fixture and the same cell netlist: an operating point with the sequencer outputs held low by sources, then the transient with the co-simulated sequencer. Each log is checked for the d_cosim message, errors and a missing last line.
