Subpix front end: equivalent noise charge, fine range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param vdd=1.8 vddd=1.8
.param leak = 100p
.param shot_extra = 0
.param dv_inj = 16m
.param t_inj = 2u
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

* static logic pins through their drivers, fine range
vcoarse coarse_src 0 0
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

* detector, 100 fF
cdet in 0 100f

* Leakage with its shot noise. The current source sets the diode current exactly, the large
* capacitor lets the diode's 2qI noise current leave through the sense source, and the cccs
* copies current and noise out of the input. Unlike a resistor's, this noise needs no scaling
* with temperature.
ishot 0 shot_d {leak}
cshot shot_d 0 1u
dshot shot_d shot_k dshot
vshot shot_k 0 0
fleak in 0 vshot 1
.model dshot d is=1e-16 n=1 rs=0

* Shot noise that the kit's model leaves out of xlc and xkb, set by the control section. As the
* leakage above, the diode's noise leaves through the sense source and the cccs copies it to the
* input; the noiseless source returns its dc, so that only the noise reaches the input.
ixs 0 xs_d {shot_extra}
cxs xs_d 0 1u
dxs xs_d xs_k dshot
vxs xs_k 0 0
fxs in 0 vxs 1
ixr 0 in {shot_extra}

* injection, a falling step puts electrons into the input
vinj inj_src 0 dc 0 ac 1 pwl(0 0 {t_inj} 0 {t_inj+20n} {-dv_inj})
.include injection.inc

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19
let t0 = 2u + 10n
* 158 kHz, the middle of the shaper's band, 20 points a decade from 1 kHz
let shot_point = 44
echo "" > noise.txt

* peaking select from the production test
op
let vdd_run = v(vdd)
let vddd_run = v(vddd)
set vdd_run = "$&vdd_run"
set vddd_run = "$&vddd_run"
alterparam vdd = $&test_vdd
alterparam vddd = $&test_vdd
reset
option temp = $&test_temp
save v(xch.shp_out)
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
echo "select = $&select" >> noise.txt
destroy all
alterparam vdd = $vdd_run
alterparam vddd = $vddd_run

* gain from a 1,000 e- step, on the sparse solver that .noise needs
option sparse
reset
save v(xch.shp_out) i(vcms)
tran 5n 7u
let q_cm = integ(i(vcms))
let cinj = abs(q_cm[length(q_cm) - 1])
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
let q = cinj * 16m / q_e
echo "gain_t0 = $&t0" >> noise.txt
echo "gain_q_e = $&q" >> noise.txt
let shp = v(xch.shp_out)
wrdata noise_gain.dat shp
destroy all

* Output noise density at 100 pA and 1 nA. The kit's model gives the weak-inversion devices
* that feed the input (the compensation device xlc and the pair's xkb) only part of their shot
* noise. A first .noise compares their drain noise with the detector's full 2qI, which enters
* at the same node, and a second adds the missing part through the shot generator beside them.
* A device out of saturation can show more than 2qI, and then gets nothing added.
foreach leak_case 100p 1n
  alterparam leak = $leak_case
  alterparam shot_extra = 0
  reset
  op
  let i_lc = abs(@m.xch.xcsa.xlc.msky130_fd_pr__pfet_01v8[id])
  let i_kb = abs(@m.xch.xcsa.xkb.msky130_fd_pr__nfet_01v8[id])
  set i_lc = "$&i_lc"
  set i_kb = "$&i_kb"
  save all
  noise v(xch.shp_out) vinj dec 20 1k 100meg 1
  setplot previous
  let s_det = onoise_dshot_id[shot_point]
  let s_lc = "onoise.m.xch.xcsa.xlc.msky130_fd_pr__pfet_01v8.id"
  let s_kb = "onoise.m.xch.xcsa.xkb.msky130_fd_pr__nfet_01v8.id"
  let k_lc = (s_lc[shot_point] / s_det)^2 * $leak_case / $i_lc
  let k_kb = (s_kb[shot_point] / s_det)^2 * $leak_case / $i_kb
  let missing_lc = (1 - k_lc) * $i_lc
  let missing_kb = (1 - k_kb) * $i_kb
  if missing_lc < 0
    let missing_lc = 0
  end
  if missing_kb < 0
    let missing_kb = 0
  end
  let missing = missing_lc + missing_kb
  echo "i_lc_$leak_case = $i_lc" >> noise.txt
  echo "i_kb_$leak_case = $i_kb" >> noise.txt
  echo "shot_fraction_lc_$leak_case = $&k_lc" >> noise.txt
  echo "shot_fraction_kb_$leak_case = $&k_kb" >> noise.txt
  echo "shot_extra_$leak_case = $&missing" >> noise.txt
  alterparam shot_extra = $&missing
  destroy all
  reset
  save all
  noise v(xch.shp_out) vinj dec 20 1k 100meg
  setplot previous
  wrdata noise_{$leak_case}.dat onoise_spectrum
  destroy all
end
quit 0
.endc
.end
