anklet-tia headroom_dac: Vds - Vdsat of the dark-current DAC's devices at full code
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

* Device probes need the schematic names: run with signoff sim --schematic.
.control
* dark-current DAC at full code, range A, no photocurrent. The units of one
* bit share every node, so one of each bit stands for all of them; the
* switches run in triode and print their drop.
op
let level = v(VDD)
set level = "$&level"
foreach pin 5 4 3 2 1 0
  alter vdark{$pin} dc = $level
end
op
foreach device mu0_1 mu1_1 mu2_1 mu3_1 mu4_1 mu5_1 mr1 muk mpc
  let hr_dac_{$device}_mv = 1e3*(abs(@n.xdut.xcore.xdac.x{$device}.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xdac.x{$device}.nsg13_lv_pmos[vdss])
  print hr_dac_{$device}_mv
end
foreach device mna mnb
  let hr_dac_{$device}_mv = 1e3*(abs(@n.xdut.xcore.xdac.x{$device}.nsg13_lv_nmos[vds]) - @n.xdut.xcore.xdac.x{$device}.nsg13_lv_nmos[vdss])
  print hr_dac_{$device}_mv
end
foreach device ms0 ms1 ms2 ms3 ms4 ms5
  let vds_dac_{$device}_mv = 1e3*abs(@n.xdut.xcore.xdac.x{$device}.nsg13_lv_nmos[vds])
  print vds_dac_{$device}_mv
end
.endc
.end
