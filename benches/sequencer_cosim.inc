* calibration sequencer, co-simulated in Icarus through d_cosim, with its 2 MHz clock
* The including deck first includes the d_cosim model seq_cosim that make cosim writes:
* build/cosim/subpix_seq_model.inc (long count of 16 cycles, no settle phase) for benches
* that start from the operating point, build/cosim/subpix_seq_product_model.inc (the
* product counts) for the start-up bench.

* The clock is a digital oscillator: its edges are events of the co-simulation and no
* analog source, so they add no breakpoints and no short steps to the transient.
* With init_phase 144 degrees it is high at the operating point, falls at 300 ns and rises at
* 550 ns and every 500 ns after: the rises of the analog clock it replaced, less the first one
* at 50 ns, which fell in the power-up reset of every bench.
vseq_clock seq_clock_ctl 0 1
aseq_clock seq_clock_ctl clk_d seq_clock
.model seq_clock d_osc cntl_array=[0 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=144
+ rise_delay=1n fall_delay=1n

* thresholds at exactly vddd/2, so that no unknown state reaches the synchroniser
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n

* every output is low at the operating point and takes its reset value within
* the first few ns of the transient (trim 10000, cal 1, settle 0, done 0)
aseq_in [rst_n start nine_reads disc_out] [rst_n_d start_d nine_reads_d disc_d] seq_in
aseq [clk_d rst_n_d start_d nine_reads_d disc_d] [done_d cal_d settle_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq_cosim
aseq_out [done_d cal_d settle_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cal settle trim4 trim3 trim2 trim1 trim0] seq_out
