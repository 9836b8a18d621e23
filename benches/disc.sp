Subpix discriminator and trim DAC block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/disc.spice
.include ../cells/trim_dac.spice

.option num_threads=1 gmin=1e-15

* supplies, one pair per block so that each block's current can be read
vdd_disc vdd_disc 0 {vdd}
vddd_disc vddd_disc 0 {vddd}
vdd_dac vdd_dac 0 {vdd}
vddd_dac vddd_dac 0 {vddd}
vssd_disc vssd_disc 0 0
vssd_dac vssd_dac 0 0
vdd_bench vdd_bench 0 {vdd}
vhalf half 0 {vddd/2}

* bias stand-in, 1 ua into an nmos diode of ten 0.1 ua units, five to the discriminator and six to the dac
iref vdd_bench nref 1u
xnref0 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref2 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref3 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref4 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref5 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref6 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref7 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref8 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref9 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd0 ib_disc nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 ib_disc nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 ib_disc nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 ib_disc nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 ib_disc nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna0 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna3 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna4 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna5 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* references through their 1 kohm
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.6
rvth vth_src vth 1k

* shaper output stand-in
vshp shp_src 0 dc 0.6 pwl(0 0.6 1 0.6)
rshp shp_src shp 5k
cshp shp 0 50f

* logic inputs, 1 ns edges through 1 kohm
vcal cal_src 0 dc 0 pwl(0 0 1 0)
rcal cal_src cal 1k
vt4 t4_src 0 dc {vddd} pwl(0 {vddd} 1 {vddd})
rt4 t4_src trim4 1k
vt3 t3_src 0 dc 0 pwl(0 0 1 0)
rt3 t3_src trim3 1k
vt2 t2_src 0 dc 0 pwl(0 0 1 0)
rt2 t2_src trim2 1k
vt1 t1_src 0 dc 0 pwl(0 0 1 0)
rt1 t1_src trim1 1k
vt0 t0_src 0 dc 0 pwl(0 0 1 0)
rt0 t0_src trim0 1k

* wire estimates between the blocks
ctrim trim_node 0 5f
cped ped_node 0 5f
cout disc_out 0 5f

xdisc shp vth agnd cal trim_node ped_node disc_out ib_disc vdd_disc vddd_disc 0 vssd_disc disc
xdac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd_dac vddd_dac 0 vssd_dac trim_dac

.control
set noaskquit

* supply currents, shaper above threshold, code 10000
alter @vshp[dc] = 0.62
op
let logic_level = 2*v(half)
set vlogic = $&logic_level
let disc_i = -(i(vdd_disc) + i(vddd_disc))*1e6
let dac_i = -(i(vdd_dac) + i(vddd_dac))*1e6
echo "disc_current_ua = $&disc_i"
echo "dac_current_ua = $&dac_i"

* Trip points come from ramps up and down, averaged so that the delay cancels. DC sweeps are
* avoided because they run about twenty times slower under the HSPICE compatibility mode.

* shaper trip point at code 10000, 2 mV/us each way
alter @vshp[pwl] = [ 0 0.64 2u 0.64 42u 0.56 82u 0.64 ]
tran 20n 82u
let shp_down = 1e9
let shp_up = 1e9
meas tran shp_down find v(shp) when v(disc_out)=v(half) rise=1
meas tran shp_up find v(shp) when v(disc_out)=v(half) fall=1
if shp_down > 1e8 | shp_up > 1e8
  echo "error: no shaper trip point at code 10000"
  quit 1
end
let shp_trip = (shp_down + shp_up)/2
set shp_trip = $&shp_trip

* gain and hysteresis from a ramp of 0.05 mV/us through the trip point
let start = $shp_trip + 1m
let stop = $shp_trip - 1m
alter @vshp[pwl] = [ 0 $&start 2u $&start 42u $&stop 82u $&start ]
tran 10n 82u 0 10n
let slope = 2m/40u
let gain2 = abs(deriv(v(xdisc.out2)))/slope
let gain1 = abs(deriv(v(trim_node) - v(ped_node)))/slope
let slow_down = 1e9
let slow_up = 1e9
meas tran disc_gain max gain2 from=2u to=42u
meas tran disc_gain1 max gain1 from=2u to=42u
meas tran slow_down find v(shp) when v(disc_out)=v(half) rise=1
meas tran slow_up find v(shp) when v(disc_out)=v(half) fall=1
if slow_down > 1e8 | slow_up > 1e8
  echo "error: slow ramp found no trip point"
  quit 1
