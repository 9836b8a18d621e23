# Fast start cannot follow 1 nA of leakage

## Seen
`make startup-1na` (tt, the fast pair with a 120 nA tail into the 840-times diode) gave no answer to the gain pulse: csa_out sat on its upper rail (1.28 V) for the whole settle phase, the CSA input fell to 0.11 V, and after release csa_out swung to 0 V and stayed there. A scratch run with more nodes saved showed ikrum_half held at 1.10 V by the diode while settle was high, then pulled 70 mV lower within 0.3 ms of release, which turned the compensation from too little to about twice the leakage.

## Cause
A diode-loaded pair gives at most its tail over the diode ratio, about 290 pA at tt, against the 1 nA to be compensated, so the CSA stayed railed through the fast start, and the main pair then had to carry ikrum_half from a railed state.

## Fix
The tail of the fast pair is 2 uA while settle is high (xktb, 1.875 uA, switched by xkts in the bias cell, one inverter after xkfs opens), and 120 nA afterwards. The pair is skewed one unit against eight (nfet_01v8_lvt, w=1 and w=8, l=1), so that it balances between 100 pA and 1 nA of compensation: during the settle phase csa_out rests 35 mV (tt), 46 mV (slow_cold) and 14 mV (fast_hot) below its settled level at 100 pA, and 91 mV above it at 1 nA and tt (schematic start-up runs). The lvt devices leave more room for the tail, yet with settle high the tail node sits at only 84 mV at slow_cold (145 mV at tt, 200 mV at fast_hot; operating point of the start-up deck at 100 pA with settle at vddd), so there the tail runs in triode below 2 uA. A first sizing with w=2 and w=16 lost the operating point of the start-up bench at 0 nA and tt (gmin and source stepping failed and ngspice fell back to a transient operating point, which the bench refuses); w=1 and w=8 converge at all three corners at 0, 100 pA and 1 nA.

With this, csa_out leaves the rail within 0.1 ms at 1 nA and tt, and the start-up at 1 nA is limited by the main loop instead (frontend-krummenacher-oscillation.md).
