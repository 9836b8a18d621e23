.subckt bias iref ikrum vss
xkb ikrum agnd ikrum vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends bias
.subckt csa in fb csa_out krum_in agnd ikrum ikrum_half vdd vss
xin fold in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
xka ikrum_half krum_in ikrum vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=8 $ pair
xkb fb agnd ikrum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xlc fb ikrum_half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xcg vdd ikrum_half sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends csa
