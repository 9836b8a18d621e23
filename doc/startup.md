# Start-up of the front end

After power-up reset the sequencer asserts settle for a fixed count and then waits out the rest of its long count before the first trim decision. While settle is high, the front end is put into a fast start, so that the CSA gets its current within microseconds of the supply ramp and the picoamp nodes of the leakage compensation reach their levels within the settle phase. When settle falls, every added path is switched off and the main Krummenacher pair takes over from the levels that the fast start left.

## Fast start

| part | cell | while settle is high | with settle low |
|---|---|---|---|
| filter bypass xspf, xsnf | bias | pbias joined to pbias_raw, nbias to nbias_raw | open, no voltage across either switch |
| kdiv3 hold xkh*, xkhd*, xkhs | bias | kdiv3 joined to hold, a node sunk by a copy of the kdiv2 diode (about 64 Ikrum) through three w=1 um, l=0.5 um diode units | pass switch open, hold kept at its level |
| fast pair xkfa, xkfb with its tail xkta | csa, bias | csa_out against agnd steers up to 120 nA into the diode xkfd (w/l 840 times that of xlc), and ikrum_half is joined to that diode through xkfs | xkfs open; the tail stays on, so that kfo sits near ikrum_half and xkfs is off by its whole gate overdrive |
| dummy xkfx | csa | | takes back the charge of xkfs at release |
| settle drivers xsd* | bias, csa | two inverters on vddd a cell | |

The fast pair is a proportional drive: the compensation current follows csa_out through the diode, so the CSA is the only integrator in the loop and nothing winds up while csa_out sits on a rail. The diode holds ikrum_half at a low impedance, which puts the pole of the ikrum_half node above the loop crossover, and it allows at most 290 pA of compensation at tt, which charges the CSA input from its power-up level in about 0.45 ms at tt. The pair is balanced near 100 pA of leakage, so csa_out comes to rest some 15 mV below agnd, and the main pair takes over from there at release. The remaining offset of csa_out decays after release with the ikrum_half mode, tau = Cg nUt / (Ileak + Ikrum/2), which is why Cg was lowered from 1.9 pF to 1 pF. A floating kfo rises to vdd after release, and xkfs then leaks tens of pA into ikrum_half at fast_hot, which is why the tail of the fast pair is never cut.

ikrum_half and kdiv3 gain pmos junctions to vdd only, and no nmos drain, because ngspice's gmin of 1e-12 S on a junction is about 1 pA on nodes that carry 3 to 7 pA. The junctions of xkfs and xkfx shift the operating point of csa_out by this artefact (to 0.607 V at tt), and the start-up bench judges against the operating point of the same circuit.

The follower well (p-well under xsf, body at csa_out) sits in a deep n-well on vdd and is modelled by sky130_fd_pr__diode_pw2nd_05v5 with 159 um2 and 50.4 um (8 fingers of 10 um). Its series resistance is set to zero (rs_int=0), because the picosecond node it adds stops the supply-ramp transient.

