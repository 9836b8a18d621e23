Subpix front end: peak amplitude linearity in both ranges, whole channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param vdd=1.8 vddd=1.8
.param coarse_on = 0
.param dv_inj = 0
.param t_inj = 1.5u
.option num_threads=1

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvssd vssd 0 0
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* static logic pins through their drivers
vcoarse coarse_src 0 {vddd*coarse_on}
rcoarse coarse_src coarse 100
vcal cal_src 0 0
rcal cal_src cal 100
vsettle settle_src 0 0
rsettle settle_src settle 100
vtrim4 trim4_src 0 {vddd}
rtrim4 trim4_src trim4 100
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 100
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 100
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 100
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 100
.include peaking_test.inc

* detector: 100 fF, leakage drawn out of the input as the electron current
cdet in 0 100f
ileak in 0 100p

* injection, a falling step puts electrons into the input
vinj inj_src 0 pwl(0 0 {t_inj} 0 {t_inj+20n} {-dv_inj})
.include injection.inc

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.save v(xch.shp_out) i(vcms) v(vdd) v(vddd)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19
let t_test = 2u + 10n
echo "" > linearity.txt
echo "fine_fs_e = 3000" >> linearity.txt
echo "coarse_fs_e = 30000" >> linearity.txt

* peaking select from the production test
op
let vdd_run = v(vdd)
let vddd_run = v(vddd)
set vdd_run = "$&vdd_run"
set vddd_run = "$&vddd_run"
alterparam vdd = $&test_vdd
alterparam vddd = $&test_vdd
alterparam dv_inj = 16m
alterparam t_inj = 2u
reset
option temp = $&test_temp
tran 5n 7u
let t_low = -1
meas tran t_low min_at v(xch.shp_out) from=$&t_test to=7u
if t_low < t_test
  echo "error: no test pulse peak"
  quit 1
end
let tpeak_test = t_low - t_test
let select = 0
if tpeak_test < long_below
  let select = 1
  alterparam long_on = 1
end
if tpeak_test > short_above
  let select = -1
  alterparam short_on = 1
end
echo "select = $&select" >> linearity.txt
destroy all
alterparam vdd = $vdd_run
alterparam vddd = $vddd_run
alterparam dv_inj = 0
alterparam t_inj = 1.5u

* injection capacitor at this corner, from its copy
reset
tran 10n 1.3u
let q_cm = integ(i(vcms))
let cinj = abs(q_cm[length(q_cm) - 1])
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
set cinj = "$&cinj"
destroy all

* eight charges a range, 10 to 100% of full scale on the measured capacitor,
* each transient from the operating point
foreach coarse 0 1
  alterparam coarse_on = $coarse
  if $coarse = 1
    set range = coarse
    let q_full = 30000
  else
    set range = fine
    let q_full = 3000
  end
  foreach point 1 2 3 4 5 6 7 8
    let dv = q_full * (0.1 + 0.9 * ($point - 1) / 7) * q_e / $cinj
    alterparam dv_inj = $&dv
    reset
    tran 10n 4.2u
    let q_cm = integ(i(vcms))
    let cinj_run = abs(q_cm[length(q_cm) - 1])
    if cinj_run < 1f
      echo "error: no injection capacitance measured"
      quit 1
    end
    let q = cinj_run * dv / q_e
    let t0 = 1.5u + 10n
    echo "{$range}_{$point}_q_e = $&q" >> linearity.txt
    echo "{$range}_{$point}_t0 = $&t0" >> linearity.txt
    let shp = v(xch.shp_out)
    wrdata lin_{$range}_{$point}.dat shp
    destroy all
  end
end
quit 0
.endc
.end
