* calibration sequencer, co-simulated in Icarus through d_cosim
* make cosim writes the d_cosim model, whose long count of 16 cycles and missing settle
* phase suit benches that start from the operating point
.include ../build/cosim/subpix_seq_model.inc

* thresholds at exactly vddd/2, so that no unknown state reaches the synchroniser
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n

* every output is low at the operating point and takes its reset value within
* the first few ns of the transient (trim 10000, cal 1, settle 0, done 0)
aseq_in [clk rst_n start nine_reads disc_out] [clk_d rst_n_d start_d nine_reads_d disc_d] seq_in
aseq [clk_d rst_n_d start_d nine_reads_d disc_d] [done_d cal_d settle_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq_cosim
aseq_out [done_d cal_d settle_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cal settle trim4 trim3 trim2 trim1 trim0] seq_out
