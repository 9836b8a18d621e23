# Subpix pixel channel

Subpix is one photon-counting pixel channel for an industrial X-ray imager, built at transistor level on SKY130 (sky130A) for a 1.8 V supply (1.62 to 1.98 V) and -40 to 85 C. The detector charge (electrons, so a negative input charge) is integrated by a charge-sensitive amplifier (CSA) with a switched feedback capacitor, shaped by a CR-RC filter with a 1 us peaking time and compared with a global threshold by a two-stage discriminator. Each channel trims its own discriminator offset at start-up with a 5-bit current DAC, driven by a SystemVerilog sequencer that searches by successive approximation with majority reads, so that one threshold serves the whole matrix.

```
 detector        +---------+ csa_out  +--------+ shp_out +---------------+ disc_out
 100 fF, leakage-| CSA     |--------->| CR-RC  |-------->| discriminator |--------> sequencer
 Cinj 10 fF MIM--| Cf fine |  (NMOS   | shaper |  vth -->| stage 1 | 2   |
                 | Cf coarse, follower)| peak   |         |  ^ trim DAC   |
                 | Krummenacher, fast  | select |         +--|------------+
                 | start   |           +--------+            | trim[4:0], cal
                 +---------+                                 |
   iref -> bias mirrors -> every block    settle <---------- subpix_seq (SystemVerilog, 2 MHz)
```

## Blocks

Each block is one subcircuit in cells/, and cells/channel.spice wires them with estimated wire loads on in, csa_out and shp_out.

| block | cell | function |
|---|---|---|
| bias | bias.spice | iref into a diode, mirrored to every block. Cascode voltages come from diode stacks and the Krummenacher current (83 pA at tt) from subthreshold dividers, whose gate lines kdiv2 and kdiv3 also feed the coarse range's extra units in the CSA. The CSA gate lines are RC-filtered, and the filters are bypassed while settle is high. |
| CSA | csa.spice | Folded cascode with an lvt NMOS input device, whose drain is held by a cascode so that the fold node may follow vdd, and a 5 fF MIM feedback capacitor, to which the coarse range adds 45 fF through an NMOS switch. Krummenacher feedback returns each pulse with Ikrum/2 of 42 pA (fine) or 420 pA (coarse, nine more tail and Ikrum/2 units switched in), so that both ranges return in about 5 us, and absorbs the detector leakage. A 10 fF capacitor from the fast pair's diode node (an inverted copy of csa_out) to the compensation node damps that loop in proportion to the leakage. An NMOS source follower in its own p-well over a deep n-well buffers csa_out toward the shaper. While settle is high, an auxiliary Krummenacher pair drives the compensation node (fast start). |
| shaper | shaper.spice | One amplifier with R1 and C1 at its input and R2 parallel C2 in feedback (kit high-po resistors and MIM capacitors), output baseline at agnd. Two static pins switch segments of C1 and C2 for the peaking select. A copy of the Krummenacher pair, scaled by C1/Cf, drives the summing node from the C1 node and cancels the CSA's return (pole-zero). A slow one-sided baseline holder moves the first stage's reference from a 1.5 pF capacitor, pulling hard while shp_out sits on the baseline side of agnd and weakly during a pulse, so that the baseline between pulses stays at agnd at a steady flux (doc/rate.md). |
| discriminator | disc.spice | Transmission gates select agnd (cal = 1) or vth as the threshold. PMOS-input first stage, into whose output node the trim current is summed against a fixed pedestal on the other node, then a second gain stage and an output inverter on vddd. No hysteresis. Drawn and extracted. |
| trim DAC | trim_dac.spice | 31 separate unit current sources in binary groups (1, 2, 4, 8, 16), each steered to the discriminator or to a dump by its own driver, plus a 16-unit pedestal and a half unit that joins the pedestal side only while cal = 1. Common-centroid units with dummies. Drawn and extracted. |
| sequencer | rtl/subpix_seq.sv | Two-flop synchronisers on disc_out and start, the settle phase and long count after reset, the short wait after a start pulse and the successive-approximation search. Co-simulated with the transistors in ngspice through d_cosim. |

