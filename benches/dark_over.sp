anklet-tia dark_over: range C with a DAC code far above the dark current, then the code lowered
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
vtrack track 0 {vdd}
vreset reset 0 0

* range C, no light; every DARK pin goes high at 1 us and low at 6 us
* through its own 1 kOhm, with 1 ns edges
vrange1 range1_drive 0 {vdd}
rrange1 range1_drive RANGE1 1k
vrange0 range0_drive 0 0
rrange0 range0_drive RANGE0 1k
vcode code 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
rdark5 code DARK5 1k
rdark4 code DARK4 1k
rdark3 code DARK3 1k
rdark2 code DARK2 1k
rdark1 code DARK1 1k
rdark0 code DARK0 1k

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN) v(VDD) i(vsup)
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let rest = v(OUT)
set rest = "$&rest"

tran 2n 16u 0 10n

* OUT's lowest level and IIN's highest under the code, then the time after
* the code is lowered until OUT stays within 1% of range C's full scale (4 mV)
meas tran out_low min v(OUT) from=1u to=6u
meas tran iin_high max v(IIN) from=1u to=6u
let err = abs(v(OUT) - $rest)
let end_err_mv = err[length(err) - 1]*1e3
if end_err_mv gt 4
  echo "error: OUT ends $&end_err_mv mV from its rest level, so it has not recovered"
  quit 1
end
meas tran t_back when err=4m cross=LAST from=6u
let dark_out_low_v = out_low
let dark_iin_high_v = iin_high
let dark_recovery_us = (t_back - 6u)*1e6
let rest_v = $rest
print rest_v dark_out_low_v dark_iin_high_v dark_recovery_us end_err_mv
.endc
.end
