# Co-simulated sequencer runs once a process

## Seen
The channel bench measured the gain in a first transient and then started again from the operating point with `reset`. The second transient stopped with "This VVP simulation has already run and can not be reused" and the sequencer outputs stayed low.

## Cause
Icarus' simulation engine is loaded as a library and can run one simulation a process. A second transient in the same ngspice run cannot restart it.

## Fix
The channel and trim benches are one transient each. The channel bench stops once to scale the injection from the capacitor measured in the first microsecond and again, after the calibration, to set vth from a 1,000 e- gain pulse, then resumes. The trim bench holds the sequencer in reset (code 10000, cal low) for the untrimmed ramps and takes its gain pulse last. A `.if` on a parameter to leave the sequencer out of a first run failed with undefined kit parameters and was dropped. In ngspice control lines `>` and `<` are redirections, so comparisons are written `gt` and `lt`.

The production test of the peaking select is a transient of its own, so it cannot run in the same process either. The channel, trim and start-up benches are therefore command benches (subpix/channel_bench.py, subpix/startup_bench.py). Each runs the test pulse at 27 C and 1.8 V first in its own ngspice process with the same header and cells, and so the same mismatch sample (subpix/peaking.py), and then runs its main deck once with the select that the test chose.
