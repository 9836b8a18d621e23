kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85

[library]
cells = ["csa", "disc"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "disc"
layout = "build/layout/disc.gds"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 70
unit = "e- rms"

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 50
unit = "e- rms"
stretch = true

[[spec]]
name = "peaking_fine"
figure = "pulse.tpeak_fine_us"
min = 0.8
max = 1.4
unit = "us"

[[spec]]
name = "residual_tt"
figure = "trim.residual_e"
min = -60
max = 60
unit = "e-"
samples = 3
corners = ["tt"]

[[spec]]
name = "residual_extremes"
figure = "trim.residual_e"
min = -60
max = 60
unit = "e-"
samples = 2
corners = ["slow_cold", "fast_hot"]

[[spec]]
name = "power"
figure = "channel.power_uw"
max = 60
unit = "uW"
corners = ["tt"]

[[spec]]
name = "flow_power"
figure = "flow.power_uw"
unit = "uW"
stretch = true
corners = ["tt"]

[[spec]]
name = "model_fine"
figure = "model.peak_error_fine_pct"
max = 5
unit = "%"
