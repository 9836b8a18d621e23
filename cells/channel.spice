.subckt channel in agnd vth iref coarse cal settle trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd vss

xbias iref ib_shp ib_disc ib_dac nbias pbias ncasc pcasc ikrum ikrum_half vdd vss bias
xcsa in in csa_out agnd coarse nbias pbias ncasc pcasc ikrum ikrum_half vdd vddd vss csa
xshaper csa_out shp_out shp_out agnd ib_shp vdd vss shaper
xdisc shp_out vth agnd cal trim_node ped_node disc_out ib_disc vdd vddd vss disc
xdac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd vddd vss trim_dac

* wire estimates
cw_in in vss 30f
cw_csa_out csa_out vss 20f
cw_shp_out shp_out vss 20f
cw_trim_node trim_node vss 20f
cw_ped_node ped_node vss 20f

.ends channel
