Subpix leakage compensation: csa_out after one 1,000 e- pulse from the operating point, at five leakages
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice
.include ../cells/channel.spice

.param vdd=1.8 vddd=1.8
.param ileak_a = 100p
.param t_inj = 20u
.option num_threads=1

* supplies and references, constant: the run starts from the operating point
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvssd vssd 0 0
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* static logic pins, fine range, settled front end, mid-scale trim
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
vpeak_long peak_long 0 0
vpeak_short peak_short 0 0

* detector: 100 fF and the leakage drawn out of the input (noiseless here)
cdet in 0 100f
ileak in 0 {ileak_a}

* one falling step of 16 mV through the 10 fF injection capacitor, about 1,000 e-
vinj inj_src 0 pwl(0 0 {t_inj} 0 {t_inj+20n} -16m)
.include injection.inc

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.option method=gear reltol=1e-4
.save v(xch.csa_out)

.control
set wr_singlescale
set wr_vecnames
* The Krummenacher loop's damping falls as the leakage grows, so each leakage is a
* transient of its own from its own operating point; 3 ms after the pulse hold a few periods of any ring.
foreach leak 100p 300p 500p 1n 2n
  alterparam ileak_a = $leak
  reset
  tran 50n 3.03m 0 1u
  wrdata ring_{$leak}.dat v(xch.csa_out)
  destroy all
end
echo "t_inj = 20e-6" > ring.txt
.endc
.end
