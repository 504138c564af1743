* fbnet_ron: DC resistance of each feedback range of tia_fbnet with inn held at VCM
.param vcm_ref=0.30

Vsup vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* VCM follows absolute temperature, 0.30 V at 27 C
Bcm_a inn_a 0 V={vcm_ref}*(temper+273.15)/300.15
Bcm_b inn_b 0 V={vcm_ref}*(temper+273.15)/300.15
Bcm_c inn_c 0 V={vcm_ref}*(temper+273.15)/300.15

* Output held above inn by the swept source
Vout_a out_a inn_a 0.1
Vout_b out_b inn_b 0.1
Vout_c out_c inn_c 0.1

Xrange_a vdd 0 inn_a out_a on off off on off on tia_fbnet
Xrange_b vdd 0 inn_b out_b off on on off off on tia_fbnet
Xrange_c vdd 0 inn_c out_c off on off on on off tia_fbnet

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
dc Vout_c 0.1 0.3 0.2
let ic = -i(Vout_c)
let dcn = length(ic) - 1
let rc_ohm = (v(out_c)[dcn] - v(out_c)[0]) / (ic[dcn] - ic[0])
let rc_rb_ratio = rc_ohm / dc1.rb_ohm
let rc_kohm = rc_ohm / 1000
let ra_kohm = dc1.ra_ohm / 1000
let rb_kohm = dc1.rb_ohm / 1000
let rb_ra_ratio = dc1.rb_ohm / dc1.ra_ohm
let tga_ron_pct = 100 * dc1.ron_a / dc1.unit
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"
echo "rb_ra_ratio = $&rb_ra_ratio"
echo "tga_ron_pct = $&tga_ron_pct"
echo "rc_kohm = $&rc_kohm"
echo "rc_rb_ratio = $&rc_rb_ratio"
.endc
.end
