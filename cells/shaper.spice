.subckt shaper shp_in shp_out shp_fb agnd ib_shp peak_long peak_short vdd vddd vss vssd

* input network
xr1a shp_in r1mid vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm
xr1b r1mid r1end vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm
xc1 r1end inn sky130_fd_pr__cap_mim_m3_1 w=37.8 l=37.8 $ 2.88 pF, tau1 with r1 and the follower
xc1s r1end c1s sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ 0.63 pF, cut by peak_short
xc1l r1end c1l sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 $ 0.84 pF, joined by peak_long

* feedback network
xr2a shp_fb r2a vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm of 1.73 MOhm
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2d r2c r2d vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2e r2d r2e vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2f r2e r2f vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2g r2f r2g vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xr2h r2g inn vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 216 kOhm
xc2 shp_fb inn sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45 $ 0.43 pF, tau2 = tau1
xc2s shp_fb c2s sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ 0.094 pF, cut by peak_short
xc2l shp_fb c2l sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 0.125 pF, joined by peak_long

* peaking select switches at the virtual ground
xs1s c1s short_b inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at 1.62 V with the source at agnd
xs2s c2s short_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same ron x c as xs1s
xs1l c1l long_on inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at 1.62 V with the source at agnd
xs2l c2l long_on inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same ron x c as xs1l

* select drivers on vddd
xps1n short_b peak_short vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xps1p short_b peak_short vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xpl1n long_b peak_long vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xpl1p long_b peak_long vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xpl2n long_on long_b vssd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xpl2p long_on long_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* bias
xpd ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA diode
xpn nb ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.4 uA into the nmos diode
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.4 uA diode
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA tail, 80 mV above saturation at slow_cold
xno shp_out nb vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 1.1 uA output sink

* First stage, an lvt nmos pair at agnd in its own p-well with the body at the tail. The regular
* nfet needs 0.545 V of gate-source voltage at slow_cold and leaves the tail sink in triode.
xm1 d1 inn tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ 0.5 uA in weak inversion
xm2 o1 agnd tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ matched to xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long l for gain
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* The pair is 16 fingers of 5 um in one row with a dummy at each end, in a p-well of 19.5 by
* 8.5 um with its tap ring, over a deep n-well on vdd. The kit's pw2nd_05v5 junction (1.35 fF/um2)
* stands in for the parasitic p-well to deep n-well diode (0.39 fF/um2), the heavier load.
* rs_int=0 drops its 1 nOhm series resistance, which stops the operating point from converging.
xdpw tail vdd sky130_fd_pr__diode_pw2nd_05v5 area=166 perim=56 rs_int=0

* second stage
xm5 shp_out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 1.1 uA, 2.2 times the load unit for zero systematic offset
xcc o1 comp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF miller, gbw near 5 MHz
xrz comp shp_out vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, moves the miller zero into the left half plane near the output pole

.ends shaper
