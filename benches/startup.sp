Subpix channel start-up from a supply ramp with the power-up reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice
.include ../build/cosim/subpix_seq_model.inc

.param agnd_v = 0.6
.param vth_v = 0.56
.param t_supply = 10u
.param t_release = 20u
.param t_gain = 1.15m
.param dv_gain = -8m

* supplies, references and reset ramp together; dc values give the settled operating point
vvdd vdd 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
vvddd vddd 0 dc {vddd} pwl(0 0 {t_supply} {vddd})
vagnd agnd_src 0 dc {agnd_v} pwl(0 0 {t_supply} {agnd_v})
ragnd agnd_src agnd 1k
vvth vth_src 0 dc {vth_v} pwl(0 0 {t_supply} {vth_v})
rvth vth_src vth 1k
iiref vdd iref dc 1u pwl(0 0 {t_supply} 1u)

* detector and injection
cdet in 0 100f
ileak in 0 dc 100p pwl(0 0 {t_supply} 100p)
vinjg inj_a 0 pwl(0 0 {t_gain} 0 {t_gain+20n} {dv_gain})
rinj inj_a inj_c 50
xcinj inj_c in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
vcm cm_a 0 pwl(0 0 0.2u 0 1.2u 1)
xcm cm_a cm_b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
vcms cm_b 0 0

* clock, power-up reset and static pins
vclk clk_src 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vddd})
rrst rst_src rst_n 100
vstart start_src 0 0
rstart start_src start 100
vnine nine_src 0 dc {vddd} pwl(0 0 {t_supply} {vddd})
rnine nine_src nine_reads 100
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 100
vsettle settle_src 0 0
rsettle settle_src settle 100

xch in agnd vth iref coarse cal settle trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 channel

* product sequencer, with its long wait after reset
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n
aseq_in [clk rst_n start nine_reads disc_out] [clk_d rst_n_d start_d nine_reads_d disc_d] seq_in
aseq [clk_d rst_n_d start_d nine_reads_d disc_d] [done_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq_cosim_product
aseq_out [done_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cal trim4 trim3 trim2 trim1 trim0] seq_out

.option method=gear reltol=1e-4
.save v(xch.shp_out) v(xch.csa_out) v(done) i(vcms)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* One transient, because the co-simulated sequencer runs once a process: supply ramp
* from zero, reset released at t_release, and a 1,000 e- gain pulse at the end, once
* the baseline has settled, which also gives the settled level.
tran 20n 1.2m uic
meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
meas tran shp_base avg v(xch.shp_out) from=1.1m to=1.1495m
meas tran shp_min min v(xch.shp_out) from=1.15m to=1.156m
let gain = (shp_base - shp_min) / (cinj * 8m / q_e)
let gain_uv = gain * 1e6
echo "gain_uv_e = $&gain_uv"
let away = abs(v(xch.shp_out) - shp_base) - 10 * gain
meas tran last_away when away=0 fall=last from=0 to=1.1m
meas tran done_at when v(done)=0.7 rise=1
let settle_us = (last_away - 20u) * 1e6
let done_us = done_at * 1e6
echo "settle_after_reset_us = $&settle_us"
echo "calibration_done_us = $&done_us"
wrdata startup.dat v(xch.shp_out) v(xch.csa_out) v(done)
.endc
.end
