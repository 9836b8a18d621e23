.subckt channel in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd vss

xbias iref settle ib_shp ib_disc ib_dac nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd vss bias
xcsa in in csa_out csa_out agnd coarse settle nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd vss csa
xshaper csa_out shp_out shp_out agnd ib_shp peak_long peak_short vdd vddd vss shaper
xdisc shp_out vth agnd cal trim_node ped_node disc_out ib_disc vdd vddd vss disc
xdac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd vddd vss trim_dac

* wire estimates
cw_in in vss 30f
cw_csa_out csa_out vss 20f
cw_shp_out shp_out vss 20f

.ends channel
