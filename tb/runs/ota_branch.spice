* ota_branch: OTA bias currents and headroom in the auto-zero follower
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* PIN SOURCES
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vvth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 10p

* FRONT END
* The OTA has its own supply and bias ammeters. The cascode branches are read by device name, so
* this deck works on the schematic only.
xisrc iref sense chg chgh ibias_source vdd vss antalon_isrc
vibias ibias_source ibias 0
xota otainp sense otaout ibias cmp vrep vdd_ota vss antalon_ota
vota vdd vdd_ota 0
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xshield sense shield shield shield_on iref vdd vss antalon_shield
cpin sense 0 5p

* HELD CONTROLS
* auto-zero on the low range, clamp off
vpre pre 0 0
vfb fb 0 {vdd}
vfbl fbl 0 0
vref ref 0 0
vchg chg 0 0
vchgh chgh 0 0
vcmp cmp 0 0
varm arm 0 0
vshield_on shield_on 0 0

.control
set num_threads=1
save v(sense) v(vcm) v(otaout) v(xota.fold_p) v(xota.fold_n) v(xota.mirror_p) v(xota.mirror_n)
+ v(xota.tail) v(vdd) i(vota) i(vibias)
+ @m.xota.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]

* INPUTS AT VCM AND AT VTH
* The follower holds SENSE at its input, so the second point is the comparator near its trip.
op
alter vvcm dc = 1.2
op
setplot new
set state = $curplot
let index = 0
foreach point op1 op2
  let branch_p = 1e6 * {$point}.@m.xota.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let branch_n = 1e6 * {$point}.@m.xota.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
  let fold_high = {$point}.v(xota.fold_p)
  let fold_other = {$point}.v(xota.fold_n)
  if fold_other > fold_high
    let fold_high = fold_other
  end
  let fold_vsd = {$point}.v(vdd) - fold_high
  let mirror_vds = {$point}.v(xota.mirror_p)
  let mirror_other = {$point}.v(xota.mirror_n)
  if mirror_other < mirror_vds
    let mirror_vds = mirror_other
  end
  let tail_vds = {$point}.v(xota.tail)
  let supply_ua = 1e6 * ({$point}.i(vota) + {$point}.i(vibias))
  let pin_ua = 1e6 * {$point}.i(vota)
  let settled = abs({$point}.v(sense) - {$point}.v(vcm))
  if index = 0
    let branch_p_vcm_ua = branch_p
    let branch_n_vcm_ua = branch_n
    let fold_vsd_vcm = fold_vsd
    let mirror_vds_vcm = mirror_vds
    let tail_vds_vcm = tail_vds
    let supply_vcm_ua = supply_ua
    let pin_vcm_ua = pin_ua
    let settled_vcm = settled
  else
    let branch_p_vth_ua = branch_p
    let branch_n_vth_ua = branch_n
    let fold_vsd_vth = fold_vsd
    let mirror_vds_vth = mirror_vds
    let supply_vth_ua = supply_ua
    let pin_vth_ua = pin_ua
    let settled_vth = settled
  end
  let index = index + 1
end

* FIGURES
* The supply current counts the OTA's own supply pin and the 1 uA that antalon_isrc sources into ibias.
* The pin current is the OTA's supply pin alone, because the plan books the ibias current to antalon_isrc.
compose branches values branch_p_vcm_ua branch_n_vcm_ua branch_p_vth_ua branch_n_vth_ua
let branch_min_ua = vecmin(branches)
if settled_vcm < 0.01 & settled_vth < 0.01
  print branch_min_ua
  print branch_p_vcm_ua
  print branch_n_vcm_ua
  print branch_p_vth_ua
  print branch_n_vth_ua
  print fold_vsd_vcm
  print fold_vsd_vth
  print mirror_vds_vcm
  print mirror_vds_vth
  print tail_vds_vcm
  print supply_vcm_ua
  print supply_vth_ua
  print pin_vcm_ua
  print pin_vth_ua
else
  echo "ota_branch: the follower did not settle, no figures"
end
.endc
.end
