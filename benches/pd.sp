anklet-tia pd: supply current and IIN in power-down, then the wake from EN, ADC clocked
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

* EN falls at 1 us and rises at 6.5 us; a lit photodiode draws 40 uA from
* 0.5 us to 5.5 us, across the fall of EN
ven en_drive 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 6.5u 0 6.501u {vdd})
ren en_drive EN 1k
iph IIN 0 dc 0 pwl(0 0 0.5u 0 0.501u 40u 5.5u 40u 5.501u 0)

* ADC at 5 MHz: track for 100 ns, hold for 100 ns
vtrack track 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 99n 200n)
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN) v(EN) v(xadc.samp) i(vsup)
set wr_singlescale
set wr_vecnames

* rest level with EN high and no light
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let v_rest = v(OUT)
set v_rest = "$&v_rest"

tran 2n 30u 0 4n
wrdata pd.txt v(OUT) v(IIN) v(EN) v(xadc.samp)

* power-down: supply current once the bias has gone, and the lowest IIN
meas tran supply_pd avg i(vsup) from=3u to=5.5u
meas tran iin_low min v(IIN) from=1u to=6.5u
let pd_current_ua = -supply_pd*1e6
let pd_iin_mv = iin_low*1e3

* awake again: the bias must conduct at the end; the post script reads the wake
meas tran supply_end avg i(vsup) from=28u to=30u
let end_supply_ma = -supply_end*1e3
if end_supply_ma lt 0.2
  echo "error: the IP draws $&end_supply_ma mA at the end of the run, so it did not wake"
  quit 1
end
echo "rest $v_rest en_rise 6.5005e-6 period 200e-9 track_end 100e-9" > pd_levels.txt
let v_rest = $v_rest
print v_rest end_supply_ma
print pd_current_ua pd_iin_mv
.endc
.end
