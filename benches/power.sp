anklet-tia power: supply power at rest after a supply ramp
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

vsup VDD 0 pwl(0 0 1u {vdd})
vsup_adc VDDA 0 {vdd}
.include lib/pins.spice
* EN is tied high, so it ramps with the supply
ven en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(VDD) i(vsup)
tran 2n 20u 0 20n uic
meas tran supply_a avg i(vsup) from=15u to=20u
meas tran supply_v avg v(VDD) from=15u to=20u

* A dead bias draws almost nothing and would pass, so it fails here.
let rest_supply_ma = -supply_a*1e3
if rest_supply_ma lt 0.2
  echo "error: the IP draws $&rest_supply_ma mA at rest after the ramp, so the bias is off"
  quit 1
end
let total_mw = -supply_a*supply_v*1e3
print total_mw
.endc
.end
