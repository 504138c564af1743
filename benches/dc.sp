anklet-tia dc: transimpedance of each range, ratios, output offset and VCM
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU and a longer iteration limit: with the extracted amplifier's 480
* transistors and their mismatch, Newton from the nodesets needs more than
* ngspice's 100 iterations on some samples; KLU also halves the time of each
* solve
.option klu itl1=1000 itl2=500

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

* One sweep of vsel takes the IP through every range and level, each point
* starting from the last: A dark and at 40 uA, B at 4 uA and dark, C dark and
* at 0.4 uA. Each range change sits between points of equal OUT. The pins are
* driven through 1 kOhm as lib/pins.spice drives them.
vsel sel 0 0
brange1 range1_drive 0 v = v(sel) > 3.5 ? {vdd} : 0
rrange1 range1_drive RANGE1 1k
brange0 range0_drive 0 v = (v(sel) > 1.5 && v(sel) < 3.5) ? {vdd} : 0
rrange0 range0_drive RANGE0 1k
vdark5 dark5_drive 0 0
rdark5 dark5_drive DARK5 1k
vdark4 dark4_drive 0 0
rdark4 dark4_drive DARK4 1k
vdark3 dark3_drive 0 0
rdark3 dark3_drive DARK3 1k
vdark2 dark2_drive 0 0
rdark2 dark2_drive DARK2 1k
vdark1 dark1_drive 0 0
rdark1 dark1_drive DARK1 1k
vdark0 dark0_drive 0 0
rdark0 dark0_drive DARK0 1k
bph IIN 0 i = (v(sel) > 0.5 && v(sel) < 1.5) ? 40u : ((v(sel) > 1.5 && v(sel) < 2.5) ? 4u : (v(sel) > 4.5 ? 0.4u : 0))

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xdut.vcm) i(vsup)
dc vsel 0 5 1
let supply_ma = -i(vsup)*1e3
let op_supply_ma = supply_ma[0]
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let out = v(OUT)
let vcm = v(xdut.vcm)

let za_kohm = (out[1] - out[0])/40u/1e3
let zb_kohm = (out[2] - out[3])/4u/1e3
let zc_kohm = (out[5] - out[4])/0.4u/1e3
let ratio = zb_kohm/za_kohm
let ratio_cb = zc_kohm/zb_kohm
let offset_a_mv = (out[0] - vcm[0])*1e3
let offset_b_mv = (out[3] - vcm[3])*1e3
let offset_c_mv = (out[4] - vcm[4])*1e3
let offset_mv = offset_a_mv
if abs(offset_b_mv) gt abs(offset_a_mv)
  let offset_mv = offset_b_mv
end
let vcm_v = vcm[0]
print za_kohm zb_kohm zc_kohm ratio ratio_cb
print offset_a_mv offset_b_mv offset_mv offset_c_mv
print vcm_v
.endc
.end
