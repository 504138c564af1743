* fbnet_ron: DC resistance of each feedback range of tia_fbnet with inn held at VCM
.param vcm_ref=0.30

Vsup vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* VCM follows absolute temperature, 0.30 V at 27 C
Bcm_a inn_a 0 V={vcm_ref}*(temper+273.15)/300.15
Bcm_b inn_b 0 V={vcm_ref}*(temper+273.15)/300.15

* Output held above inn by the swept source
Vout_a out_a inn_a 0.1
Vout_b out_b inn_b 0.1

Xrange_a vdd 0 inn_a out_a on off off on tia_fbnet
Xrange_b vdd 0 inn_b out_b off on on off tia_fbnet

.control
dc Vout_a 0.1 0.3 0.2 Vout_b 0.1 0.3 0.2
let ia = -i(Vout_a)
let ib = -i(Vout_b)
let da = length(ia) - 1
let ra_ohm = (v(out_a)[da] - v(out_a)[0]) / (ia[da] - ia[0])
let ron_a = (v(xrange_a.mid_a)[da] - v(inn_a)[da] - v(xrange_a.mid_a)[0] + v(inn_a)[0]) / (ia[da] - ia[0])
let unit = ra_ohm - ron_a
let db = length(ib) - 1
let rb_ohm = (v(out_b)[db] - v(out_b)[0]) / (ib[db] - ib[0])
let ra_kohm = ra_ohm / 1000
let rb_kohm = rb_ohm / 1000
let rb_ra_ratio = rb_ohm / ra_ohm
let tga_ron_pct = 100 * ron_a / unit
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"
echo "rb_ra_ratio = $&rb_ra_ratio"
echo "tga_ron_pct = $&tga_ron_pct"
.endc
.end
