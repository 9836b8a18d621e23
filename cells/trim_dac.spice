.subckt trim_dac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd vddd vss vssd

* reference diode, ten units
xref0 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref2 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref3 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref4 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref5 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref6 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref7 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref8 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xref9 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching

* The bit drivers return to vssd and keep their nmos bodies on vss, the one p-substrate. The dump
* switches stay on vss, since a unit's current reaches vss whichever way it is steered.
* bit 4, 16 units
xbit4_u0 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u1 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u2 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u3 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u4 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u5 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u6 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u7 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u8 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u9 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u10 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u11 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u12 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u13 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u14 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit4_u15 src4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xtrim4_inv1_n trim4_n trim4 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim4_inv1_p trim4_n trim4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xtrim4_inv2_n trim4_b trim4_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim4_inv2_p trim4_b trim4_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xbit4_on trim_node trim4_n src4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, drops little of the unit headroom
xbit4_off vss trim4_b src4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the node switch so src keeps its voltage

* bit 3, 8 units
xbit3_u0 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u1 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u2 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u3 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u4 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u5 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u6 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit3_u7 src3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xtrim3_inv1_n trim3_n trim3 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim3_inv1_p trim3_n trim3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xtrim3_inv2_n trim3_b trim3_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim3_inv2_p trim3_b trim3_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xbit3_on trim_node trim3_n src3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, drops little of the unit headroom
xbit3_off vss trim3_b src3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the node switch so src keeps its voltage

* bit 2, 4 units
xbit2_u0 src2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit2_u1 src2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit2_u2 src2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit2_u3 src2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xtrim2_inv1_n trim2_n trim2 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim2_inv1_p trim2_n trim2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xtrim2_inv2_n trim2_b trim2_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim2_inv2_p trim2_b trim2_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xbit2_on trim_node trim2_n src2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, drops little of the unit headroom
xbit2_off vss trim2_b src2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the node switch so src keeps its voltage

* bit 1, 2 units
xbit1_u0 src1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xbit1_u1 src1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xtrim1_inv1_n trim1_n trim1 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim1_inv1_p trim1_n trim1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xtrim1_inv2_n trim1_b trim1_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim1_inv2_p trim1_b trim1_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xbit1_on trim_node trim1_n src1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, drops little of the unit headroom
xbit1_off vss trim1_b src1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the node switch so src keeps its voltage

* bit 0, 1 unit
xbit0_u0 src0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xtrim0_inv1_n trim0_n trim0 vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim0_inv1_p trim0_n trim0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xtrim0_inv2_n trim0_b trim0_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xtrim0_inv2_p trim0_b trim0_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xbit0_on trim_node trim0_n src0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, drops little of the unit headroom
xbit0_off vss trim0_b src0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the node switch so src keeps its voltage

* pedestal, 16 units
xped_u0 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u1 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u2 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u3 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u4 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u5 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u6 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u7 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u8 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u9 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u10 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u11 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u12 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u13 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u14 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_u15 src_ped ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 na unit, long l for current matching
xped_on ped_node vss src_ped vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, gives the pedestal the drain voltage of the bits

* half unit, on the pedestal side during calibration
xhalf_u0 half_mid ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units in series for half the current, both in the unit array
xhalf_u1 src_half ib_dac half_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second unit of the series pair
xcal_inv1_n cal_n cal vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xcal_inv1_p cal_n cal vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xcal_inv2_n cal_b cal_n vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver, minimum size
xcal_inv2_p cal_b cal_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a centred trip
xhalf_on ped_node cal_n src_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the bit switches
xhalf_off vss cal_b src_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the bit switches

.ends trim_dac
