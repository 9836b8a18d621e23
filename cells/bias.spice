.subckt bias iref settle ib_shp ib_disc ib_dac nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd vss

* reference diode
xnref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, long l for matching
xnref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit

* block sinks
xnshp ib_shp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
xndisc ib_disc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
xndac ib_dac iref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ 0.6 uA, unit width scaled

* nmos gate line of the csa, kept off the iref pin
xpnb nbias_raw pbias_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ 0.5 uA, narrower than the unit for its larger vsd
xnnb nbias_raw nbias_raw vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA nmos unit of the csa sinks

* pmos gate line
xnpb pbias_raw iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
xppb pbias_raw pbias_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA pmos unit of the csa sources

* pmos cascode line
xnpc pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 uA, four times the unit area for the 1/f noise on pcasc
xppc pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low w/l sets vsg of the cascode plus the source's headroom

* nmos cascode line
xpnc ncasc pbias_raw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.75 uA, because ncasc also holds the input device's drain and its noise reaches the input
xnnc1 ncasc ncasc ncasc_mid vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper diode of the stack
xnnc2 ncasc_mid ncasc_mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lower diode of the stack

* krummenacher current from subthreshold dividers, 1/60 then 1/16
xkn1a kdiv1 iref kn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=11 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, w/l 1/60 of the reference, 17 nA
xkn1b kn1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, l=20 has no valid bin at slow_cold

* divide by 16: eight parallel units into two series units, then into thirteen diode units
xkp1d0 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d1 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d2 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d3 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d4 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d5 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d6 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp1d7 kdiv1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp2s0 ks2_1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 1.1 nA at tt
xkp2s1 kdiv2 kdiv1 ks2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 1.1 nA at tt
xkn2d0 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d1 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d2 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d3 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d4 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d5 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d6 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d7 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d8 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d9 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d10 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d11 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkn2d12 kdiv2 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit

* tail sink of the krummenacher pair, fine range; the csa adds nine more units in the coarse range
xkn3 ikrum kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one kdiv2 unit, 83 pA at tt

* sink of the ikrum/2 diode, four tail units
xkn4a kdiv3 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkn4b kdiv3 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkn4c kdiv3 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xkn4d kdiv3 kdiv2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* ikrum/2 source, one unit against a nine-unit diode that carries four tail units; nine rather
* than eight, because the four sit at a larger drain voltage than the tail and give 12% more
xkp3d0 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d1 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d2 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d3 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d4 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d5 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d6 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d7 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp3d8 kdiv3 kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xkp4 ikrum_half kdiv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit, 42 pA at tt

* Gate-line filters of the csa. The mirrors would otherwise copy the noise of the bias diodes
* into the input branch 19 times over. Each filter is an nmos in weak inversion, held by a replica
* diode whose source sits on the unfiltered line, at about 135 pA (pbias) and 270 pA (nbias), so
* some 200 MOhm and 100 MOhm. An nmos is used on the pbias line too, because that line is only
* 0.47 V at slow_cold and leaves no room for a pmos replica. The pbias filter settles in about 0.5 ms.
xppfr0 kpf_1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr1 kpf_2 kdiv1 kpf_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr2 kpf_3 kdiv1 kpf_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr3 kpf_4 kdiv1 kpf_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr4 kpf_5 kdiv1 kpf_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr5 kpf_6 kdiv1 kpf_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr6 kpf_7 kdiv1 kpf_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr7 kpf_8 kdiv1 kpf_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr8 kpf_9 kdiv1 kpf_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr9 kpf_10 kdiv1 kpf_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr10 kpf_11 kdiv1 kpf_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr11 kpf_12 kdiv1 kpf_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr12 kpf_13 kdiv1 kpf_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr13 kpf_14 kdiv1 kpf_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr14 kpf_15 kdiv1 kpf_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xppfr15 pfilt kdiv1 kpf_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 135 pA replica current
xnpfr pfilt pfilt pbias_raw vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica diode, source on the raw line
xnpf pbias pfilt pbias_raw vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter device, matched to the replica
xcpf vdd pbias sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF to vdd with the csa source gates
xpnfr0 knf_1 kdiv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr1 knf_2 kdiv1 knf_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr2 knf_3 kdiv1 knf_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr3 knf_4 kdiv1 knf_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr4 knf_5 kdiv1 knf_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr5 knf_6 kdiv1 knf_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr6 knf_7 kdiv1 knf_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xpnfr7 nfilt kdiv1 knf_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit, 270 pA replica current
xnfr nfilt nfilt nbias_raw vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica diode, source on the raw line
xnf nbias nfilt nbias_raw vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter device, matched to the replica
xcnf nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF to vss with the csa sink gates

* settle drivers on vddd
xsd1n settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsd1p settle_b settle vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xsd2n settle_on settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsd2p settle_on settle_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* Filter bypass while settle is high. Both switches see no drain-source voltage once
* the lines have settled, so they leak nothing into the filtered lines when open.
xspf pbias settle_on pbias_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, 0.1 mV of charge on 1.9 pF
xsnf nbias settle_on nbias_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* tail of the fast pair: a small part always on, the rest only while settle is high
xkta ikrum_fast iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 120 nA, an eighth of the reference
xktb ktb iref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=2 ad=1.09 as=1.09 pd=9.08 ps=9.08 $ 1.875 uA, with xkta 2 uA
xkts ikrum_fast settle_on ktb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, opens one inverter after xkfs

.ends bias
