anklet-tia buf_stb: loop gain of the VCM follower with the whole IP as its load
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
.include lib/pins.spice
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

* loop opened between the follower output and its inverting input
xdut VDD 0 IIN OUT OUT vcm vcmfb RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_core
vinj vcmfb vcm dc 0 ac 0
iinj 0 vcm dc 0 ac 0
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(vcm) v(vcmfb) i(vinj) i(vsup)
set wr_singlescale
set wr_vecnames
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma < 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 100 1g
let tv = -v(vcm)/v(vcmfb)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 1g
let i1 = -i(vinj)
let ti = (1 - i1)/i1
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_buf.txt t
.endc
.end
