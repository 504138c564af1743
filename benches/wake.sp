anklet-tia wake: EN rising after a long power-down, ADC clocked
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

* EN rises at 0.2 us. The transient starts from the operating point with EN
* low, where every node has discharged as after a long power-down.
ven en_drive 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
ren en_drive EN 1k
iph IIN 0 dc 0

* ADC at 5 MHz: track for 100 ns, hold for 100 ns
vtrack track 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 99n 200n)
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xadc.samp) i(vsup)
set wr_singlescale
set wr_vecnames

* rest level with EN high
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let v_rest = v(OUT)
set v_rest = "$&v_rest"

* from power-down
alter ven dc = 0
tran 2n 9.2u 0 10n
wrdata wake.txt v(OUT) v(xadc.samp)
meas tran supply_end avg i(vsup) from=8.7u to=9.2u
let end_supply_ma = -supply_end*1e3
if end_supply_ma lt 0.2
  echo "error: the IP draws $&end_supply_ma mA at the end of the run, so it did not wake"
  quit 1
end
echo "rest $v_rest en_rise 0.2005e-6 period 200e-9 track_end 100e-9" > wake_levels.txt
let v_rest = $v_rest
print v_rest end_supply_ma
.endc
.end