Scratch transients of the channel with settle driven by a source (no sequencer, 100 pA, 10 us supply ramp, settle released at 1.5 ms, corners from the kit's tt, ss at 1.62 V and -40 C, ff at 1.98 V and 85 C) put csa_out within 0.32 mV (10 e-) of its operating point for good after 2.88 ms (tt), 3.55 ms (ss) and 3.13 ms (ff). With settle released at 0.75 ms the fast loop had not yet reached its level at ss, and csa_out swung by up to 280 mV after release.

## Sequencer counts

| build | settle phase | long count from reset | short wait | read spacing |
|---|---|---|---|---|
| product (rtl defaults) | 3,000 cycles (1.5 ms) | 9,000 cycles (4.5 ms) | 16 cycles (8 us) | 3 cycles (1.5 us) |
| benches from the operating point (make cosim) | none, settle never rises | 16 cycles (8 us) | 16 cycles | 3 cycles |

The clock is 2 MHz. A start pulse counts only in idle, where it starts the short wait without settle. The long count leaves about 1 ms after the slowest settling of the scratch runs above.

## Start-up bench

The start-up bench is the command bench startup of signoff/subpix.toml (subpix/startup_bench.py), listed first among the benches so that a whole run starts it first. It runs once a corner and writes two decks into its run folder. Both include the corner header and the five cells that sign-off gives (the schematic bias, CSA and shaper, the extracted discriminator and trim DAC), cells/channel.spice and benches/startup_fixture.inc, so both hold the same circuit. The fixture ramps vdd, vddd, agnd, vth, iref and the detector leakage from zero in 10 us and releases reset at 20 us, and every ramped source carries its final value as its DC value.

| deck | analysis | sequencer outputs | writes |
|---|---|---|---|
| startup_op.sp | op, supplies at their DC values | done, cal, settle and trim held at 0 by sources, as the co-simulation gives them at the operating point | startup_op.txt: csa_out and shp_out settled levels, settle, vddd |
| startup_tran.sp | one transient from zero to 40 us after the gain pulse, uic, maximum step one clock period (500 ns) | the product sequencer through d_cosim, nine reads | startup.dat, startup.txt: gain pulse time and charge, injection capacitor |

The operating point runs first and takes seconds, so a circuit without one stops the bench before the transient. Both decks run as `ngspice -b` with num_threads=1 and keep their logs (startup_op.log, startup_tran.log) in the run folder. The transient stops once at 1.5 us to scale the gain pulse from the injection capacitor measured in that first microsecond, then runs to its end 40 us after the 1,000 e- gain pulse. The pulse comes 130 us after the long count (reset release at 20 us plus LONG_WAIT clock periods, the default read from rtl/subpix_seq.sv). With the product count of 9,000 cycles it is at 4.65 ms. The nine-read search took 67 us after the long count in the tt run below, so done comes about 60 us ahead of the pulse. The edges of that pulse, and those of the clock, shorten the step around it. The operating point must be a separate simulation, because d_cosim runs one Icarus simulation an ngspice process and a second analysis in the same process (op before or after the transient) breaks the co-simulation with "mismatched XSPICE/co-simulator input counts", which voids the run.

The bench fails, and prints no figure, when either ngspice run exits non-zero, when its log holds an error, a d_cosim mismatch, a timestep failure or a fallback to a transient operating point, or when it stops before the deck's last line. It also fails when an output or one of its values is missing, when settle is high at the operating point, when done is low at the gain pulse, when the shaper answers the pulse with less than 20 uV/e-, or when settle is high at the first trim decision. The message names the file and the cause, and for a pulse without an answer it gives csa_out before the pulse against its operating point, so a railed CSA is named as such.

subpix/startup.py turns 10 e- into volts with the gains measured from the pulse (csa_out step and shp_out peak), not from Cf. The margin is the time of the first trim decision (first rise of trim3) less the last time before the pulse that csa_out or shp_out was more than 10 e- from its settled level. `python3 -m subpix.post startup --dir FOLDER` computes the same figures again from a run folder.

| figure | meaning |
|---|---|
| settle_margin_us | first trim decision less the last time outside the band (row startup, at least 0) |
| first_decision_us | first rise of trim3, from time zero |
| last_outside_us | last time before the pulse that csa_out or shp_out was more than 10 e- from its settled level |
| gain_uv_per_e | shp_out peak per electron of the pulse |
| csa_gain_uv_per_e | csa_out step per electron of the pulse |
| cinj_ff | injection capacitor measured in the same run |
| leakage_pa | detector leakage of the run |

The leakage is the [vars] entry startup_leakage (100p for the row), which the make targets override with -D.

| make target | leakage | command |
|---|---|---|
| make startup | 100 pA | `signoff sim signoff/subpix.toml startup --corner $(CORNER) --out build/startup/run-100pa` |
| make startup-0na | 0 | the same with `-D startup_leakage=0n`, into build/startup/run-0na |
| make startup-1na | 1 nA | the same with `-D startup_leakage=1n`, into build/startup/run-1na |

CORNER is tt unless given. The bench is allowed 60 minutes a corner.

## Records

All figures are from the schematic CSA, bias and shaper, with the discriminator and trim DAC as the sign-off configuration gives them (extracted).

| run | corner | result |
|---|---|---|
| `signoff sim signoff/subpix.toml startup --corner tt --out build/signoff-sbench -j 1`, an earlier state (settle 2,000 and long count 8,000 cycles, Cg 1.9 pF, margin window up to the gain pulse) | tt | settle_margin_us -54.06 as printed. csa_out was last more than 10 e- away at 1.81 ms. The last excursion was a kick of about 60 ns when cal falls at done (97 e- on shp_out, 13 e- on csa_out), after the trim. The window now closes 20 ns before done rises, which gives 2,224 us on the same record (`python3 -m subpix.post startup --dir`). 32 min 48 s wall |
| `signoff sim signoff/subpix.toml startup --corner tt` and `--corner slow_cold`, each `-j 1`, side by side, this design | tt, slow_cold | printed -54.06 and -54.05 us, set by the same kick at done. Recomputed with the window that closes before done: 1,630 us (tt, last outside 2.90 ms) and 1,159 us (slow_cold, last outside 3.37 ms), first decision 4,533 us at both; shp_out gain 76.89 and 60.96 uV/e-, csa_out gain 32.09 and 25.25 uV/e-, injection capacitor 10.04 and 12.16 fF. About 29 min wall each, 271,000 points |
| CI on a clean clone of commit fcd66e2 (`bash .ci/run`) | tt, slow_cold, fast_hot | still running when this record was written; see signoff/pending |

make startup-0na and make startup-1na were not run, and signoff/pending lists them. The bench's slowest corner is named with CI's figures above.
