* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvssd vssd 0 0
vagnd agnd_src 0 {agnd_v}
ragnd agnd_src agnd 1k
vvth vth_a 0 {vth_v}
vramp vth_src vth_a pwl(0 0 {t_ramp} 0 {t_ramp+t_half} {ramp_height} {t_ramp+2*t_half} 0)
rvth vth_src vth 1k
iiref vdd iref 1u

* detector: 100 fF, leakage drawn out of the input as the electron current
cdet in 0 100f
ileak in 0 {ileak_a}

* injection: a staircase in units of 1,000 e-, scaled once the capacitor is known
vstair stair 0 pwl(0 0
+ {t_gain} 0 {t_gain+20n} -1
+ {t_first+0*t_gap} -1 {t_first+0*t_gap+20n} {-1-1*big}
+ {t_first+1*t_gap} {-1-1*big} {t_first+1*t_gap+20n} {-1-2*big}
+ {t_first+2*t_gap} {-1-2*big} {t_first+2*t_gap+20n} {-1-3*big}
+ {t_first+3*t_gap} {-1-3*big} {t_first+3*t_gap+20n} {-1-4*big}
+ {t_first+4*t_gap} {-1-4*big} {t_first+4*t_gap+20n} {-1-5*big}
+ {t_first+5*t_gap} {-1-5*big} {t_first+5*t_gap+20n} {-1-5*big-1*small}
+ {t_first+6*t_gap} {-1-5*big-1*small} {t_first+6*t_gap+20n} {-1-5*big-2*small}
+ {t_first+7*t_gap} {-1-5*big-2*small} {t_first+7*t_gap+20n} {-1-5*big-3*small}
+ {t_first+8*t_gap} {-1-5*big-3*small} {t_first+8*t_gap+20n} {-1-5*big-4*small}
+ {t_first+9*t_gap} {-1-5*big-4*small} {t_first+9*t_gap+20n} {-1-5*big-5*small})
einj inj_src 0 stair 0 {dv_unit}
.include injection.inc

* reset and static pins through their drivers (the clock is in sequencer_cosim.inc)
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vddd})
rrst rst_src rst_n 100
vstart start_src 0 0
rstart start_src start 100
vnine nine_src 0 {nine_v}
rnine nine_src nine_reads 100
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 100

* peaking select pins through their drivers, at the levels given by long_on and short_on
vpeak_long peak_long_src 0 {vddd*long_on}
rpeak_long peak_long_src peak_long 100
vpeak_short peak_short_src 0 {vddd*short_on}
rpeak_short peak_short_src peak_short 100

* channel and co-simulated sequencer, in the build without a settle phase
xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel
.include ../build/cosim/subpix_seq_model.inc
.include sequencer_cosim.inc
