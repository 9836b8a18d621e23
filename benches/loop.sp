Subpix front end: csa and shaper loop gain by double injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/disc.spice
.include ../cells/trim_dac.spice

.param vdd=1.8 vddd=1.8
.param coarse_on = 0
.param ileak_a = 100p
.option num_threads=1

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* static logic pins through their drivers
vcoarse coarse_src 0 {vddd*coarse_on}
rcoarse coarse_src coarse 100
vcal cal_src 0 0
rcal cal_src cal 100
vtrim4 trim4_src 0 {vddd}
rtrim4 trim4_src trim4 100
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 100
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 100
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 100
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 100
vsettle settle_src 0 0
rsettle settle_src settle 100
.include peaking_test.inc

* detector and injection capacitor, its source at rest
cdet in 0 100f
ileak in 0 {ileak_a}
vinj inj_src 0 0
.include injection.inc

* channel wired as in the channel cell, with its loops broken
xbias iref settle ib_shp ib_disc ib_dac nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd 0 bias
xcsa in fb csa_out krum_in agnd coarse settle nbias pbias ncasc pcasc ikrum ikrum_half ikrum_fast kdiv2 kdiv3 vdd vddd 0 csa
xshaper csa_out shp_out shp_fb agnd ib_shp peak_long peak_short vdd vddd 0 shaper
xdisc shp_out vth agnd cal trim_node ped_node disc_out ib_disc vdd vddd 0 disc
xdac trim4 trim3 trim2 trim1 trim0 cal trim_node ped_node ib_dac vdd vddd 0 trim_dac
cw_in in 0 30f
cw_csa_out csa_out 0 20f
cw_shp_out shp_out 0 20f
cw_trim_node trim_node 0 20f
cw_ped_node ped_node 0 20f

* injection at the breaks, the voltage source in series toward the amplifier input
vbreak_csa in fb dc 0 ac 0
ibreak_csa 0 in dc 0 ac 0
vbreak_shp shp_fb shp_out dc 0 ac 0
vbreak_krum krum_in csa_out dc 0 ac 0
ibreak_shp 0 shp_fb dc 0 ac 0

.save v(in) v(fb) v(shp_out) v(shp_fb) v(csa_out) v(krum_in) i(vbreak_csa) i(vbreak_shp)

.control
set num_threads=1

* csa, fine then coarse range, each from its own operating point
foreach range 0 1
  alterparam coarse_on = $range
  reset
  alter vbreak_csa acmag=1
  ac dec 20 1k 1g
  let tv = -v(fb) / v(in)
  set voltage_plot = $curplot
  alter vbreak_csa acmag=0
  alter ibreak_csa acmag=1
  ac dec 20 1k 1g
  let ti = i(vbreak_csa) / (1 - i(vbreak_csa))
  let tv = {$voltage_plot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(t)
  let phase = 180 / pi * cph(t)
  let fc = -1
  let ph = 0
  if $range = 0
    meas ac fc when gain_db=0 cross=last
    meas ac ph find phase when gain_db=0 cross=last
    let pm = ph + 180
    let pm = pm - 360 * floor((pm + 180) / 360)
    if fc > 0
      echo "pm_fine_deg = $&pm"
    else
      echo "error: fine-range loop gain has no crossover"
      quit 1
    end
  else
    meas ac fc when gain_db=0 cross=last
    meas ac ph find phase when gain_db=0 cross=last
    let pm = ph + 180
    let pm = pm - 360 * floor((pm + 180) / 360)
    if fc > 0
      echo "pm_coarse_deg = $&pm"
    else
      echo "error: coarse-range loop gain has no crossover"
      quit 1
    end
  end
  wrdata loop_csa_{$range}.dat gain_db phase
end

* shaper, csa in the fine range, at every peaking select; the worst margin is printed
alterparam coarse_on = 0
set pm_worst = 360
foreach select 0 1 -1
  alterparam long_on = 0
  alterparam short_on = 0
  if $select = 1
    alterparam long_on = 1
  end
  if $select = -1
    alterparam short_on = 1
  end
  reset
  alter vbreak_shp acmag=1
  ac dec 20 1k 1g
  let tv = -v(shp_out) / v(shp_fb)
  set voltage_plot = $curplot
  alter vbreak_shp acmag=0
  alter ibreak_shp acmag=1
  ac dec 20 1k 1g
  alter ibreak_shp acmag=0
  let ti = i(vbreak_shp) / (1 - i(vbreak_shp))
  let tv = {$voltage_plot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(t)
  let phase = 180 / pi * cph(t)
  let fc = -1
  meas ac fc when gain_db=0 cross=last
  meas ac ph find phase when gain_db=0 cross=last
  if fc < 0
    echo "error: shaper loop gain has no crossover at select $select"
    quit 1
  end
  let pm = ph + 180
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "shaper margin at select $select: $&pm deg"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  wrdata loop_shaper_{$select}.dat gain_db phase
end
echo "pm_shaper_deg = $pm_worst"

* leakage compensation, both ranges, at 100 pA and 1 nA; its input is gates alone, so one
* voltage injection serves
foreach range 0 1
  alterparam coarse_on = $range
  set range_name = fine
  if $range = 1
    set range_name = coarse
  end
  foreach leak 100p 1n
    alterparam ileak_a = $leak
    set leak_name = ""
    if $leak = 1n
      set leak_name = _1na
    end
    reset
    alter vbreak_krum acmag=1
    ac dec 20 10 1meg
    let t = -v(csa_out) / v(krum_in)
    let gain_db = db(t)
    let phase = 180 / pi * cph(t)
    let fc = -1
    meas ac fc when gain_db=0 cross=last
    meas ac ph find phase when gain_db=0 cross=last
    if fc < 0
      echo "error: compensation loop gain has no crossover in range $range at $leak"
      quit 1
    end
    let pm = ph + 180
    let pm = pm - 360 * floor((pm + 180) / 360)
    echo "compensation crossover in range $range at $leak: $&fc Hz"
    echo "pm_krum_{$range_name}{$leak_name}_deg = $&pm"
    wrdata loop_krum_{$range}_{$leak}.dat gain_db phase
  end
end
quit 0
.endc
.end