## Ranges

The range is a static pin. In the fine range the coarse plate is shorted to the CSA output, so it carries no charge. The CSA gain below is q/Cf from the drawn capacitor values. The measured gains at each corner are in the results.

| range | coarse | feedback capacitor | full scale | CSA gain, q/Cf | detector |
|---|---|---|---|---|---|
| fine | 0 | 5 fF | 3,000 e- | 32 uV/e- | silicon |
| coarse | 1 | 50 fF | 30,000 e- | 3.2 uV/e- | CdTe |

The shaper output falls below agnd for a detector pulse. The threshold vth is therefore placed below the shaper baseline (agnd) by the threshold charge times the gain at the discriminator input, and disc_out is high while shp_out is below the selected threshold.

## Ports

### Channel (cells/channel.spice)

| port | direction | kind | use |
|---|---|---|---|
| in | input | analog | CSA input, to the detector and the injection capacitor |
| agnd | input | analog reference | 0.6 V, fixed over supply, through 1 kOhm. CSA baseline, shaper reference and calibration threshold |
| vth | input | analog reference | global threshold through 1 kOhm, below agnd by the threshold charge times the gain |
| iref | input | analog | 1 uA reference current |
| coarse | input | static digital | range select, 1 = coarse |
| cal | input | digital, from the sequencer | threshold select, 1 = agnd, 0 = vth. Also switches in the half unit of the trim DAC |
| settle | input | digital, from the sequencer | fast start of the front end while high |
| peak_long, peak_short | input | static digital | peaking select, set once a die at production test (doc/crossings.md) |
| trim4 to trim0 | input | digital, from the sequencer | trim DAC code, trim4 the MSB |
| disc_out | output | digital on vddd | discriminator output, to the sequencer and the counter |
| vdd | supply | | analog supply |
| vddd | supply | | logic interface supply (switch drivers, DAC drivers, output inverter) |
| vss | supply | | analog ground, the CSA input's reference, joined to the sensor's return at one point. NMOS bodies in the substrate are on it |
| vssd | supply | | return of every switch driver, DAC bit driver and the output inverter, and of the pixel logic |

### Sequencer (rtl/subpix_seq.sv)

| port | direction | use |
|---|---|---|
| clk | input | sequencer clock, 2 MHz |
| rst_n | input | power-up reset, active low. Its release starts the settle phase and the long count |
| start | input | recalibration request. Only a rising edge seen in IDLE counts, so it must stay high over at least one rising clock edge |
| nine_reads | input | static, 1 = majority of nine reads a decision, 0 = one read. The product uses nine |
| disc | input | disc_out of the channel, through a two-flop synchroniser |
| trim[4:0] | output | DAC code, 10000 (mid-scale) in reset and at the start of every search |
| cal | output | threshold select, 1 from the first clock after reset until the search ends |
| settle | output | fast start of the front end, high in reset and through the settle phase |
| done | output | calibration finished, low from reset, and from a start pulse, until the search ends |

Inside ngspice the sequencer is one d_cosim instance with one input vector {clk, rst_n, start, nine_reads, disc} and one output vector {done, cal, settle, trim[4:0]} (rtl/subpix_seq_cosim.sv).

## Trim procedure

Power-up proceeds in this order:

