* peaking select pins, static, through their drivers
.param long_on = 0 short_on = 0
vpeak_long peak_long_src 0 {vddd*long_on}
rpeak_long peak_long_src peak_long 100
vpeak_short peak_short_src 0 {vddd*short_on}
rpeak_short peak_short_src peak_short 100

* Production test of the peaking select: a fine-range pulse at 27 C and 1.8 V with the nominal
* code. A die that peaks below long_below gets peak_long, one above short_above gets peak_short.
.csparam test_temp = 27
.csparam test_vdd = 1.8
.csparam long_below = 0.97u
.csparam short_above = 1.25u
