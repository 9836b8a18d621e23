# gmin sets the Krummenacher balance

## Seen
The operating point at tt put csa_out 20 mV further below agnd once the fast start was added (0.552 V against 0.571 V before, and 0.444 V against 0.552 V at fast_hot). With `option gmin=1e-15` the same circuit balanced at 0.601 V.

## Cause
ngspice puts gmin (1e-12 S) across every MOS junction, which is about 1 pA on each drain at ikrum_half and kdiv3, nodes that carry 3 to 7 pA. The first cut already sits 28 mV (tt) and 48 mV (fast_hot) off agnd for this reason. The first version of the fast pair added an nmos drain and a pmos drain on ikrum_half, a net 0.5 pA (tt) to 2.3 pA (fast_hot, with real junction leakage) out of the node.

## Fix
The fast pair reaches ikrum_half through one minimum pmos pass switch, so the node gains one junction to vdd, which sources about 0.6 pA and brings csa_out to 0.580 V (tt) and 0.561 V (fast_hot). kdiv3 likewise sees only the minimum pmos pass switch of its hold. The figures above were taken at the default gmin. Every bench now runs at gmin 1e-15 (benches/injection.inc, and the option lines of the block benches), because at 1e-12 the pair split 4.81/1.56 pA at slow_cold and csa_out sat 32.7 mV above agnd, against 2.84/2.71 pA and 0.7 mV at 1e-15.