1. The supplies, iref, agnd and vth come up with rst_n low. In reset settle is high, cal is low and trim is 10000.
2. When rst_n is released, the sequencer stays in SETTLING for SETTLE_WAIT clock cycles. cal rises on the first clock, so the discriminator compares shp_out with agnd. While settle is high the bias filters are bypassed, the picoamp nodes of the leakage compensation are driven by strong copies, and the auxiliary Krummenacher pair holds the compensation node at the level that the real leakage needs.
3. settle falls, every fast-start path opens, and the main Krummenacher pair takes over. The sequencer waits out the rest of its long count (LONG_WAIT from reset) in WAITING, which covers the settling that the start-up bench measures at the worst corner with margin.
4. In SEARCHING the sequencer sets each trim bit from the MSB down, reads disc_out READ_GAP clock cycles apart, and drops the bit on a majority of highs (five of nine, or the one read). The next bit is set in the same clock. Because disc_out passes two synchroniser flops, the first read of a bit sees disc_out one clock period after the code changed. The half unit, present only while cal is high, centres the result, so the kept code lies within half an LSB of the trip point once it is removed.
5. After bit 0 the sequencer enters IDLE with the kept code, cal falls so the discriminator compares with vth, and done rises.

A rising start seen in IDLE recalibrates. It passes the same two-flop synchroniser, so the short wait (SHORT_WAIT cycles in WAITING, without settle, because the analog is already settled) begins on the third clock edge after start rises. The search then runs as after power-up. A start pulse during the long count, the short wait or a search is lost.

The state table gives the outputs and the length of each state at the clock of the co-simulation. The counts are the RTL defaults of the product build.

<!-- table timing, generated by subpix/datasheet.py from rtl/subpix_seq.sv -->
| state | settle | cal | trim[4:0] | done | clock cycles | at 2 MHz |
|---|---|---|---|---|---|---|
| reset (rst_n low) | 1 | 0 | 10000 | 0 |  |  |
| SETTLING | 1 | 1 | 10000 | 0 | 3,000 | 1.5 ms |
| WAITING, after reset | 0 | 1 | 10000 | 0 | 6,000 | 3 ms |
| WAITING, after a start pulse | 0 | 1 | last result | 0 | 16 | 8 us |
| SEARCHING, one bit, one read | 0 | 1 | bit under test set | 0 | 3 | 1.5 us |
| SEARCHING, one bit, nine reads | 0 | 1 | bit under test set | 0 | 27 | 13.5 us |
| SEARCHING, five bits, one read | 0 | 1 | search | 0 | 15 | 7.5 us |
| SEARCHING, five bits, nine reads | 0 | 1 | search | 0 | 135 | 67.5 us |
| IDLE | 0 | 0 | result | 1 |  |  |
<!-- end of table timing -->

The benches that start from the operating point use a second build of the same RTL with no settle phase and a short long count, because their analog is settled at time zero. The start-up bench uses the product build.

<!-- table builds, generated by subpix/datasheet.py from rtl/subpix_seq.sv and the Makefile -->
| build | settle phase | long count from reset | first trim decision from reset, nine reads |
|---|---|---|---|
| product (RTL defaults) | 3,000 (1.5 ms) | 9,000 (4.5 ms) | 9,027 (4.514 ms) |
| benches that start from the operating point | none | 16 (8 us) | 43 (21.5 us) |
<!-- end of table builds -->

After done, vth is set from the gain at that corner to the wanted threshold. The channel bench places it at 500 e- and counts pulses of 1,000 e- and 250 e- spaced 5 us apart.

## Results

Every table of this section is generated from one sign-off run by `python3 -m subpix.datasheet`, and its marker names that run.

<!-- table run, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| run | sign-off version | verdict | release |
|---|---|---|---|
| CI run of commit b9b78ef | 1.6c | PASS | no |
<!-- end of table run -->

### Sources

Each figure comes from a bench of signoff/subpix.toml, run at the corners of the specification and with fixed-seed mismatch samples where the row asks for them.

<!-- table corners, generated by subpix/datasheet.py from signoff/subpix.toml -->
| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | R high, C high |
| fast_hot | ff | 1.98 V | 85 C | R low, C low |
<!-- end of table corners -->

