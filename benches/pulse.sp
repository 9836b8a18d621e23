Subpix front end: pulse shape in both ranges, whole channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param vdd=1.8 vddd=1.8
.param coarse_on = 0
.param dv_inj = 16m
.param t_inj = 2u
.param copy_on = 0
.option num_threads=1

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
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

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 channel

* follower output resistance: a csa copy with the same detector, powered only for the .ac, logic included
vvdd_copy vdd_copy 0 {vdd*copy_on}
iiref_copy vdd_copy iref_copy {1u*copy_on}
cdet_copy in_copy 0 130f
ileak_copy in_copy 0 {100p*copy_on}
xbias_copy iref_copy 0 shp_copy disc_copy dac_copy nbias_copy pbias_copy ncasc_copy pcasc_copy ikrum_copy ikrum_half_copy ikrum_fast_copy kdiv2_copy kdiv3_copy vdd_copy vdd_copy 0 bias
xcsa_copy in_copy in_copy csa_out_copy csa_out_copy agnd coarse 0 nbias_copy pbias_copy ncasc_copy pcasc_copy ikrum_copy ikrum_half_copy ikrum_fast_copy kdiv2_copy kdiv3_copy vdd_copy vdd_copy 0 csa
xshp_copy shp_copy shp_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisc_copy disc_copy disc_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_copy dac_copy dac_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
cw_copy csa_out_copy 0 20f
iro 0 csa_out_copy dc 0 ac 1

* r1 of the shaper measured on a copy, two 120 kOhm segments
vr1 r1_a 0 {0.1*copy_on}
xr1a r1_a r1_m 0 sky130_fd_pr__res_high_po w=0.35 l=120
xr1b r1_m r1_b 0 sky130_fd_pr__res_high_po w=0.35 l=120
vr1s r1_b 0 0

.save v(xch.shp_out) i(vcms) v(csa_out_copy) i(vr1s) v(vdd) v(vddd)

.control
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19
let t0 = 2u + 10n
echo "" > pulse.txt

* follower output resistance at 50 kHz, the real part drops the krummenacher return
alterparam copy_on = 1
reset
op
let r1_ohm = 0.1 / abs(i(vr1s))
ac lin 1 50k 50k
let y_out = 1 / v(csa_out_copy)
let rout = 1 / real(y_out)
let rout_k = rout / 1e3
let rout_pct = 100 * rout / op1.r1_ohm
if rout > 0
  echo "rout_follower_kohm = $&rout_k"
  echo "rout_follower_pct = $&rout_pct"
else
  echo "error: follower output resistance not measured"
  quit 1
end
alterparam copy_on = 0

* tail sink of the shaper pair at the operating point
reset
op
let vdd_run = v(vdd)
let vddd_run = v(vddd)
set vdd_run = "$&vdd_run"
set vddd_run = "$&vddd_run"
let tail_vds = 0
let tail_vdsat = 0
let tail_vds = @m.xch.xshaper.xnt.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xch.xshaper.xnt.msky130_fd_pr__nfet_01v8[vdsat]
if tail_vdsat <= 0
  echo "error: shaper tail sink not found at the operating point"
  quit 1
end
let tail_margin = 1000 * (tail_vds - tail_vdsat)
echo "tail_margin_mv = $&tail_margin"

* peaking select from the production test
alterparam vdd = $&test_vdd
alterparam vddd = $&test_vdd
reset
option temp = $&test_temp
tran 5n 7u
let t_low = -1
meas tran t_low min_at v(xch.shp_out) from=$&t0 to=7u
if t_low < t0
  echo "error: no test pulse peak"
  quit 1
end
let tpeak_test = t_low - t0
let select = 0
if tpeak_test < long_below
  let select = 1
  alterparam long_on = 1
end
if tpeak_test > short_above
  let select = -1
  alterparam short_on = 1
end
echo "test_t0 = $&t0" >> pulse.txt
echo "test_tpeak_s = $&tpeak_test" >> pulse.txt
echo "select = $&select" >> pulse.txt
let shp = v(xch.shp_out)
wrdata pulse_test.dat shp
destroy all
alterparam vdd = $vdd_run
alterparam vddd = $vddd_run

* each range from its own operating point
reset
tran 5n 7u
let q_cm = integ(i(vcms))
let cinj = abs(q_cm[length(q_cm) - 1])
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
let q = cinj * 16m / q_e
echo "fine_t0 = $&t0" >> pulse.txt
echo "fine_q_e = $&q" >> pulse.txt
let shp = v(xch.shp_out)
wrdata pulse_fine.dat shp
destroy all

alterparam coarse_on = 1
alterparam dv_inj = 160m
reset
tran 5n 7u
let q_cm = integ(i(vcms))
let cinj = abs(q_cm[length(q_cm) - 1])
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
let q = cinj * 160m / q_e
echo "coarse_t0 = $&t0" >> pulse.txt
echo "coarse_q_e = $&q" >> pulse.txt
let shp = v(xch.shp_out)
wrdata pulse_coarse.dat shp
destroy all
quit 0
.endc
.end
