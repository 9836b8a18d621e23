* Subpix channel: threshold offset before and after a one-read calibration.
* Included by subpix.channel_bench after the corner's models, the cells of the mismatch
* sample and the peaking select (long_on, short_on) that the production test of the same
* die picked.

.param agnd_v = 0.6
.param vth_v = 0.55
.param t_ramp = 1u
.param t_ramp2 = 60u
.param ramp_span = -50m
.param ileak_a = 100p
.param nine_v = 0
.param t_release = 42u
.param dv_unit = 16m
.param t_gain = 102u
.param t_first = 1
.param t_gap = 5u
.param big = 0
.param small = 0

.include channel_fixture.inc

.option method=gear reltol=1e-4
.save v(xch.shp_out) v(disc_out) v(done) v(settle) v(vth) v(agnd) v(vddd) i(vcms)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(peak_long) v(peak_short)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* One transient, because the co-simulated sequencer runs once a process: vth ramps
* up and down with the code held at 10000 by reset, the sequencer calibrates with
* one read, the ramps repeat, and a 1,000 e- pulse at the end gives the gain.
tran 5n 108u

meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
let q_gain = cinj * 16m / q_e
meas tran shp_base avg v(xch.shp_out) from=101u to=101.95u
meas tran shp_min min v(xch.shp_out) from=102u to=107u
let gain_uv = (shp_base - shp_min) / q_gain * 1e6
echo "i_cm = $&i_cm" > trim_figures.txt
echo "shp_base = $&shp_base" >> trim_figures.txt
echo "shp_min = $&shp_min" >> trim_figures.txt
echo "gain_uv_e = $&gain_uv" >> trim_figures.txt

meas tran agnd_level avg v(agnd) from=1u to=100u
meas tran vddd_level avg v(vddd) from=1u to=100u
meas tran done_at when v(done)=0.7 rise=1
echo "agnd_level = $&agnd_level" >> trim_figures.txt
echo "vddd_level = $&vddd_level" >> trim_figures.txt
echo "done_at = $&done_at" >> trim_figures.txt
if done_at gt 59u
  echo "error: calibration not done before the second ramps"
  quit 1
end
let half = 0.5 * vddd_level
let first_decision = -1
meas tran first_decision when v(trim3)=$&half rise=1
if first_decision lt 0
  echo "error: no first trim decision"
  quit 1
end
meas tran settle_first find v(settle) at=$&first_decision
echo "first_decision = $&first_decision" >> trim_figures.txt
echo "settle_first = $&settle_first" >> trim_figures.txt
if settle_first gt half
  echo "error: settle is high at the first trim decision"
  quit 1
end

let last = length(v(trim4)) - 1
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half)
let code = code + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
echo "trim_code = $&code" >> trim_figures.txt

meas tran peak_long_v avg v(peak_long) from=1u to=107u
meas tran peak_short_v avg v(peak_short) from=1u to=107u

wrdata trim_ramps.dat v(vth) v(disc_out)
echo "gain_uv_e = $&gain_uv" > trim.txt
echo "peak_long_v = $&peak_long_v" >> trim.txt
echo "peak_short_v = $&peak_short_v" >> trim.txt
echo "agnd_v = $&agnd_level" >> trim.txt
echo "vddd_v = $&vddd_level" >> trim.txt
echo "before_start = 0.5e-6" >> trim.txt
echo "before_stop = 41.5e-6" >> trim.txt
echo "after_start = 59.5e-6" >> trim.txt
echo "after_stop = 100.5e-6" >> trim.txt
echo "trim deck finished"
.endc
