# Start-up of the front end

After power-up reset the sequencer asserts settle for a fixed count and then waits out the rest of its long count before the first trim decision. While settle is high, the front end is put into a fast start, so that the CSA gets its current within microseconds of the supply ramp and the picoamp nodes of the leakage compensation reach their levels within the settle phase. When settle falls, every added path is switched off and the main Krummenacher pair takes over from the levels that the fast start left.

## Fast start

| part | cell | while settle is high | with settle low |
|---|---|---|---|
| filter bypass xspf, xsnf | bias | pbias joined to pbias_raw, nbias to nbias_raw | open, no voltage across either switch |
| fast pair xkfa, xkfb with its tails xkta, xktb | csa, bias | csa_out against agnd steers up to 2 uA (xkta 120 nA and xktb 1.875 uA through its switch xkts) into the diode xkfd (w/l 840 times that of xlc), and ikrum_half is joined to that diode through xkfs | xkfs open, then xkts one inverter later; xkta stays on, so that kfo sits near ikrum_half and xkfs is off by its whole gate overdrive |
| dummy xkfx | csa | | takes back the charge of xkfs at release |
| settle drivers xsd* | bias, csa | two inverters on vddd a cell | |

The fast pair is a proportional drive: the compensation current follows csa_out through the diode, so the CSA is the only integrator in the loop and nothing winds up while csa_out sits on a rail. The diode holds ikrum_half at a low impedance, which puts the pole of the ikrum_half node above the loop crossover. Its largest compensation current is the tail over the diode ratio. With a tail of 120 nA that was about 290 pA at tt, which left the CSA railed through the whole settle phase at 1 nA (doc/failures/startup-fast-start-range.md), so the tail is 2 uA while settle is high. The pair is skewed, one lvt unit on csa_out against eight on agnd, so that it balances between 100 pA and 1 nA of compensation. The compensation at 100 pA is the leakage plus Ikrum/2 (42 pA at tt), and during the settle phase csa_out rests 9.5 mV (tt), 8.3 mV (slow_cold) and 8.4 mV (fast_hot) below its settled level at 100 pA, and 47 mV below it at 0 nA and tt. With settle high the tail node sits at 84 mV at slow_cold (145 mV at tt, 200 mV at fast_hot), so at slow_cold the 2 uA tail runs in triode and gives less. The main pair takes over from these levels at release. The remaining offset of csa_out decays after release with the ikrum_half mode, tau = Cg nUt / (Ileak + Ikrum/2), which is why Cg was lowered from 1.9 pF to 1 pF and then to 0.6 pF. At 0 nA only Ikrum/2 moves ikrum_half, about 0.5 ms with 0.6 pF at tt. A floating kfo rises to vdd after release, and xkfs then leaks tens of pA into ikrum_half at fast_hot, which is why xkta is never cut.

kdiv3 needs no help: its diode carries four tail units (about 375 pA at tt) and reaches its level within the settle phase. ikrum_half and kdiv3 gain pmos junctions to vdd only, and no nmos drain, because ngspice's gmin of 1e-12 S on a junction is about 1 pA on nodes that carry 3 to 7 pA. The junctions of xkfs and xkfx shift the operating point of csa_out by this artefact (to 0.607 V at tt), and the start-up bench judges against the operating point of the same circuit.

The follower well (p-well under xsf, body at csa_out) sits in a deep n-well on vdd and is modelled by sky130_fd_pr__diode_pw2nd_05v5 with 159 um2 and 50.4 um (8 fingers of 10 um). Its series resistance is set to zero (rs_int=0), because the picosecond node it adds stops the supply-ramp transient.

