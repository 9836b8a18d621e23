.subckt disc shp vth agnd cal trim_node ped_node disc_out ib_disc vdd vddd vss vssd

* The cal inverter and the output inverter return to vssd and keep their nmos bodies on vss,
* the one p-substrate.
* threshold select
xcal_n cal_n cal vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
xcal_p cal_n cal vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xsel_agnd_n thr cal agnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes dc onto a gate only
xsel_agnd_p thr cal_n agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes dc onto a gate only
xsel_vth_n thr cal_n vth vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes dc onto a gate only
xsel_vth_p thr cal vth vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes dc onto a gate only

* reference and tail
* The tail carries 3.5 uA, so that gm times a 1 mV overdrive recharges trim_node in time.
xref1 ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 ua unit, weak inversion for a low vdsat
xref2 ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 ua unit, weak inversion for a low vdsat
xtail1 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail2 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail3 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail4 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail5 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail6 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail7 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail8 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail9 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail10 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail11 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail12 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail13 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode
xtail14 tail ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, same as the diode

* input pair and cascodes
* The pair sits in its own n-well tied to the tail, and is drawn as 1 um fingers because narrow pmos
* fingers have the lower threshold that an input at 0.6 V needs on a 1.62 V supply.
xin_shp drain_shp shp tail tail sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=6.96 pd=61.92 ps=61.92 $ gm 30 us at 1.75 ua, 24 um2 for matching
xin_thr drain_thr thr tail tail sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=6.96 pd=61.92 ps=61.92 $ gm 30 us at 1.75 ua, 24 um2 for matching

* The cascode gates sit at vss. This keeps the pair drain junctions off trim_node and stops
* trim_node about 0.2 V above its trip point.
xcas_shp trim_node vss drain_shp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ small drain on trim_node, vgs leaves the pair 0.5 v
xcas_thr ped_node vss drain_thr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ matched to the other cascode

* first-stage mirror load
xload_d ped_node ped_node vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion keeps the trip level low, 40 um2 for matching
xload_m trim_node ped_node vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to the diode

* swing clamps
* Each follower takes its gate from the other output node lifted by a diode at the same current, so
* it carries i_clamp at balance and takes over once the nodes part by more than about 0.1 V.
* This limits the first-stage swing and sets its gain, which keeps the delay short after a large
* overdrive of the other sign. The two halves are symmetric, so no offset and no hysteresis result.
xclamp_src_a lift_ped ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 13 na, w=1 tracks the reference over corners
xclamp_src_b lift_trim ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 13 na, w=1 tracks the reference over corners
xlift_ped lift_ped lift_ped ped_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, weak inversion
xlift_trim lift_trim lift_trim trim_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, weak inversion
xclamp_trim vdd lift_ped trim_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to its lift diode
xclamp_ped vdd lift_trim ped_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to its lift diode

* second stage
xamp_trim out2 trim_node vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 0.6 ua at the load vgs, one drain for a light out2
xamp_ped fold ped_node vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to the amplifier device
xmir_d fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ l for output resistance
xmir_m out2 fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matched to the diode

* output inverter on vddd and vssd
xout_n disc_out out2 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
xout_p disc_out out2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip

.ends disc