end
let hysteresis = (slow_up - slow_down)*1e3
echo "disc_gain = $&disc_gain"
echo "disc_gain1 = $&disc_gain1"
echo "hysteresis_mv = $&hysteresis"

* vth trip point at the three end codes, shaper at agnd, 4 mV/us each way
alter @vshp[pwl] = [ 0 0.6 1 0.6 ]
set ends = ( 0 16 31 )
set end_trips = ( )
foreach code $ends
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let l4 = b4*$vlogic
  let l3 = b3*$vlogic
  let l2 = b2*$vlogic
  let l1 = b1*$vlogic
  let l0 = b0*$vlogic
  alter @vt4[pwl] = [ 0 $&l4 1 $&l4 ]
  alter @vt3[pwl] = [ 0 $&l3 1 $&l3 ]
  alter @vt2[pwl] = [ 0 $&l2 1 $&l2 ]
  alter @vt1[pwl] = [ 0 $&l1 1 $&l1 ]
  alter @vt0[pwl] = [ 0 $&l0 1 $&l0 ]
  alter @vvth[pwl] = [ 0 0.5 2u 0.5 52u 0.7 102u 0.5 ]
  tran 20n 102u
  let vth_up = 1e9
  let vth_down = 1e9
  meas tran vth_up find v(vth) when v(disc_out)=v(half) rise=1
  meas tran vth_down find v(vth) when v(disc_out)=v(half) fall=1
  if vth_up > 1e8 | vth_down > 1e8
    echo "error: no vth trip point at code $code"
    quit 1
  end
  let trip = (vth_up + vth_down)/2
  set end_trips = ( $end_trips $&trip )
end
let t0 = $end_trips[1]
let t16 = $end_trips[2]
let t31 = $end_trips[3]
let offset = (t16 - 0.6)*1e3
let lsb = (t0 - t31)/31*1e3
let range_low = (t0 - t16)*1e3
let range_high = (t31 - t16)*1e3
echo "trip_00000_v = $&t0"
echo "trip_10000_v = $&t16"
echo "trip_11111_v = $&t31"
echo "disc_offset_mv = $&offset"
echo "dac_lsb_mv = $&lsb"
echo "dac_range_low_mv = $&range_low"
echo "dac_range_high_mv = $&range_high"

* code 10000 and threshold from vth for the delay
alter @vt4[pwl] = [ 0 $vlogic 1 $vlogic ]
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vvth[pwl] = [ 0 0.6 1 0.6 ]

* delay at 1 mV overdrive after 10 mV of the other sign
let above = $shp_trip + 10m
let over_low = $shp_trip - 1m
let below = $shp_trip - 10m
let over_high = $shp_trip + 1m
alter @vshp[pwl] = [ 0 $&above 0.5u $&above 0.501u $&over_low 2u $&over_low 2.001u $&below 3u $&below 3.001u $&over_high ]
tran 1n 4.5u
let t_rise = 1e9
let t_fall = 1e9
meas tran t_rise when v(disc_out)=v(half) rise=1 from=0.5u
meas tran t_fall when v(disc_out)=v(half) fall=1 from=3u
if t_rise > 1e8
  echo "error: disc_out did not rise in the delay run"
  quit 1
end
if t_fall > 1e8
  echo "error: disc_out did not fall in the delay run"
  quit 1
end
let delay_rise = (t_rise - 0.5005u)*1e9
let delay_fall = (t_fall - 3.0005u)*1e9
let delay = delay_rise
if delay_fall > delay_rise
  let delay = delay_fall
end
echo "disc_delay_rise_ns = $&delay_rise"
echo "disc_delay_fall_ns = $&delay_fall"
echo "disc_delay_ns = $&delay"
.endc
.end
