.param long_on = 0 short_on = 0
vpeak_long peak_long_src 0 {vddd*long_on}
rpeak_long peak_long_src peak_long 100
.csparam test_temp = 27
.csparam test_vdd = 1.8
.csparam long_below = 0.97u