For the first fast start, scratch transients of the channel with settle driven by a source (no sequencer, 100 pA, 10 us supply ramp, settle released at 1.5 ms, corners from the kit's tt, ss at 1.62 V and -40 C, ff at 1.98 V and 85 C) put csa_out within 0.32 mV (10 e-) of its operating point for good after 2.88 ms (tt), 3.55 ms (ss) and 3.13 ms (ff). With settle released at 0.75 ms the fast loop had not yet reached its level at ss, and csa_out swung by up to 280 mV after release.

## Sequencer counts

| build | settle phase | long count from reset | short wait | read spacing |
|---|---|---|---|---|
| product (rtl defaults) | 3,000 cycles (1.5 ms) | 9,000 cycles (4.5 ms) | 16 cycles (8 us) | 3 cycles (1.5 us) |
| benches from the operating point (make cosim) | none, settle never rises | 16 cycles (8 us) | 16 cycles | 3 cycles |

The clock is 2 MHz. A start pulse counts only in idle, where it starts the short wait without settle. The long count is kept with the Krummenacher current of commit 340a926. At 100 pA csa_out and shp_out are last outside their band at 1.53 to 1.72 ms at the three corners, about 2.8 ms ahead of the first decision, and at 0 nA and tt at 4.08 ms, 0.45 ms ahead of it.

## Start-up bench

The start-up bench is the command bench startup of signoff/subpix.toml (subpix/startup_bench.py), listed first among the benches so that a whole run starts it first. It runs once a corner. It first runs the production test of the peaking select in its own ngspice process (subpix/peaking.py) and then writes two decks into its run folder, with the select that the test chose on the pins peak_long and peak_short. Both include the corner header and the five cells that sign-off gives (the schematic bias, CSA and shaper, the extracted discriminator and trim DAC), cells/channel.spice and benches/startup_fixture.inc, so both hold the same circuit. The fixture ramps vdd, vddd, agnd, vth, iref and the detector leakage from zero in 10 us and releases reset at 20 us, and every ramped source carries its final value as its DC value.

| deck | analysis | sequencer outputs | writes |
|---|---|---|---|
| startup_op.sp | op, supplies at their DC values | done, cal, settle and trim held at 0 by sources, as the co-simulation gives them at the operating point | startup_op.txt: csa_out and shp_out settled levels, settle, vddd |
| startup_tran.sp | one transient from zero to 40 us after the gain pulse, uic, maximum step one clock period (500 ns) | the product sequencer through d_cosim, nine reads | startup.dat, startup.txt: gain pulse time and charge, injection capacitor |

The operating point runs first and takes seconds, so a circuit without one stops the bench before the transient. Both decks run as `ngspice -b` with num_threads=1 and keep their logs (startup_op.log, startup_tran.log) in the run folder. The transient stops once at 1.5 us to scale the gain pulse from the injection capacitor measured in that first microsecond, then runs to its end 40 us after the 1,000 e- gain pulse. The pulse comes 130 us after the long count (reset release at 20 us plus LONG_WAIT clock periods, the default read from rtl/subpix_seq.sv). With the product count of 9,000 cycles it is at 4.65 ms. The nine-read search took 67 us after the long count in the tt run below, so done comes about 60 us ahead of the pulse. The edges of that pulse shorten the step around it. The clock is a digital oscillator (d_osc) in benches/sequencer_cosim.inc, which every co-simulated bench shares: its edges are events of the co-simulation and no analog source, so they add no breakpoints to the transient. With an analog pulse source and an adc_bridge in its place the run took about 29 minutes a corner and some 271,000 points; with the digital clock it takes about 70 s at tt and the figures agree (settle margin 1,631.02 against 1,630 us at tt, first decision at 4,533.25 us in both). The operating point must be a separate simulation, because d_cosim runs one Icarus simulation an ngspice process and a second analysis in the same process (op before or after the transient) breaks the co-simulation with "mismatched XSPICE/co-simulator input counts", which voids the run.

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
| `signoff sim signoff/subpix.toml startup --corner tt` and `--corner slow_cold`, each `-j 1`, side by side, analog clock, fast start with the 120 nA tail | tt, slow_cold | printed -54.06 and -54.05 us, set by the same kick at done. Recomputed with the window that closes before done: 1,630 us (tt, last outside 2.90 ms) and 1,159 us (slow_cold, last outside 3.37 ms), first decision 4,533 us at both; shp_out gain 76.89 and 60.96 uV/e-, csa_out gain 32.09 and 25.25 uV/e-, injection capacitor 10.04 and 12.16 fF. About 29 min wall each, 271,000 points |
| CI on a clean clone of commit fcd66e2 (`bash .ci/run`), analog clock, fast start with the 120 nA tail | tt, slow_cold, fast_hot | row startup met at all three (SIGNOFF FAIL of that run came from a planted patch that no longer applied) |
| `make startup` (tt), with the digital clock, fast start with the 120 nA tail | tt | 1,631.05 us, first decision 4,533.1 us, last outside 2,902 us; 69.7 s wall (`time make startup`) |
| `make startup-0na` and `make startup-1na` (tt), fast start with the 120 nA tail | tt | 0 nA: -53.64 us as printed, csa_out never back in its band. 1 nA: no answer to the gain pulse, csa_out railed high through the settle phase and at 0 V after release (doc/failures/startup-fast-start-range.md) |
| `signoff sim signoff/subpix.toml startup --corner C --out build/scr/v3-C-100p` for C = tt, slow_cold, fast_hot, design of commit 3766325 (2 uA tail while settle is high, pair of one lvt unit against eight, stacked Krummenacher pair) | tt, slow_cold, fast_hot | 1,613.2, 1,110.6 and 1,523.8 us; last outside 2,919.9, 3,422.5 and 3,009.3 us; shp_out gain 76.91, 60.97 and 97.79 uV/e-, csa_out gain 32.09, 25.25 and 41.17 uV/e- |
| `make startup-0na`, design of commit 3766325 | tt | -53.64 us as printed (a miss). csa_out is still 46.3 mV (1,430 e- at 32.09 uV/e-) below its settled level at the first decision and 0.8 e- on shp_out; it creeps back with a time constant of 2.5 to 2.8 ms (fitted between 2.5 and 4.5 ms), because at zero leakage only Ikrum/2 moves ikrum_half. Not mended; signoff/pending |
| `make startup-1na`, design of commit 3766325 | tt | fails: no answer to the gain pulse, csa_out at 1.162 V before it. The fast start holds csa_out 91 mV above its level within 0.1 ms, but after release csa_out oscillates between 0.03 and 1.17 V, because the Krummenacher loop itself is unstable from about 500 pA (doc/failures/frontend-krummenacher-oscillation.md). Not mended; signoff/pending |
| `make crossings CROSSING_BENCHES=startup JOBS=6`, design of commit 3766325 | the six crossings | met at all six, 417.5 to 1,582.3 us (doc/crossings.md) |
| `make startup-1na`, Krummenacher pair of one 8 um device a side with the 4 fF damping capacitor | tt | met, 2,012.4 us; last outside 2,520.7 us |
| `make startup-0na`, the same design | tt, slow_cold, fast_hot | -53.64, -53.52 and -53.71 us as printed (misses); csa_out outside its band up to the end of the window at each |
| `make crossings CROSSING_BENCHES="loop startup" JOBS=3`, the same design | the six crossings | startup met at all six, 456.0 (ff, 85 C, 1.98 V, high R and C) to 1,373.3 us (ss, -40 C, 1.62 V, low R and C); slow_cold 642.8 us |
| `make startup-1na`, this design (damping capacitor 6 fF) | tt | met, 1,659.9 us |
| `make startup-0na`, this design | tt | -53.64 us as printed (a miss). csa_out is 56.6 mV (1,760 e-) below its settled level at the first decision and 0.064 mV (0.8 e-) on shp_out; its deficit falls from 104 mV at 2.5 ms to 71 mV at 3.5 ms and 57 mV at 4.5 ms. Listed in signoff/pending |
| `make crossings CROSSING_BENCHES=startup JOBS=3` on commit af8f042 (6 fF, peaking select of the production test) | the six crossings | met at five, 456.5 (slow_cold) to 1,273.5 us (ss_cold_low_rc); no figure at ff_hot_high_rc, where d_cosim stopped with a time reversal at the first clock edge after reset release (doc/failures/bench-cosim-time-reversal.md) |
| `signoff run signoff/subpix.toml` on commit af8f042 | tt, slow_cold, fast_hot | see the README and the datasheet |
| `signoff sim signoff/subpix.toml startup --corner C` for C = tt, slow_cold, fast_hot, Krummenacher current of 134 pA (commit 72695b0 with the input cascode, before the lvt input) | tt | 2,899.2 us, last outside 1,633.8 us |
| the same, design between commits 467476b and c1ae105 (narrow xlc, w=0.42 um, l=1.7 um) | tt, slow_cold | tt gave no figure: d_cosim stopped with a time reversal at the first clock edge after reset release (20.05 us), twice with small changes of other devices. slow_cold 1,303.4 us, last outside 3,229.7 us, because the narrow xlc moved the fast pair's balance to 62 mV below the settled level. xlc went back to w=1 um, l=4 um, and tt then gave 2,265.3 us |
| the same, commit c1ae105 (Ikrum/2 42 pA, Cg 1 pF, 2 pF on pcasc) | tt, slow_cold, fast_hot | 2,135.1 us and 1,977.1 us; fast_hot gave no figure, a time reversal at 20.05 us. Without the pcasc capacitor fast_hot gave 2,306.7 us, and the capacitor was removed |
| `signoff sim signoff/subpix.toml startup --corner tt -D startup_leakage=0n` (the command of `make startup-0na`, without its build step), commit c1ae105 | tt | -53.68 us as printed (a miss). csa_out rests 47.3 mV below its settled level in the settle phase and is 1.22 mV (35 e-) below it at the first decision, falling with a time constant of about 0.86 ms (Cg 1 pF) |
| `signoff sim signoff/subpix.toml startup --corner C`, commit 340a926 (Ikrum/2 42 pA, Cg 0.6 pF, xcd 10 fF, follower at six units) | tt, slow_cold, fast_hot | 2,814.5, 2,831.3 and 3,000.8 us; last outside 1,718.5, 1,701.8 and 1,532.3 us; shp_out gain 85.85, 68.01 and 109.64 uV/e-, csa_out gain 35.05, 27.80 and 44.73 uV/e-. About 3 min wall a corner |
| the commands of `make startup-0na` and `make startup-1na` without their build step (`-D startup_leakage=0n`, `1n`), commit 340a926 | tt | 0 nA: met, 449.2 us, last outside 4,083.8 us; csa_out is 0.17 mV (5 e-) from its level at the first decision. 1 nA: met, 2,731.0 us, last outside 1,802.0 us |
| `signoff sim build/crossings/crossings.toml startup -j 2` (the command of `make crossings CROSSING_BENCHES=startup`, without its build step), commit 340a926 | the six crossings | met at five, 2,489.3 (tt, -40 C, 1.98 V) to 2,995.8 us (tt, 85 C, 1.62 V), 2,792.3 us at ss_cold_low_rc; no figure at ff_hot_high_rc, where d_cosim stopped with a time reversal at 20.05 us as before |
| `signoff sim signoff/subpix.toml startup --corner C -D startup_leakage=0n` (the command of `make startup-0na` without its build step), commit 5532dc5 (shaper with pole-zero copy and holder, range switch an nmos alone) | tt, slow_cold, fast_hot | met at all three: 451.4, 25.6 and 711.5 us; at slow_cold csa_out was last outside its band at 4,507.5 us, 25.6 us before the first decision at 4,533.1 us |

The crossing without a figure is listed in signoff/pending with these figures. The 0 nA case is met from commit 7f08329 on (448.1 us at tt), and the co-simulation's time reversal at the first clock edge after reset release has shown that a small change anywhere in the front end can decide whether a corner runs through. The bench's time at its slowest corner in CI is given in the README with the CI run.
