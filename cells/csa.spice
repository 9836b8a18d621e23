.subckt csa in fb csa_out krum_in agnd coarse settle nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd vss vssd

* input device and fold
xin ind in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 7.4 uA at gm/id 21, cgs near a third of the detector side; lvt for about a third of the 1/f noise
xinc fold ncasc ind vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the input drain on ncasc, because the fold node follows vdd with pcasc
xtop1 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 4.75 uA, half of the source, sized for 0.15 V across it
xtop2 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 4.75 uA
xpcas out pcasc fold vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA fold current, wide for headroom
xncas out ncasc nsink vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA cascode
xnsink nsink nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.2 uA, w/l of three bias units at l=4 for a third of the 1/f noise of four at l=2

* output load for the loop crossover
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.18 pF, sets the coarse-range crossover below the fold pole at slow_cold

* feedback capacitors
xcff fb out sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF fine
xcfc plate out sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF coarse

* Range switches; the coarse plate is shorted to out in the fine range so that it carries no charge.
* fb sits at agnd, where an nmos alone conducts with a volt of gate drive, so the input has no pmos
* beside it: a pmos well on fb couples whichever supply it sits on into the input.
xrn plate range fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, small charge on fb
xhn plate range_b out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold switch
xhp plate range out vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold switch

* range drivers on vddd
xi1n range_b coarse vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi1p range_b coarse vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2n range range_b vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi2p range range_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* source follower in its own p-well, body to source
xsf vdd out csa_out csa_out sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 3.5 uA deep in weak inversion, 1/gm below 10% of r1
xsfs csa_out nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3.5 uA, six bias units, because the compensation loop lifts the output resistance near 50 kHz

* The follower well is 8 fingers of 10 um in a p-well of 12.2 by 13 um with its tap ring,
* over a deep n-well on vdd. The kit's pw2nd_05v5 junction is 1.35 fF/um2 against 0.39 fF/um2
* for the parasitic p-well to deep n-well diode, so this load on csa_out is on the safe side.
* Its 6 Ohm series resistance is left out, because its picosecond node stalls the supply ramp.
xdsf csa_out vdd sky130_fd_pr__diode_pw2nd_05v5 area=159 perim=50.4 rs_int=0

* krummenacher feedback; the channel ties krum_in to csa_out, and the loop bench breaks it there
xka ikrum_half krum_in ikrum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pair; a longer or stacked device delays the proportional half at picoamps, l=8 keeps the tail 0.12 V below fb at fast_hot
xkb fb agnd ikrum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ returns ikrum/2 of discharge into fb
xlc fb ikrum_half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage compensation, 0 to 2.7 nA in weak inversion
xcg vdd ikrum_half sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, keeps the compensation current still during a pulse; its ikrum_half mode, C nUt over Ileak + Ikrum/2, sets the start-up after settle, 0.5 ms at 0 nA

* Coarse range: nine more units of the tail and of the ikrum/2 source, so that the larger Cf
* returns with the time constant of the fine range. They are w=1 units like those in the bias,
* because a wide nmos gives more and a wide pmos far less than its width. The tail units are
* switched at their drain, because their junctions on ikrum would put the pair's tail pole near
* the loop crossover. The ikrum/2 units are switched at their gate, because an off switch in
* series would leak into ikrum_half.
xkct0 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct1 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct2 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct3 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct4 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct5 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct6 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct7 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkct8 kctd kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkcts ikrum range kctd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small junction on ikrum, l=0.5 for its off leakage
xkch0 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch1 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch2 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch3 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch4 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch5 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch6 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch7 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkch8 ikrum_half kch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ikrum/2 unit
xkchp kch range_b kdiv3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, because a short switch leaks 650 pA into kdiv3 at fast_hot
xkchu kch range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate off in the fine range, long for the same leakage in the coarse range

* Fast start of the compensation while settle is high. The pair turns csa_out into a sink
* current into a diode about 840 times the compensation device, and ikrum_half is joined to it,
* so the compensation current follows csa_out in proportion and the CSA is the only integrator
* of the loop. An integrating drive here would wind up while csa_out sits on a rail. The tail is
* 2 uA while settle is high, so the diode can take the compensation of 1 nA and more, and the
* pair is skewed one unit against eight, so that it balances between 100 pA and 1 nA (about
* 200 pA at tt) and csa_out rests within about 100 mV of its level; the main pair takes over.
* With settle low the switch opens and the tail drops to 120 nA, which stays on, so that kfo
* sits near ikrum_half and the switch is off by its whole gate overdrive; a floating kfo rises
* to vdd and the switch then leaks tens of pA into ikrum_half at fast_hot.
xkfa kfo krum_in ikrum_fast vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit against eight, lvt for tail headroom at slow_cold
xkfb vdd agnd ikrum_fast vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side, eight units, the balance between 100 pA and 1 nA of compensation
xkfd kfo kfo vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58 $ w/l 840 times xlc, so 2 uA of tail is some nA of compensation, low impedance puts the ikrum_half pole above the loop crossover
xkfs ikrum_half settle_b kfo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass switch, twice the dummy
xkfx ikrum_half settle_on ikrum_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, takes back the switch charge at release

* Damping of the compensation loop with settle low. kfo follows krum_in inverted at about unit
* gain, so this capacitor adds to ikrum_half a step proportional to csa_out, and the compensation
* device turns it into a current that grows with the leakage as its transconductance does. With
* Ikrum/2 scaled with Cf the coarse range needs no more than this.
xcd kfo ikrum_half sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ 10 fF, for the margin at 1 nA with the smaller Cg

* settle drivers on vddd
xsd1n settle_b settle vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsd1p settle_b settle vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xsd2n settle_on settle_b vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsd2p settle_on settle_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

.ends csa
