Subpix channel: nine-read calibration, gain, idle power and count
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param agnd_v = 0.6
.param vth_v = 0.6
.param t_ramp = 1
.param t_ramp2 = 2
.param ramp_span = 0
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
+ i(vvdd) i(vvddd) i(vcms) v(vdd) v(vddd)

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
echo "cinj_ff = $&cinj_ff"
alter einj gain = $&dv1000
resume

meas tran shp_base avg v(xch.shp_out) from=81u to=81.95u
meas tran shp_min min v(xch.shp_out) from=82u to=87.5u
let gain = (shp_base - shp_min) / 1000
let gain_uv = gain * 1e6
echo "gain_uv_e = $&gain_uv"
let vth_set = shp_base - 500 * gain
alter vvth dc = $&vth_set
resume

meas tran i_vdd avg i(vvdd) from=78u to=81u
meas tran i_vddd avg i(vvddd) from=78u to=81u
meas tran v_vdd avg v(vdd) from=78u to=81u
meas tran v_vddd avg v(vddd) from=78u to=81u
let power = -(i_vdd * v_vdd + i_vddd * v_vddd) * 1e6
echo "power_uw = $&power"

meas tran done_at when v(done)=0.7 rise=1
let done_us = done_at * 1e6
echo "done_us = $&done_us"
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
echo "settle_at_first_decision_v = $&settle_first"
if settle_first gt half
  echo "error: settle is high at the first trim decision"
  quit 1
end

let last = length(v(trim4)) - 1
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half)
let code = code + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
echo "trim_code = $&code"

wrdata channel_main.dat v(disc_out) v(done)
echo "vddd_v = $&v_vddd" > channel.txt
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
.endc
.end