The bias, CSA and shaper are simulated from their schematics, with junction areas and estimated wire loads. The discriminator and trim DAC are drawn by layout/draw.py and every bench simulates their extracted netlists (capacitance only). Figures of the model bench come from the Verilog-A model of the CSA and shaper, compared with the schematic, and the table gives the netlist of every bench. The run folders are under build/signoff/subpix/ of the run named.

<!-- table sources, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| bench | deck or command | corners in the run | run folders | netlist |
|---|---|---|---|---|
| startup | `python3 -m subpix.startup_bench --leakage $startup_leakage` | tt, slow_cold, fast_hot | spec/startup/ | schematic, with disc and trim_dac extracted |
| noise | `benches/noise.sp` | tt, slow_cold, fast_hot | spec/noise/ | schematic, with disc and trim_dac extracted |
| loop | `benches/loop.sp` | tt, slow_cold, fast_hot | spec/loop/ | schematic, with disc and trim_dac extracted |
| pulse | `benches/pulse.sp` | tt, slow_cold, fast_hot | spec/pulse/ | schematic, with disc and trim_dac extracted |
| linearity | `benches/linearity.sp` | tt, slow_cold, fast_hot | spec/linearity/ | schematic, with disc and trim_dac extracted |
| supply | `benches/supply.sp` | tt, slow_cold, fast_hot | spec/supply/ | schematic, with disc and trim_dac extracted |
| trim | `python3 -m subpix.channel_bench trim` | tt (20 samples), slow_cold (10 samples), fast_hot (10 samples) | spec/trim/ | schematic, with disc and trim_dac extracted |
| channel | `python3 -m subpix.channel_bench channel` | tt, slow_cold, fast_hot | spec/channel/ | schematic, with disc and trim_dac extracted |
| sequencer | `python3 -m subpix.sequencer_bench bench` | tt | spec/sequencer/ | RTL in Icarus |
| reset | `python3 -m subpix.sequencer_bench reset` | tt | spec/reset/ | RTL in Icarus |
| flow | `python3 -m subpix.flow_bench` | tt | spec/flow/ | sky130hd OpenROAD flow of the RTL |
| model | `python3 -m subpix.model_bench` | tt, slow_cold, fast_hot | spec/model/ | Verilog-A model against the schematic |
| rate | `python3 -m subpix.rate_bench rate` | tt, slow_cold, fast_hot | spec/rate/ | schematic, with disc and trim_dac extracted |
| rate_sweep | `python3 -m subpix.rate_bench rate_sweep` | tt | spec/rate_sweep/ | schematic, with disc and trim_dac extracted |
| recovery | `python3 -m subpix.rate_bench recovery` | tt, slow_cold, fast_hot | spec/recovery/ | schematic, with disc and trim_dac extracted |
<!-- end of table sources -->

The last column of each results table names the bench and its figure, and the sources table gives that bench's run folders and netlist. A cell that reads "not run" has no value in the run. "no row" means that the specification holds that figure at other corners only. Sample rows give the smallest and largest value of the samples at that corner.

### Front end

ENC is a .noise estimate at the shaper output, referred to the input with the gain of a transient pulse at the same corner, with the detector's shot noise modelled. The nine-read residual is that ENC over the noise reduction of a majority of nine reads. The pulse, noise and linearity benches first repeat the production peaking test inside the deck and then measure with the select that it chooses. The shaper margin is the worst of the three peaking selects.

