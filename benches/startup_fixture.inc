* start-up fixture, shared by the operating-point and transient decks
* needs agnd_v, vth_v, ileak_a, t_supply, t_release and t_gain

* supplies, references and leakage ramp from zero together; the dc values are the operating point
vvdd vdd 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
vvddd vddd 0 dc {vddd} pwl(0 0 {t_supply} {vddd})
vvssd vssd 0 0
vagnd agnd_src 0 dc {agnd_v} pwl(0 0 {t_supply} {agnd_v})
ragnd agnd_src agnd 1k
vvth vth_src 0 dc {vth_v} pwl(0 0 {t_supply} {vth_v})
rvth vth_src vth 1k
iiref vdd iref dc 1u pwl(0 0 {t_supply} 1u)

* detector
cdet in 0 100f
ileak in 0 dc {ileak_a} pwl(0 0 {t_supply} {ileak_a})

* gain pulse after done, a unit step scaled to 1,000 e- once the capacitor is measured
vstep step 0 pwl(0 0 {t_gain} 0 {t_gain+20n} -1)
einj inj_src 0 step 0 16m
.include injection.inc

* power-up reset and static pins (the clock is in sequencer_cosim.inc)
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vddd})
rrst rst_src rst_n 100
vstart start_src 0 0
rstart start_src start 100
vnine nine_src 0 dc {vddd} pwl(0 0 {t_supply} {vddd})
rnine nine_src nine_reads 100
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 100

* peaking select of this die (long_on, short_on), ramped with vddd
vpeak_long peak_long_src 0 dc {vddd*long_on} pwl(0 0 {t_supply} {vddd*long_on})
rpeak_long peak_long_src peak_long 100
vpeak_short peak_short_src 0 dc {vddd*short_on} pwl(0 0 {t_supply} {vddd*short_on})
rpeak_short peak_short_src peak_short 100

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel
