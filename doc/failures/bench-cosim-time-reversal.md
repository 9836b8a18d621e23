# Co-simulation stops at one crossing of the start-up bench

## Seen
`make crossings CROSSING_BENCHES=startup JOBS=3` on commit af8f042 met the row startup at five crossings and gave no figure at ff_hot_high_rc (ff, 85 C, 1.98 V, high R and C), where the production test picks peak_long. ngspice stopped at the first sequencer clock edge after the reset release with "Error: time reversal (2.0049999e-05->2.004482298e-05) in Icarus Shim VPI!", after "XSPICE time is behind vtime". The bench fails on that line, as it must. A second run of the same corner stopped at the same point, so the fault is deterministic. The same crossing met the row (456.0 us) with the 4 fF damping capacitor and the select pins grounded.

## Cause
The transient rejected a step that had already carried the Icarus simulation to the clock edge at 20.05 us, and d_cosim cannot take Icarus back in time. Which analog event forces the rejection at that edge was not found.

## Tried (copies of the tree, the same corner)
- Reset released 200 ns later (20.2 us): the stop moved to the next clock edge (20.55 us).
- Edges of the sequencer's output bridges of 10 ns in place of 2 ns: the same stop at 20.05 us.
- Maximum transient step of 100 ns in place of one clock period: the same stop at 20.05 us.

## Fix
None yet. The crossing stays in signoff/pending with this record. The three sign-off corners and the other five crossings run through.

## Seen again at tt and fast_hot
While the Krummenacher current was raised, the start-up bench stopped the same way at 20.05 us at tt (xlc narrowed to w=0.42 um, l=1.7 um, and again with the output load or the input cascode changed by a few percent) and at fast_hot (2 pF from pcasc to vdd, with or without the coarse damping capacitor). The sequencer raises cal on that edge. Each time the design without that change ran through at the same corner, so xlc stayed at w=1 um, l=4 um and the pcasc capacitor was dropped. The start-up records in doc/startup.md name the runs. Nothing here mends the fault itself: a change anywhere in the front end can bring it back at some corner.