<!-- table results, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| figure | limit | tt | slow_cold | fast_hot | unit | status | bench figure |
|---|---|---|---|---|---|---|---|
| ENC, fine range, 100 pA | at most 70; stretch, at most 50 | 67.14 | 65.15 | 68.53 | e- rms | enc met, enc_stretch missed (stretch) | `noise.enc_e` |
| ENC, fine range, 1 nA | reported | 155.6 | 154.4 | 156.1 | e- rms | reported | `noise.enc_1na_e` |
| nine-read trim residual from noise | reported | 27.28 | 26.47 | 27.85 | e- rms | reported | `noise.residual9_e` |
| peaking time, fine range | 0.8 to 1.4 | 1.105 | 1.062 | 1.135 | us | met | `pulse.tpeak_fine_us` |
| peaking time, coarse range | 0.8 to 1.4 | 1.049 | 1.003 | 1.076 | us | met | `pulse.tpeak_coarse_us` |
| INL, fine range | at most 3 | 0.1765 | 0.1606 | 0.4319 | % FS | met | `linearity.inl_fine_pct` |
| INL, coarse range | at most 3 | 0.03372 | 0.03925 | 0.0543 | % FS | met | `linearity.inl_coarse_pct` |
| CSA phase margin, fine range | at least 55 | 88.72 | 89.16 | 89.17 | deg | met | `loop.pm_fine_deg` |
| CSA phase margin, coarse range | at least 55 | 66.9 | 68.99 | 66.43 | deg | met | `loop.pm_coarse_deg` |
| shaper phase margin, worst peaking select | at least 55 | 86.87 | 94.24 | 80.48 | deg | met | `loop.pm_shaper_deg` |
| leakage compensation loop phase margin, fine range, 100 pA | at least 55 | 70.94 | 72.21 | 68.7 | deg | met | `loop.pm_krum_fine_deg` |
| leakage compensation loop phase margin, coarse range, 100 pA | at least 55 | 75.7 | 75.92 | 74.88 | deg | met | `loop.pm_krum_coarse_deg` |
| leakage compensation loop phase margin, fine range, 1 nA | at least 55 | 63.91 | 64.01 | 61.95 | deg | met | `loop.pm_krum_fine_1na_deg` |
| leakage compensation loop phase margin, coarse range, 1 nA | at least 55 | 65.84 | 65.05 | 64.93 | deg | met | `loop.pm_krum_coarse_1na_deg` |
<!-- end of table results -->

### Trim and counting

The trim bench finds each trip point before and after a one-read calibration started by a start pulse in two steps: a fast ramp of vth locates it within about a millivolt, and a ramp of 5 mV/us across +-6 mV around it, up and back down, measures it. The two trip points of that ramp are averaged, so that the discriminator delay cancels. The offset before trim is taken with the code at 10000. The channel bench runs a nine-read calibration, sets vth at 500 e- from the gain measured in the same run, measures idle power and counts the pulses. Both are whole-channel transients with the co-simulated sequencer.

<!-- table trim, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| figure | limit | tt | slow_cold | fast_hot | unit | status | bench figure |
|---|---|---|---|---|---|---|---|
| residual offset after one-read trim | -60 to 60 | -14.89 to 8.562 (20 samples) | -10.2 to 14.08 (10 samples) | -9.276 to 6.873 (10 samples) | e- | met | `trim.residual_e` |
| offset before trim | reported | -300.7 to 173 (20 samples) | -418.6 to 165.4 (10 samples) | -220.4 to 102.6 (10 samples) | e- | reported | `trim.offset_before_e` |
| 1,000 e- pulses counted | 5 | 5 | 5 | 5 | of 5 | met | `channel.count_1000` |
| 250 e- pulses counted | 0 | 0 | 0 | 0 | of 5 | met | `channel.count_250` |
| channel power after calibration | at most 60 | 55.92 | no row | no row | uW | met | `channel.power_uw` |
<!-- end of table trim -->

### Start-up

The start-up bench ramps every supply and reference from zero with 100 pA of leakage and runs the product sequencer through its whole long count. The settle margin is the time of the first trim decision less the last time that csa_out or shp_out was more than 10 e- from its level at the operating point of the same circuit. A 1,000 e- pulse after done must be answered. The bench, its decks, its records at 0 and 1 nA and its runs at the six crossings are described in doc/startup.md.

