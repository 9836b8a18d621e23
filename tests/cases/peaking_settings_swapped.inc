.csparam test_temp = 27
.csparam test_vdd = 1.8
.csparam long_below = 1.25u
.csparam short_above = 0.97u
