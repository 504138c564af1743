anklet-tia overload: range B recovery from three times full scale, beside a full-scale pulse
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

.options method=gear reltol=1e-4

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive EN 1k
.include lib/pins.spice
vtrack track 0 {vdd}
vreset reset 0 0

* 4 uA for 2 us, then 12 uA for 2 us, each released to zero
xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 pwl(0 0 1u 0 1.001u 4u 3u 4u 3.001u 0 6u 0 6.001u 12u 8u 12u 8.001u 0)
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN) v(xdut.vcm) v(VDD) i(vsup)
set wr_singlescale
set wr_vecnames

* range B
op
let vsupply = v(VDD)
set vsupply = "$&vsupply"
alter vrange0 dc = $vsupply
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vcm = v(xdut.vcm)
set vcm = "$&vcm"
let rest = v(OUT)
set rest = "$&rest"
dc iph 0 4u 4u
let zb = (v(OUT)[1] - v(OUT)[0])/4u
echo "vcm $vcm rest $rest zb $&zb full_scale 4e-6 release_full 3.0005e-6 end_full 6e-6 release_over 8.0005e-6" > overload_levels.txt

tran 0.5n 12u 0 2n
wrdata overload.txt v(OUT) v(IIN)
.endc
.end