<!-- table startup, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| figure | limit | tt | slow_cold | fast_hot | unit | status | bench figure |
|---|---|---|---|---|---|---|---|
| start-up settle margin, 100 pA | at least 0 | 2,816 | 2,824 | 2,889 | us | met | `startup.settle_margin_us` |
<!-- end of table startup -->

### Model and logic

These rows belong to the Verilog-A model of the CSA and shaper (doc/model.md), the sequencer's self-checking bench, its Icarus reset test and its OpenROAD flow.

<!-- table logic, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| figure | limit | tt | slow_cold | fast_hot | unit | status | bench figure |
|---|---|---|---|---|---|---|---|
| model peak error, fine range | at most 5 | 2.234 | 2.49 | 4.478 | % | met | `model.peak_error_fine_pct` |
| model peak error, coarse range | at most 5 | 1.776 | 2.077 | 1.174 | % | met | `model.peak_error_coarse_pct` |
| sequencer bench failures | at most 0 | 0 | no row | no row | failures | met | `sequencer.failures` |
| outputs unknown after reset | at most 0 | 0 | no row | no row | outputs | met | `reset.unknown_outputs` |
| routed sequencer, violations | at most 0 | 0 | no row | no row | markers | met | `flow.violations` |
| setup slack, slow corner | at least 0 | 396.4 | no row | no row | ns | met | `flow.setup_slack_slow_ns` |
| hold slack, slow corner | at least 0 | 0.6376 | no row | no row | ns | met | `flow.hold_slack_slow_ns` |
| setup slack, fast corner | at least 0 | 398.5 | no row | no row | ns | met | `flow.setup_slack_fast_ns` |
| hold slack, fast corner | at least 0 | 0.1615 | no row | no row | ns | met | `flow.hold_slack_fast_ns` |
| sequencer power, routed | reported | 6.681 | no row | no row | uW | reported | `flow.power_uw` |
<!-- end of table logic -->

### Power

The analog figure is the average power drawn from vdd and vddd by the whole channel, iref included, in an idle window after calibration, from a transient of the channel bench. The sequencer figure is the power that the OpenROAD flow reports for the routed sequencer, and reads "not yet run" until a run of the flow bench has given flow.power_uw.

<!-- table power, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| part | tt | slow_cold | fast_hot | unit | bench figure and netlist |
|---|---|---|---|---|---|
| analog channel after calibration | 55.92 | no row | no row | uW | `channel.power_uw`, schematic, with disc and trim_dac extracted |
| sequencer, routed (OpenROAD flow) | 6.681 | no row | no row | uW | `flow.power_uw`, sky130hd OpenROAD flow of the RTL |
<!-- end of table power -->

## Plots

The plots are drawn by `make plots` (subpix/plots.py) from the data files that the benches leave in their run folders, and each title names the run and the netlist.

![Shaper output, fine range, at the three corners](plots/pulse_fine.png)

![Shaper output, coarse range, at the three corners](plots/pulse_coarse.png)

The pulse plots show shp_out from its baseline divided by the injected charge, which the legend gives for each corner, because the bench scales its injection from the capacitor measured at that corner. Each corner runs with the peaking select that the bench's production test chose.

![Peak amplitude INL of both ranges](plots/inl.png)

The INL plot shows each linearity point from the least-squares line through the eight points, in percent of the line at full scale, which is how the INL rows are computed.

![Output noise spectrum](plots/noise.png)

The noise plot shows the output noise density of the .noise runs at 100 pA and 1 nA of leakage.

![Threshold ramps before and after trim](plots/trim_ramps.png)

![Threshold offset before and after trim, every sample](plots/trim_spread.png)

The trim bench writes vth and disc_out over its ramps (trim_ramps.dat), which the first plot shows for the typical sample with the largest offset before trim. The dashed lines are the averages of the rising and falling trip points. The second plot gives the offset before trim and the residual after it for every mismatch sample, computed from the same files by the bench's own measurement.

