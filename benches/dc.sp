anklet-tia dc: transimpedance of each range, ratios, output offset and VCM
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU and a longer iteration limit: with the extracted amplifier's 480
* transistors and their mismatch, Newton from the nodesets needs more than
* ngspice's 100 iterations on some samples, and the sweep's first point is
* solved anew; KLU also halves the time of each solve
.option klu itl1=1000 itl2=500

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
.include lib/pins.spice
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xdut.vcm) i(vsup)
let vsupply = @vsup[dc]
set vsupply = "$&vsupply"

* range A, zero to full scale; its first point is the operating point, where
* the bias must conduct
alter vrange0 dc = 0
dc iph 0 40u 40u
let op_supply_ma = -i(vsup)[0]*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vcm_v = v(xdut.vcm)[0]
set vcm_v = "$&vcm_v"
let za = (v(OUT)[1] - v(OUT)[0])/40u
let offset_a = v(OUT)[0] - v(xdut.vcm)[0]
set za = "$&za"
set offset_a = "$&offset_a"

* range B, zero to full scale
alter vrange0 dc = $vsupply
dc iph 0 4u 4u
let zb = (v(OUT)[1] - v(OUT)[0])/4u
let offset_b = v(OUT)[0] - v(xdut.vcm)[0]
set zb = "$&zb"
set offset_b = "$&offset_b"

* range C, zero to full scale
alter vrange0 dc = 0
alter vrange1 dc = $vsupply
dc iph 0 0.4u 0.4u
let zc = (v(OUT)[1] - v(OUT)[0])/0.4u
let offset_c = v(OUT)[0] - v(xdut.vcm)[0]
set zc = "$&zc"
set offset_c = "$&offset_c"

let za_kohm = $za/1e3
let zb_kohm = $zb/1e3
let zc_kohm = $zc/1e3
let ratio = zb_kohm/za_kohm
let ratio_cb = zc_kohm/zb_kohm
let offset_a_mv = $offset_a*1e3
let offset_b_mv = $offset_b*1e3
let offset_c_mv = $offset_c*1e3
let offset_mv = offset_a_mv
if abs(offset_b_mv) gt abs(offset_a_mv)
  let offset_mv = offset_b_mv
end
let vcm_v = $vcm_v
print za_kohm zb_kohm zc_kohm ratio ratio_cb
print offset_a_mv offset_b_mv offset_mv offset_c_mv
print vcm_v
.endc
.end
