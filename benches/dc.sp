anklet-tia dc: transimpedance of each range, ratio, output offset and VCM
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vrange rng 0 0
rrange rng RANGE 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xdut.vcm) v(VDD)
op
let vsupply = v(VDD)
let vcm_v = v(xdut.vcm)

* range A, zero to full scale
alter vrange dc = 0
dc iph 0 40u 20u
let za_kohm = (v(OUT)[2] - v(OUT)[0])/40u/1e3
let za_half_kohm = (v(OUT)[1] - v(OUT)[0])/20u/1e3
let offset_a_mv = (v(OUT)[0] - v(xdut.vcm)[0])*1e3

* range B, zero to full scale
alter vrange dc = $&vsupply
dc iph 0 4u 2u
let zb_kohm = (v(OUT)[2] - v(OUT)[0])/4u/1e3
let zb_half_kohm = (v(OUT)[1] - v(OUT)[0])/2u/1e3
let offset_b_mv = (v(OUT)[0] - v(xdut.vcm)[0])*1e3

let ratio = zb_kohm/za_kohm
let offset_mv = offset_a_mv
if abs(offset_b_mv) > abs(offset_a_mv)
  let offset_mv = offset_b_mv
end
print za_kohm zb_kohm ratio
print za_half_kohm zb_half_kohm
print offset_a_mv offset_b_mv offset_mv
print vcm_v
.endc
.end
