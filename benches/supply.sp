Subpix channel: 10 mV steps on vdd, vddd and vssd at rest, referred to the discriminator input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param vdd=1.8 vddd=1.8
.param dv_vdd = 0 dv_vddd = 0 dv_vssd = 0
.param dv_inj = 0
.param t_step = 2u
.param t_edge = 100n
.option num_threads=1

* supplies, each stepped by its own parameter
vvdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step+t_edge} {vdd+dv_vdd})
vvddd vddd 0 pwl(0 {vddd} {t_step} {vddd} {t_step+t_edge} {vddd+dv_vddd})
vvssd vssd 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {dv_vssd})
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* Static pins are held by logic on vddd and vssd, so each follows the supply of its level: fine
* range, threshold on vth, code 10000 and the nominal peaking.
rcoarse coarse vssd 100
rcal cal vssd 100
rsettle settle vssd 100
rpeak_long peak_long vssd 100
rpeak_short peak_short vssd 100
rtrim4 trim4 vddd 100
rtrim3 trim3 vssd 100
rtrim2 trim2 vssd 100
rtrim1 trim1 vssd 100
rtrim0 trim0 vssd 100

* detector: 100 fF, leakage drawn out of the input as the electron current
cdet in 0 100f
ileak in 0 100p

* gain pulse, a falling step of about 1,000 e-
vinj inj_src 0 pwl(0 0 {t_step} 0 {t_step+20n} {-dv_inj})
.include injection.inc

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.option method=gear reltol=1e-4
.save v(xch.shp_out) i(vcms)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19
let t_step = 2u
let level_from = t_step - 1u
let t_stop = t_step + 40u

* gain from a pulse at rest
alterparam dv_inj = 16m
reset
tran 5n 8u
meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
let q_gain = cinj * 16m / q_e
meas tran gain_base avg v(xch.shp_out) from=$&level_from to=$&t_step
meas tran gain_low min v(xch.shp_out) from=$&t_step to=8u
let gain = (gain_base - gain_low) / q_gain
if gain < 20u
  echo "error: no answer to the gain pulse"
  quit 1
end
let gain_uv = gain * 1e6
echo "gain_uv_e = $&gain_uv"
set gain = "$&gain"
alterparam dv_inj = 0

* one supply at a time, each from its own operating point
foreach supply vdd vddd vssd
  alterparam dv_{$supply} = 10m
  reset
  tran 10n $&t_stop 0 20n
  meas tran level avg v(xch.shp_out) from=$&level_from to=$&t_step
  meas tran highest max v(xch.shp_out) from=$&t_step to=$&t_stop
  meas tran lowest min v(xch.shp_out) from=$&t_step to=$&t_stop
  let excursion = highest - level
  if level - lowest > excursion
    let excursion = level - lowest
  end
  let excursion_e = excursion / $gain
  echo "{$supply}_e = $&excursion_e"
  let shp = v(xch.shp_out)
  wrdata supply_{$supply}.dat shp
  alterparam dv_{$supply} = 0
end
.endc
.end
