anklet-tia pd: power-down and wake with a lit photodiode, ranges A and C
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

* EN falls at 0.5 us and rises at 4.5 us, with the light on throughout
ven en_drive 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4.5u 0 4.501u {vdd})
ren en_drive EN 1k
iph IIN 0 dc 40u

* The ADC's switch stays closed, so its 2 pF loads OUT; the wake bench clocks it
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN) v(EN) v(xdut.vcm) v(xdut.xcore.shunt) v(xdut.xcore.byp) i(vsup)
set wr_singlescale
set wr_vecnames
let vsupply = @vsup[dc]
set vsupply = "$&vsupply"

* Range A at 40 uA, then range C at 0.4 uA. Each starts lit at rest, and by
* the end of its run its bias must be on and its loop must hold IIN at VCM.
set ranges = ( a c )
foreach index 1 2
  set range = $ranges[$index]
  if $index eq 2
    alter vrange1 dc = $vsupply
    alter iph dc = 0.4u
  end
  op
  let op_supply_ma = -i(vsup)*1e3
  if op_supply_ma lt 0.2
    echo "error: the operating point of range $range draws $&op_supply_ma mA, so the bias is off"
    quit 1
  end
  * Full scale puts 0.26 V to 0.58 V across either range's feedback at rest
  let lit_v = v(OUT) - v(IIN)
  if lit_v lt 0.2
    echo "error: range $range rests with $&lit_v V across its feedback, so the range or the light is not on"
    quit 1
  end

  tran 2n 14u 0 10n
  wrdata pd_{$range}.txt v(OUT) v(IIN) v(EN) v(xdut.xcore.shunt) v(xdut.xcore.byp)

  meas tran iin_low min v(IIN) from=0 to=14u
  meas tran out_low min v(OUT) from=0 to=14u
  set iin_low_{$range} = "$&iin_low"
  set out_low_{$range} = "$&out_low"
  meas tran iin_end avg v(IIN) from=13.5u to=14u
  meas tran vcm_end avg v(xdut.vcm) from=13.5u to=14u
  meas tran supply_end avg i(vsup) from=13.5u to=14u
  let end_supply_ma = -supply_end*1e3
  if end_supply_ma lt 0.2
    echo "error: range $range draws $&end_supply_ma mA at the end of the run, so it did not wake"
    quit 1
  end
  let iin_error_mv = (iin_end - vcm_end)*1e3
  if abs(iin_error_mv) gt 10
    echo "error: IIN of range $range ends $&iin_error_mv mV from VCM, so the loop did not take over"
    quit 1
  end

  * Power-down current, read from 3 us after EN's fall. It is still falling
  * slowly there, so the figure is an upper bound.
  if $index eq 1
    meas tran supply_pd avg i(vsup) from=3.5u to=4.5u
    let pd_current = -supply_pd*1e6
    set pd_current = "$&pd_current"
  end
end

echo "vdd $vsupply en_rise 4.5005e-6" > pd_levels.txt
let pd_current_ua = $pd_current
let iin_low_a_mv = $iin_low_a*1e3
let iin_low_c_mv = $iin_low_c*1e3
let out_low_a_mv = $out_low_a*1e3
let out_low_c_mv = $out_low_c*1e3
let pd_iin_mv = iin_low_a_mv
if iin_low_c_mv lt pd_iin_mv
  let pd_iin_mv = iin_low_c_mv
end
let pd_out_mv = out_low_a_mv
if out_low_c_mv lt pd_out_mv
  let pd_out_mv = out_low_c_mv
end
print pd_current_ua pd_iin_mv pd_out_mv
print iin_low_a_mv iin_low_c_mv out_low_a_mv out_low_c_mv
.endc
.end
