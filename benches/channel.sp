* Subpix channel: nine-read calibration, gain, idle power and count.
* Included by subpix.channel_bench after the corner's models, the cells and the peaking
* select (long_on, short_on) that the production test of the same die picked.

.param agnd_v = 0.6
.param vth_v = 0.6
.param t_ramp = 1
.param t_half = 1
.param ramp_height = 0
.param ileak_a = 100p
.param nine_v = {vddd}
.param t_release = 0.5u
.param dv_unit = 8m
.param t_gain = 82u
.param t_first = 97u
.param t_gap = 5u
.param big = 1
.param small = 0.25

.include channel_fixture.inc

.option method=gear reltol=1e-4
.save v(xch.shp_out) v(disc_out) v(done) v(settle) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vvdd) i(vvddd) i(vcms) v(vdd) v(vddd) v(peak_long) v(peak_short)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* The co-simulated sequencer runs once a process, so the whole bench is one transient:
* it stops to scale the injection from the measured capacitor, and again to set vth
* from the gain pulse, which comes after the calibration.
stop when time = 1.5u
stop when time = 88u
tran 5n 148u

meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
let dv1000 = 1000 * q_e / cinj
let cinj_ff = cinj * 1e15
echo "i_cm = $&i_cm" > channel_figures.txt
echo "cinj_ff = $&cinj_ff" >> channel_figures.txt
alter einj gain = $&dv1000
resume

meas tran shp_base avg v(xch.shp_out) from=81u to=81.95u
meas tran shp_min min v(xch.shp_out) from=82u to=87.5u
let gain = (shp_base - shp_min) / 1000
let gain_uv = gain * 1e6
echo "shp_base = $&shp_base" >> channel_figures.txt
echo "shp_min = $&shp_min" >> channel_figures.txt
echo "gain_uv_e = $&gain_uv" >> channel_figures.txt
let vth_set = shp_base - 500 * gain
alter vvth dc = $&vth_set
resume

meas tran i_vdd avg i(vvdd) from=78u to=81u
meas tran i_vddd avg i(vvddd) from=78u to=81u
meas tran v_vdd avg v(vdd) from=78u to=81u
meas tran v_vddd avg v(vddd) from=78u to=81u
let power = -(i_vdd * v_vdd + i_vddd * v_vddd) * 1e6
echo "i_vdd = $&i_vdd" >> channel_figures.txt
echo "i_vddd = $&i_vddd" >> channel_figures.txt
echo "v_vdd = $&v_vdd" >> channel_figures.txt
echo "v_vddd = $&v_vddd" >> channel_figures.txt
echo "power_uw = $&power" >> channel_figures.txt

meas tran done_at when v(done)=0.7 rise=1
let done_us = done_at * 1e6
echo "done_at = $&done_at" >> channel_figures.txt
echo "done_us = $&done_us" >> channel_figures.txt
if done_at gt 77u
  echo "error: calibration not done before the idle window"
  quit 1
end
let half = 0.5 * v_vddd
let first_decision = -1
meas tran first_decision when v(trim3)=$&half rise=1
if first_decision lt 0
  echo "error: no first trim decision"
  quit 1
end
meas tran settle_first find v(settle) at=$&first_decision
echo "first_decision = $&first_decision" >> channel_figures.txt
echo "settle_first = $&settle_first" >> channel_figures.txt
echo "settle_at_first_decision_v = $&settle_first" >> channel_figures.txt
if settle_first gt half
  echo "error: settle is high at the first trim decision"
  quit 1
end

let last = length(v(trim4)) - 1
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half)
let code = code + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
echo "trim_code = $&code" >> channel_figures.txt

meas tran peak_long_v avg v(peak_long) from=1u to=147u
meas tran peak_short_v avg v(peak_short) from=1u to=147u
wrdata channel_main.dat v(disc_out) v(done)
echo "vddd_v = $&v_vddd" > channel.txt
echo "peak_long_v = $&peak_long_v" >> channel.txt
echo "peak_short_v = $&peak_short_v" >> channel.txt
echo "t1000_1 = 97e-6" >> channel.txt
echo "t1000_2 = 102e-6" >> channel.txt
echo "t1000_3 = 107e-6" >> channel.txt
echo "t1000_4 = 112e-6" >> channel.txt
echo "t1000_5 = 117e-6" >> channel.txt
echo "t250_1 = 122e-6" >> channel.txt
echo "t250_2 = 127e-6" >> channel.txt
echo "t250_3 = 132e-6" >> channel.txt
echo "t250_4 = 137e-6" >> channel.txt
echo "t250_5 = 142e-6" >> channel.txt
echo "channel deck finished"
.endc
