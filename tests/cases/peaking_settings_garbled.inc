.csparam test_temp = 27
.csparam test_vdd = 1.8
.csparam long_below = 0.97uu
.csparam short_above = 1.25u