![Start-up from a supply ramp](plots/startup.png)

The start-up plot shows csa_out and shp_out from their operating-point levels in electrons (gains from the pulse after done) up to that pulse, on a scale that is linear within the 10 e- band. During the settle phase the fast start holds csa_out within some thousand electrons below its level, and shp_out comes into the band within that phase. When settle falls at 1.5 ms the main Krummenacher loop takes over and brings both into the band well ahead of the first trim decision.

## Crossings

The three sign-off corners pair slow transistors with high R and C and fast transistors with low R and C. Dies can combine them the other way, so the pulse, loop and start-up benches are also run at six crossings of supply, temperature, transistor corner and passive corner. The peaking spread over those crossings is wider than the specification's window, which the peaking select set at production test takes up. The crossings, the select, the test thresholds and the recorded runs are in doc/crossings.md. The crossings are make targets outside CI, and two of them are rows of signoff/crossings.toml.

## Layout

The discriminator and the trim DAC are drawn by layout/draw.py (gdstk) and checked by signoff/disc.toml and signoff/trim_dac.toml (DRC, LVS, extraction and one row each on the extracted block). `make layout-png` draws these pictures from the GDS.

![Discriminator layout](layout_disc.png)

![Trim DAC layout](layout_trim_dac.png)

## What is not met

The first table lists every item that failed in the run named, with the reason under which signoff/pending holds it, and every stretch row that was missed. The second lists the parts not yet built and the misses recorded outside the sign-off run, as signoff/pending gives them.

<!-- table open, generated by subpix/datasheet.py from CI run of commit b9b78ef -->
| check and row | what the run printed | pending reason |
|---|---|---|
| spec: enc_stretch (stretch) | 68.5332 e- rms (at most 50) at fast_hot; 3 values from 65.147 to 68.533, 3 outside | a stretch row gates nothing |
<!-- end of table open -->

<!-- table pending, generated by subpix/datasheet.py from signoff/pending -->
| item | reason |
|---|---|
| `startup_crossing_ff_hot_high_rc` | make crossings CROSSING_BENCHES=startup gives no figure at ff_hot_high_rc: ngspice's d_cosim stops with "time reversal in Icarus Shim VPI" at the first clock edge after reset release; a later release, slower bridge edges and a 100 ns maximum step were tried and stop the same way; the other five crossings meet the row, 2,489.3 to 2,995.8 us on commit 340a926 (doc/startup.md, doc/failures/bench-cosim-time-reversal.md) |
| `counter` | not built: the per-pixel 15-bit counter of the specification's later work; the count rows still count windows of the disc_out waveform in the channel bench, and the rate and recovery benches count every rising edge of disc_out |
| `timestamp_mode` | not built: the timestamp mode of the specification's later work, which needs the counter |
<!-- end of table pending -->

The residual rows are judged on transients, in which the devices make no noise. With the read noise of the noise bench, the model's calibration record (`make model-calibration`, doc/model.md, 10,000 pixels a corner) left about 20% of pixels outside +-60 e- after a one-read trim and about 1% after a nine-read trim, which is the product's setting. Its inputs are the trim and noise figures of the CI run of 5c8a51d, before the rework of the front end, so these figures no longer hold for the design as it stands.

The start-up records at other leakages are in doc/startup.md, and each design failure met so far has its own note in doc/failures/.

## Regenerating

After a whole sign-off run the tables and the plots are renewed from its folder:

```
python3 -m subpix.datasheet --report build/signoff/subpix/report.json --run "CI run of commit XXXX"
make plots PLOTS_RUN="CI run of commit XXXX"
```

The generator rewrites only the tables between the markers and the run named in each marker. It reads spec/values.csv beside the report for the values at each corner, signoff/subpix.toml for the rows and limits, and signoff/pending. It fails, and writes nothing, on a report or values file that it cannot read or that disagree.
