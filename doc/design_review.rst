Design review
=============

The channel plan was reviewed before design work (rows 1 to 8), and the first cut was then
simulated from a supply ramp, at the crossings of the specification's ranges and at single
corners, which found rows 9 to 19. The start-up runs at 0 and 1 nA found rows 20 and 21, the
model's calibration record row 22, and the redesign of the leakage compensation row 23. Row P1
is a case found by a second reading of the plan and the specification. The built channel was
then measured at flux, on stepped supplies and at the threshold, which found rows 24 to 41;
rows 24 to 29, 33 and 35 concern the front end and are answered in the design, while rows 30
to 32, 34 and 36 to 41 concern the discriminator at the threshold, the pixel logic and the drawn
channel, which are not built yet. Row 42 is a fault of the documents. Each finding was fixed
in the plan, or in the design where the plan was silent, except row 22, which the product's
nine reads answer. No limit of the specification was eased. The last column names the bench,
test or run that covers the finding in this project; a cover that is not built yet, or a
figure still missed, is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - csa_out driving the shaper's R1 directly: the CSA loop gain falls to about 1 in the fine
       range, its closed-loop output resistance adds to R1, the gain drops to 52 to 63 uV/e-, the
       peaking reaches 1.62 us at slow_cold and the tail after the burst lifts the 250 e- pulses
       to the threshold
     - serious
     - source follower of about 2.5 uA between csa_out and R1, its output resistance at most 10%
       of R1 at every corner and counted in R1; it is an NMOS in its own p-well, because the kit
       PMOS leaves no headroom
     - pulse bench (peaking rows at every corner, and the follower's output resistance printed as
       rout_follower_kohm and rout_follower_pct); channel bench (250 e- pulses after the burst)
   * - 2
     - calibration 8 us after power-up while the CSA still restores its DC state through 2 to 5 pA:
       34 to 85 e- of shift are trimmed in
     - serious
     - power-up reset waits a long count that covers the settle measured from a supply ramp at
       the worst corner (see rows 9 to 12); a start pulse recalibrates after 8 us, when the analog
       is settled
     - row startup (command bench startup, every corner); both waits in rtl/subpix_seq.sv, checked
       at the product and at short counts by the sequencer bench (row sequencer_bench)
   * - 3
     - tau = 1.0 us leaves no room at slow_cold: 1.39 to 1.42 us peaking even with an ideal CSA
     - serious
     - tau1 = tau2 of about 0.9 us
     - pulse bench, peaking rows at every corner
   * - 4
     - "set the bit, drop it on a high" ends 0 to 1 LSB from the trip point, up to 33 e- of
       quantisation instead of 16
     - serious for the main figure
     - a half unit joins the pedestal side only while cal = 1, so the result lies within
       +-0.5 LSB once it is removed
     - trim bench (residual rows over 40 samples); the half unit is printed by benches/disc.sp as
       half_unit_mv; the sequencer bench checks the final code against the expected one over a
       sweep of offsets (row sequencer_bench)
   * - 5
     - trim DAC current under-counted (47 always-on units are 1.88 uA, not 1.5 uA)
     - moderate
     - budget corrected to 1.9 uA with the half unit, channel 23.9 uA
     - power row at tt (channel bench)
   * - 6
     - the 5 fF MIM Cf spreads -21 to +25% over corners: 306 mV at the shaper at fast_hot for
       3,000 e-, 254 mV at the CSA for the count burst
     - moderate
     - swing budgets of 260 mV at the CSA and 310 mV at the shaper, follower headroom checked at
       slow_cold
     - linearity rows at fast_hot; channel bench at fast_hot
   * - 7
     - the gain pulse before calibration in the same transient leaves the shaper 16 to 40 e- off
       its baseline at the MSB decision
     - moderate
     - the gain comes from a separate short transient; the main transient starts again from the
       operating point
     - the co-simulated sequencer can run once an ngspice process, so the channel bench puts
       its gain pulse after the calibration in the same transient and sets vth when it stops
       there; the first counted pulse comes 15 us after it. The trim bench takes its gain
       pulse after both ramps
   * - 8
     - Krummenacher current ranges disagreed between the bias and CSA budgets
     - moderate
     - Ikrum 4 to 10 pA, discharge 2 to 5 pA, in both
     - cells/bias.spice and cells/csa.spice size comments (Ikrum 5.9 pA at tt, 5.7 pA at slow_cold, 7.9 pA at fast_hot in single-corner runs)
   * - 9
     - the CSA is dead for tens of milliseconds after power-up while the sequencer calibrates at
       0.41 ms: the pbias filter slews at about 78 V/s, then csa_out swings rail to rail while
       ikrum_half slews at picoamp rates (within 10 e- only after 56 ms at tt, 76 ms at slow_cold)
     - serious
     - a settle output of the sequencer (3,000 cycles, 1.5 ms at 2 MHz) bypasses both gate-line
       filters, holds kdiv3 and drives ikrum_half from a fast pair; the long count is 9,000 cycles
       (4.5 ms)
     - row startup (command bench startup at every corner); make startup-0na and startup-1na;
       doc/startup.md
   * - 10
     - a weak hold of ikrum_half cannot reach its level within the settle phase
     - serious
     - ikrum_half is joined to a diode 840 times the compensation device, fed by the fast pair
       with up to 120 nA
     - row startup
   * - 11
     - the gate of the Ikrum/2 source (kdiv3) starts at vdd and is moved by 7 pA
     - serious
     - kdiv3 is joined to a hold node sunk by a copy of the kdiv2 diode while settle is high
     - row startup
   * - 12
     - after release ikrum_half moves only on the main pair's imbalance, and an integrating fast
       pair winds up while csa_out sits on a rail (seen: a rail-to-rail limit cycle at tt)
     - serious
     - the fast pair drives a diode rather than a capacitor, so its drive is proportional and the
       CSA is the only integrator; it balances near 100 pA, and Cg is 1 pF so that the ikrum_half
       mode decays in about 0.33 ms after release; the pass switch has a dummy for its charge
     - row startup; doc/failures/startup-fast-pair-windup.md
   * - 13
     - isolated p-wells (follower body at csa_out, shaper pair body at its tail) without a deep
       n-well in the netlist; the shaper tail sink had 55 mV against a 64 mV saturation voltage
       at slow_cold
     - serious
     - the kit's sky130_fd_pr__diode_pw2nd_05v5 at each body with the well's estimated area and
       perimeter, cathode on vdd (a heavier junction than the kit's parasitic p-well to deep
       n-well model); the shaper pair became nfet_01v8_lvt, which leaves the tail sink 76 mV above
       saturation at slow_cold
     - every transistor row at every corner; pulse.tail_margin_mv printed at every corner
   * - 14
     - benches injected through different capacitors (about 8 fF and 35 fF)
     - moderate
     - one 10 fF MIM in benches/injection.inc for every bench, counted at the CSA input; the noise
       bench includes cells/channel.spice
     - enc row (noise bench)
   * - 15
     - linearity points scaled for a nominal capacitor reached only 80% of full scale at fast_hot
     - moderate
     - points from 10 to 100% of full scale, scaled from the capacitor measured in the same run
     - inl rows (linearity bench)
   * - 16
     - peaking time outside 0.8 to 1.4 us at two crossings (1.484 us fine at ff, 1.98 V, 85 C,
       high R and C; 0.766 us coarse at ss, 1.62 V, -40 C, low R and C)
     - moderate
     - a die-level peaking select (peak_long, peak_short) set once at production test from a
       fine pulse at 27 C and 1.8 V; the pulse, noise and linearity benches repeat the test at
       every corner
     - signoff/crossings.toml (peaking rows at both mended crossings, in CI); make crossings;
       doc/crossings.md
   * - 17
     - the start-up bench does not fit in CI at 10 MHz
     - serious
     - sequencer clock 2 MHz (reads 3 cycles apart, short wait 16 cycles), long count 9,000
       cycles, maximum step one clock period except around the gain pulse, the bench listed
       first; the clock is a digital oscillator of the co-simulation, whose edges add no
       breakpoints (about 70 s at tt against 29 minutes with an analog clock)
     - CI time, recorded with the bench's slowest corner in the README
   * - 18
     - the benches' sequencer build would keep settle high through calibration and counting
     - serious
     - the bench build has no settle phase; the channel and trim benches fail when settle is high
       at the first decision
     - channel and trim benches (settle_at_first_decision_v); the sequencer bench checks settle
       in each build, the bench build of the Makefile among them (row sequencer_bench)
   * - 19
     - the start-up figure could pass a dead or railed CSA
     - moderate
     - settled levels from a separate operating point of the same circuit with settle low; the
       bench fails when the 1,000 e- pulse after done gets no answer
     - row startup; tests/test_startup.py
   * - 20
     - the fast start cannot follow 1 nA: its largest compensation, the 120 nA tail over the
       diode ratio, is about 290 pA at tt, so the CSA stays railed through the settle phase
     - serious
     - a 2 uA tail while settle is high (120 nA after), and a pair of one lvt unit against eight,
       which balances between 100 pA and 1 nA
     - make startup-1na (csa_out 91 mV above its level within 0.1 ms at tt); row startup at
       every corner and at the six crossings
   * - 21
     - the Krummenacher loop oscillates from about 500 pA up at tt and slow_cold and at 1 nA at
       fast_hot, from the operating point too (a 1,000 e- pulse starts a growing oscillation of
       some 0.75 ms period); enc_1na is a .noise figure about an operating point that does not
       hold
     - serious
     - a loop-gain run broken at the pair's gates found the cause: the damping falls as the
       square root of the leakage, and the stacked 15 um pair delayed the proportional current.
       The pair is one 8 um device a side, and a 6 fF capacitor from the fast pair's diode node
       (kfo, inverted csa_out) to ikrum_half adds a proportional drive that grows with the
       leakage; 16 fF more are switched in for the coarse range
     - rows pm_krummenacher_fine, _coarse, _fine_1na and _coarse_1na (loop bench, broken at the
       CSA's krum_in pin, every corner); make ring; make startup-1na;
       doc/failures/frontend-krummenacher-oscillation.md
   * - 22
     - with the read noise of the noise bench (ENC about 61 e- rms), one read a decision leaves
       about 20% of pixels outside +-60 e- after trim, and nine reads about 1% (model, 10,000
       pixels a corner); the residual rows are judged on transients, whose devices are silent
     - serious for one read, moderate for nine
     - none in the circuit: the product uses nine reads, as the specification sets, and the
       noise-limited nine-read residual is reported; one read stays a mode for test
     - make model-calibration (doc/model.md); row residual_nine_read_noise (noise bench)
   * - 23
     - the coarse range needs about five times the fine range's damping, and a switch on
       ikrum_half would leak tens of pA into it at fast_hot, as the fast start's switch did
     - serious
     - the extra 16 fF keeps one plate on ikrum_half and switches the other between kfo and vdd
     - rows pm_krummenacher_coarse and _coarse_1na (loop bench, every corner); make ring
   * - P1
     - a start pulse during the power-up wait: if start may cut the long wait short (as the
       benches would like), a host that pulses start 10 us after releasing rst_n calibrates
       while the CSA is still settling, stores a wrong code and asserts done
     - serious
     - start is ignored during the power-up wait and during a search; the long count is a
       parameter that the co-simulation build for the benches overrides (80 cycles), because
       the benches start from the operating point
     - rtl/subpix_seq.sv; the bench build in the Makefile (cosim); the sequencer bench's early
       start pulses at the product count (row sequencer_bench)
   * - 24
     - the shaper's baseline moves with the rate (C1 holds the mean of shp_out at agnd): +148,
       +295 and +459 e- at 50, 100 and 200 kcps, so the effective threshold follows the local flux
     - serious
     - a pole-zero copy of the Krummenacher pair in the shaper cancels the CSA's return, and a
       slow one-sided baseline holder on the first stage's reference keeps the baseline at agnd;
       a resistor across C1 alone would not hold it, because the leakage compensation returns the
       mean signal current as if it were leakage
     - rows rate_counted_beam_on, rate_counted_steady and rate_baseline_steady (rate bench, every
       corner; sign-off run of 5532dc5: at least 75% and 72% counted, baseline within 17.0 e-); 50 and 200 kcps reported (rate_sweep, tt); doc/rate.md
   * - 25
     - the CSA returns at Ikrum/2 of about 3.5 pA: a beam switched on at 100 kcps rails csa_out,
       and one 30,000 e- hit blinds the fine range for 450 to 500 us
     - serious
     - Ikrum/2 of 42 pA fine and 420 pA coarse (nine more tail and Ikrum/2 units switched in by
       the range), return time constant about 5 us in both ranges; below the 50 pA planned,
       because the pair and the compensation device set the ENC; damping, fast start and
       compensation capacitor redone for it
     - rows recovery_3000 and recovery_30000 (recovery bench, every corner; 6 us and at most 94 us in the same run);
       startup and the Krummenacher margin rows; make startup-0na, startup-1na (doc/startup.md);
       doc/failures/frontend-krummenacher-return.md
   * - 26
     - the kit's model gives the weak-inversion devices at the input only part of 2qI (xlc 0.68
       at 100 pA and 0.43 at 1 nA at tt, xkb 0.21 in the design of the time), so the ENC was
       about 3 e- low at 100 pA and 22 e- at 1 nA
     - moderate
     - the noise bench measures each device's share against the detector's 2qI at the same node
       and adds the missing part through a shot generator beside them; the input device is lvt,
       the cascode lines quieter, to keep the ENC within 70 e- with the larger Ikrum
     - rows enc and enc_1na (noise bench, every corner; at most 68.5 e- at 100 pA, 155.6 e- at 1 nA in the same run); figure
       xlc_model_shot_fraction; doc/failures/bench-noise-model-shot.md
   * - 27
     - vss was both the CSA input's reference and the return of every driver: 10 mV on vss moved
       csa_out by 245 mV, about 770 e- a millivolt
     - serious
     - a vssd pin on every block and the channel, the return of every switch driver, DAC bit
       driver and the output inverter; vss carries the analog only
     - row supply_step_vssd (supply bench, every corner; at most 7.4 e- in the same run); tests/test_driver_return.py;
       doc/failures/supply-driver-return.md
   * - 28
     - vdd reached the CSA input through pcasc and the fold node: about 38 e- a millivolt
     - serious
     - a cascode holds the input device's drain, so the fold node may follow vdd; the range switch
       on the input is an nmos alone, with no pmos well on the input
     - row supply_step_vdd (every corner; at most 39.4 e- in the same run); doc/failures/frontend-vdd-fold-node.md
   * - 29
     - vddd reached the input through the n-well of the range switch xrp (13.5 e- for 10 mV)
     - moderate
     - xrp is removed: the range is static and fb sits at agnd, where the nmos half conducts alone
     - row supply_step_vddd (every corner; at most 0.8 e- in the same run)
   * - 33
     - gmin of 1e-12 S across every junction is about 1 pA on nodes that carry a few pA (csa_out
       32.7 mV off agnd at slow_cold)
     - moderate
     - every bench runs at gmin 1e-15 (benches/injection.inc, and the option lines of the block
       benches), with 1,000 iterations a gmin step, because one trim sample at slow_cold fell to a
       transient operating point without them
     - every bench; doc/failures/frontend-gmin-picoamp.md
   * - 35
     - CI took 47 minutes on a clean clone, the 40 trim samples 193 of its 293 CPU-minutes
     - moderate
     - the trim bench locates each trip point with a fast ramp and measures it with a ramp of
       +-6 mV at the old slope, 37 us of transient in place of 108 us; its figures agree with the
       old deck's on the same dies within 0.025 e-
     - CI time, the clean-clone CI run of 6b699f5 took 20 min 12 s on 8 cores (it failed on recovery_30000, which the next commit answers)
   * - 42
     - supply figures without their 100 ns edge, and result tables of af8f042 after the front end's rework
     - moderate
     - the edge is named; tables regenerated from the CI run of b9b78ef
     - README, doc/datasheet.md
