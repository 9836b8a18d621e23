Subpix trim DAC block bench
.include ../cells/trim_dac.spice

.option num_threads=1 gmin=1e-15

* supplies
vdd_dac vdd_dac 0 {vdd}
vddd_dac vddd_dac 0 {vddd}
vssd_dac vssd_dac 0 0
vdd_bench vdd_bench 0 {vdd}
vhalf half 0 {vddd/2}

* bias stand-in, 1 ua into an nmos diode of ten 0.1 ua units, six to the dac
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
xna0 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna3 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna4 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna5 ib_dac nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discriminator load diodes, as drawn in the first stage, read through 0 V meters
vmeas_trim trim_node load_trim 0
xload_trim load_trim load_trim 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
vmeas_ped ped_node load_ped 0
xload_ped load_ped load_ped 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* logic inputs through 1 kohm
vcal cal_src 0 0
rcal cal_src cal 1k
vt4 t4_src 0 0
rt4 t4_src trim4 1k
vt3 t3_src 0 0
rt3 t3_src trim3 1k
vt2 t2_src 0 0
rt2 t2_src trim2 1k
vt1 t1_src 0 0
rt1 t1_src trim1 1k
vt0 t0_src 0 0
rt0 t0_src trim0 1k

xdac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd_dac vddd_dac 0 vssd_dac trim_dac

.control
set noaskquit
op
let logic_level = 2*v(half)
set vlogic = $&logic_level
let dac_i = -(i(vdd_dac) + i(vddd_dac))*1e6
echo "dac_current_ua = $&dac_i"

* Each code is one operating point. The end codes come first, for the average LSB.
alter @vt4[dc] = $vlogic
alter @vt3[dc] = $vlogic
alter @vt2[dc] = $vlogic
alter @vt1[dc] = $vlogic
alter @vt0[dc] = $vlogic
op
let full = i(vmeas_trim)
set full = $&full
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
op
let empty = i(vmeas_trim)
let ped_cal0 = i(vmeas_ped)
set empty = $&empty
set ped_cal0 = $&ped_cal0
let lsb = ($full - $empty)/31
set lsb = $&lsb
let lsb_na = lsb*1e9
echo "dac_lsb_na = $&lsb_na"
if lsb <= 0
  echo "error: the DAC gives no current at full code"
  quit 1
end

* differential nonlinearity and monotonicity over every step
set previous = $empty
set dnl_max = 0
set monotonic = 1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($code/16)*$vlogic
  let b3 = (floor($code/8) - 2*floor($code/16))*$vlogic
  let b2 = (floor($code/4) - 2*floor($code/8))*$vlogic
  let b1 = (floor($code/2) - 2*floor($code/4))*$vlogic
  let b0 = ($code - 2*floor($code/2))*$vlogic
  alter @vt4[dc] = $&b4
  alter @vt3[dc] = $&b3
  alter @vt2[dc] = $&b2
  alter @vt1[dc] = $&b1
  alter @vt0[dc] = $&b0
  op
  let now = i(vmeas_trim)
  let step = (now - $previous)/$lsb
  let dnl = abs(step - 1)
  if dnl > $dnl_max
    set dnl_max = $&dnl
  end
  if step <= 0
    set monotonic = 0
  end
  if $code = 16
    set mid = $&now
  end
  set previous = $&now
end
echo "dac_dnl_max_lsb = $dnl_max"
echo "dac_monotonic = $monotonic"

* pedestal against code 10000, and the half unit that cal adds to it
let ped_offset = ($ped_cal0 - $mid)/$lsb
echo "dac_ped_offset_lsb = $&ped_offset"
alter @vt4[dc] = $vlogic
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
alter @vcal[dc] = $vlogic
op
let half_unit = (i(vmeas_ped) - $ped_cal0)/$lsb
echo "dac_half_lsb = $&half_unit"
.endc
.end
