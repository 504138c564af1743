anklet-tia settle: settling of a 0.4 V output step in ranges A and C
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

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 pulse(0 27u 100n 1n 1n 400n 1)
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(VDD) i(vsup)
set wr_singlescale
set wr_vecnames
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end

* step height for 0.4 V over this corner's Z_A
dc iph 0 40u 40u
let step_current = 0.4*40u/(v(OUT)[1] - v(OUT)[0])
set step_current = "$&step_current"
dc iph 0 $step_current $step_current
let vsupply = v(VDD)[0]
set vsupply = "$&vsupply"
let v_low = v(OUT)[0]
let v_high = v(OUT)[1]
let step_v = v_high - v_low
print step_v
echo "rise 100.5e-9 fall 501.5e-9 low $&v_low high $&v_high" > settle_levels.txt

alter @iph[pulse] = [ 0 $step_current 100n 1n 1n 400n 1 ]
tran 0.1n 900n 0 0.5n
wrdata settle.txt v(OUT)

* range C, the same step over this corner's Z_C
alter vrange1 dc = $vsupply
alter @iph[pulse] = [ 0 0 100n 1n 1n 4u 1 ]
dc iph 0 0.4u 0.4u
let step_current = 0.4*0.4u/(v(OUT)[1] - v(OUT)[0])
set step_current = "$&step_current"
dc iph 0 $step_current $step_current
let v_low = v(OUT)[0]
let v_high = v(OUT)[1]
let step_c_v = v_high - v_low
print step_c_v
echo "rise 100.5e-9 fall 4101.5e-9 low $&v_low high $&v_high" > settle_c_levels.txt

alter @iph[pulse] = [ 0 $step_current 100n 1n 1n 4u 1 ]
tran 1n 8.1u 0 4n
wrdata settle_c.txt v(OUT)
.endc
.end
