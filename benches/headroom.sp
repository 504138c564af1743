anklet-tia headroom: Vds - Vdsat of the core and bias devices at rest and at full scale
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
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

* thermal voltage, from a B source because .control can't see the temperature
bthermal thermal 0 v = 1.380649e-23*(temper + 273.15)/1.602177e-19

* Device probes need the schematic names: run with signoff sim --schematic.
* Each figure is |Vds| - Vdsat in mV; the multiplier's weak-inversion pair
* also prints Vds in units of kT/q.
.control
let worst_mv = 1e3

foreach current 0 40u
  if $current eq 0
    set input = zero
  else
    set input = full
  end
  alter iph dc = $current
  op
  let op_supply_ma = -i(vsup)*1e3
  if op_supply_ma < 0.2
    echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
    quit 1
  end
  let vout = v(OUT)
  print vout

  * core amplifier
  foreach device m3 m4 m4c m6
    let hr = 1e3*(abs(@n.xdut.xcore.xamp.x{$device}.nsg13_lv_nmos[vds]) - @n.xdut.xcore.xamp.x{$device}.nsg13_lv_nmos[vdss])
    let hr_amp_{$device}_{$input}_mv = hr
    print hr_amp_{$device}_{$input}_mv
    if hr lt worst_mv
      let worst_mv = hr
    end
  end
  foreach device m1 m2 m5 m7 m8 m9
    let hr = 1e3*(abs(@n.xdut.xcore.xamp.x{$device}.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xamp.x{$device}.nsg13_lv_pmos[vdss])
    let hr_amp_{$device}_{$input}_mv = hr
    print hr_amp_{$device}_{$input}_mv
    if hr lt worst_mv
      let worst_mv = hr
    end
  end
end

* bias generator, at rest only (it does not see the input)
foreach device mn1 mn2 mn3 mn4 mn5 mn6 mnb
  let hr_bias_{$device}_mv = 1e3*(abs(@n.xdut.xcore.xbias.x{$device}.nsg13_lv_nmos[vds]) - @n.xdut.xcore.xbias.x{$device}.nsg13_lv_nmos[vdss])
  print hr_bias_{$device}_mv
end

* The weak-inversion devices are read as Vds in units of kT/q, because their
* drain current goes as 1 - exp(-Vds q/kT) and the model's vdss, near Vgs - Vth,
* reads negative for them when hot. For the diode MN7 that factor only sets its
* own Vgs; its copy MN8 carries the same current to the extent that the two
* factors agree (2.7 and 3.0 kT/q at fast_hot give 1.8%).
let ut = v(thermal)
foreach device mn1 mn2 mn5 mn7 mn8
  let vds_bias_{$device}_ut = abs(@n.xdut.xcore.xbias.x{$device}.nsg13_lv_nmos[vds])/ut
  print vds_bias_{$device}_ut
end
foreach device mp1 mp2 mp3 mp3c mpb1 mpb2 mp4
  let hr_bias_{$device}_mv = 1e3*(abs(@n.xdut.xcore.xbias.x{$device}.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xbias.x{$device}.nsg13_lv_pmos[vdss])
  print hr_bias_{$device}_mv
end
* unit current in MN2 and its copy on vbp
let iu_ua = @n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[ids]*1e6
let ivbp_ua = abs(@n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[ids])*1e6
print iu_ua ivbp_ua

let hr_amp_worst_mv = worst_mv
print hr_amp_worst_mv
.endc
.end
