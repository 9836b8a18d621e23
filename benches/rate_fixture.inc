* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvssd vssd 0 0
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* static logic pins through their drivers: fine range, settled front end, trim code 10000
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
vpeak_long peak_long_src 0 {vddd*long_on}
rpeak_long peak_long_src peak_long 100
vpeak_short peak_short_src 0 {vddd*short_on}
rpeak_short peak_short_src peak_short 100

* detector: 100 fF, leakage drawn out of the input as the electron current
cdet in 0 100f
ileak in 0 100p

* Gain pulse, one unit of 1,000 e- once the capacitor is known. Each case's train is a
* staircase source of its own in series (train_in to 0), written by the bench.
vgain gain_unit 0 pwl(0 0 {t_gain} 0 {t_gain+20n} -1)
egain inj_src train_in gain_unit 0 0
.include injection.inc

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel
