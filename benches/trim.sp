* Subpix channel: threshold offset before and after a one-read calibration.
* Included by subpix.channel_bench after the corner's models, the cells of the mismatch
* sample and the peaking select (long_on, short_on) that the production test of the same
* die picked.

.param agnd_v = 0.6
.param vth_v = 0.55
.param ileak_a = 100p
.param nine_v = 0
.param dv_unit = 16m
.param t_first = 1
.param t_gap = 5u
.param big = 0
.param small = 0

* locating ramp, 100 mV up and down at 100 mV/us
.param t_ramp = 0.5u
.param t_half = 1u
.param ramp_height = 100m

* measuring ramp at 5 mV/us across the located trip point, +-window
.param window = 6m
.param slope = 5k
.param t_fine = {4*window/slope}
.param t_stop1 = {t_ramp+2*t_half+0.1u}
.param t_fine1 = {t_stop1+0.8u}
.param t_release = 9u
.param t_locate2 = {t_release+15.5u}
.param t_stop2 = {t_locate2+2*t_half+0.1u}
.param t_fine2 = {t_stop2+0.8u}
.param t_gain = {t_fine2+t_fine+1.8u}
.param t_end = {t_gain+3u}

.csparam vth_base = {vth_v}
.csparam locate_start = {t_ramp}
.csparam locate_half = {t_half}
.csparam locate_height = {ramp_height}
.csparam window = {window}
.csparam fine_half = {2*window/slope}
.csparam t_stop1 = {t_stop1}
.csparam t_fine1 = {t_fine1}
.csparam t_release = {t_release}
.csparam t_locate2 = {t_locate2}
.csparam t_stop2 = {t_stop2}
.csparam t_fine2 = {t_fine2}
.csparam t_gain = {t_gain}
.csparam t_end = {t_end}

.include channel_fixture.inc

.option method=gear reltol=1e-4
.save v(xch.shp_out) v(disc_out) v(done) v(settle) v(vth) v(agnd) v(vddd) i(vcms)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(peak_long) v(peak_short)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* One transient, because the co-simulated sequencer runs once a process. With the code held
* at 10000 by reset, a fast ramp of vth locates the trip point, and the measuring ramp is then
* placed across it. The sequencer calibrates with one read, the two ramps repeat, and a
* 1,000 e- pulse at the end gives the gain. The ramp source is rewritten at each stop.
let locate_top = locate_start + locate_half
let locate_end = locate_start + 2 * locate_half
let top2 = t_locate2 + locate_half
let end2 = t_locate2 + 2 * locate_half
stop when time = $&t_stop1
stop when time = $&t_stop2
tran 5n $&t_end

meas tran vddd_now avg v(vddd) from=0.2u to=0.9u
let half = 0.5 * vddd_now

* before trim
let rise1 = -1
let fall1 = -1
meas tran rise1 when v(disc_out)=$&half rise=1 from=$&locate_start to=$&t_stop1
if rise1 lt 0
  echo "error: disc_out does not rise on the locating ramp before trim"
  quit 1
end
meas tran fall1 when v(disc_out)=$&half fall=1 from=$&rise1 to=$&t_stop1
if fall1 lt 0
  echo "error: disc_out does not fall on the locating ramp before trim"
  quit 1
end
meas tran vth_rise1 find v(vth) at=$&rise1
meas tran vth_fall1 find v(vth) at=$&fall1
let located1 = 0.5 * (vth_rise1 + vth_fall1)
let low1 = located1 - window - vth_base
let high1 = located1 + window - vth_base
let move1 = t_stop1 + 0.1u
let reach1 = t_stop1 + 0.6u
let apex1 = t_fine1 + fine_half
let base1 = t_fine1 + 2 * fine_half
let hold1 = base1 + 0.1u
let back1 = base1 + 0.6u
if back1 gt t_release
  echo "error: the measuring ramp before trim ends after the reset release"
  quit 1
end
alter @vramp[pwl] = [ 0 0 $&locate_start 0 $&locate_top $&locate_height $&locate_end 0 $&move1 0 $&reach1 $&low1 $&t_fine1 $&low1 $&apex1 $&high1 $&base1 $&low1 $&hold1 $&low1 $&back1 0 $&t_locate2 0 $&top2 $&locate_height $&end2 0 ]
resume

