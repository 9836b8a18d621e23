.subckt shaper shp_in shp_out shp_fb agnd ib_shp peak_long peak_short vdd vddd vss vssd

* input network
xr1a shp_in r1mid vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm
xr1b r1mid r1end vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm
xc1 r1end inn sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5 $ 2.54 pF, tau1 with r1 and the follower, 12% below the design without the pole-zero
xc1s r1end c1s sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.56 pF, cut by peak_short
xc1l r1end c1l sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1 $ 0.74 pF, joined by peak_long

* Pole-zero of the CSA's return: a copy of the Krummenacher pair, scaled by C1/Cf, sources
* gm (r1end - agnd) into inn, which puts a zero at gm/C1 on the return pole Cf/gm_krum. Both are
* weak-inversion pairs fed from iref, so the zero follows the return over temperature and the
* two saturate alike on large hits. The tail legs follow the peaking select like C1.
xzn z_ref nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 145 nA at tt, same l as xnd
xzr1 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of eight tail units, so the tail copies it by count
xzr2 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr3 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr4 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr5 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr6 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr7 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzr8 z_ref z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode unit
xzt1 z_tail z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail unit, 18 nA at tt
xzt2 z_tail z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail unit, two for xc1
xzts1 z_ts1 z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half unit in two, for xc1s
xzts2 z_ts z_ref z_ts1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half unit in two
xztl1 z_tl1 z_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.6 unit in two, for xc1l
xztl2 z_tl z_ref z_tl1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.6 unit in two
xzss z_ts peak_short z_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off with peak_short
xzsl z_tl long_b z_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on with peak_long
xza z_d r1end z_tail z_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, like the Krummenacher pair
xzb inn agnd z_tail z_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xza
xzd z_d z_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xzm inn z_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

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
xm2 o1 hold tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ matched to xm1, its gate at the baseline holder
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

* Baseline holder. A slow loop servoes the baseline of shp_out to agnd through the reference of
* the first stage (hold). The preamplifier drives xbe, whose sink from hold grows exponentially
* while shp_out sits above agnd and vanishes during a pulse, so a pulse pulls hold back up only
* by the constant source xbps. xbl caps the sink, and xbr with xbrl copy the sink at balance
* into the source, so that the loop rests with shp_out at agnd plus the preamplifier's offset.
xbt bh_tail ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA tail
xba bh_d shp_out bh_tail bh_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 2 mV offset sigma
xbb bh_out agnd bh_tail bh_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xba
xbd bh_d bh_d vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load; lvt puts xbe near 65 pA, short l keeps the output pole near 1 us
xbm bh_out bh_d vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load

xbe hold bh_out bh_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 65 pA at balance at tt, a copy of the load at a thousandth of its current
xbl bh_s bh_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ caps the sink on the baseline side near 3 nA at tt
xbr bh_p bh_d bh_rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of xbe at balance
xbrl bh_rs bh_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xbl
xbpd bh_p bh_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of the copy
xbps hold bh_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source of hold, the pull during pulses
xchold hold agnd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF; at 0.6 pF the loop put the preamplifier noise into the shaping band, ENC 70.9 e- at fast_hot

.ends shaper
