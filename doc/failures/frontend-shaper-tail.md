# Shaper tail sink out of saturation

## Seen
At slow_cold the tail of the shaper pair sat at 55 mV, below the 64 mV saturation voltage of its sink, so the sink was in triode and the pair ran at 1.0 uA instead of 1.2 uA.

## Cause
The regular nfet pair, with its body at the tail, needs 0.545 V of gate-source voltage at ss and -40 C. With both inputs at agnd (0.6 V) that leaves no room for the sink.

## Fix
The pair is now nfet_01v8_lvt at the same size (W = 40 um, L = 0.5 um, 8 fingers each). Its gate-source voltage is 0.45 V at slow_cold, which puts the tail at 145 mV and the sink 80 mV above saturation in a schematic run with the first-cut bias and CSA. The pulse bench prints this margin as pulse.tail_margin_mv at every corner.

## Also met
The kit's sky130_fd_pr__diode_pw2nd_05v5, placed on the tail as the isolated p-well junction, stopped the channel's operating point from converging ("timestep too small" after gmin stepping) at every corner. Its subcircuit puts a series resistance of 981e-12 Ohm in the diode. The instance sets rs_int=0, as the kit's own ESD wrapper of this diode does, and the operating point converges again.