* after trim
meas tran done_at when v(done)=$&half rise=1
if done_at gt t_locate2 - 0.3u
  echo "error: calibration not done before the second locating ramp"
  quit 1
end
let rise2 = -1
let fall2 = -1
meas tran rise2 when v(disc_out)=$&half rise=1 from=$&t_locate2 to=$&t_stop2
if rise2 lt 0
  echo "error: disc_out does not rise on the locating ramp after trim"
  quit 1
end
meas tran fall2 when v(disc_out)=$&half fall=1 from=$&rise2 to=$&t_stop2
if fall2 lt 0
  echo "error: disc_out does not fall on the locating ramp after trim"
  quit 1
end
meas tran vth_rise2 find v(vth) at=$&rise2
meas tran vth_fall2 find v(vth) at=$&fall2
let located2 = 0.5 * (vth_rise2 + vth_fall2)
let low2 = located2 - window - vth_base
let high2 = located2 + window - vth_base
let move2 = t_stop2 + 0.1u
let reach2 = t_stop2 + 0.6u
let apex2 = t_fine2 + fine_half
let base2 = t_fine2 + 2 * fine_half
let hold2 = base2 + 0.1u
let back2 = base2 + 0.6u
alter @vramp[pwl] = [ 0 0 $&locate_start 0 $&locate_top $&locate_height $&locate_end 0 $&move1 0 $&reach1 $&low1 $&t_fine1 $&low1 $&apex1 $&high1 $&base1 $&low1 $&hold1 $&low1 $&back1 0 $&t_locate2 0 $&top2 $&locate_height $&end2 0 $&move2 0 $&reach2 $&low2 $&t_fine2 $&low2 $&apex2 $&high2 $&base2 $&low2 $&hold2 $&low2 $&back2 0 ]
resume

* gain
let gain_from = t_gain - 1u
let gain_to = t_gain - 50n
let pulse_to = t_end - 10n
meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
let q_gain = cinj * 16m / q_e
meas tran shp_base avg v(xch.shp_out) from=$&gain_from to=$&gain_to
meas tran shp_min min v(xch.shp_out) from=$&t_gain to=$&pulse_to
let gain_uv = (shp_base - shp_min) / q_gain * 1e6
echo "i_cm = $&i_cm" > trim_figures.txt
echo "shp_base = $&shp_base" >> trim_figures.txt
echo "shp_min = $&shp_min" >> trim_figures.txt
echo "gain_uv_e = $&gain_uv" >> trim_figures.txt

meas tran agnd_level avg v(agnd) from=1u to=$&gain_from
meas tran vddd_level avg v(vddd) from=1u to=$&gain_from
echo "agnd_level = $&agnd_level" >> trim_figures.txt
echo "vddd_level = $&vddd_level" >> trim_figures.txt
echo "done_at = $&done_at" >> trim_figures.txt
echo "located_before = $&located1" >> trim_figures.txt
echo "located_after = $&located2" >> trim_figures.txt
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

meas tran peak_long_v avg v(peak_long) from=1u to=$&pulse_to
meas tran peak_short_v avg v(peak_short) from=1u to=$&pulse_to

* the measuring ramps alone, each with 50 ns of flat level on both sides
let before_start = t_fine1 - 50n
let before_stop = base1 + 50n
let after_start = t_fine2 - 50n
let after_stop = base2 + 50n
wrdata trim_ramps.dat v(vth) v(disc_out)
echo "gain_uv_e = $&gain_uv" > trim.txt
echo "peak_long_v = $&peak_long_v" >> trim.txt
echo "peak_short_v = $&peak_short_v" >> trim.txt
echo "agnd_v = $&agnd_level" >> trim.txt
echo "vddd_v = $&vddd_level" >> trim.txt
echo "before_start = $&before_start" >> trim.txt
echo "before_stop = $&before_stop" >> trim.txt
echo "after_start = $&after_start" >> trim.txt
echo "after_stop = $&after_stop" >> trim.txt
echo "trim deck finished"
.endc
