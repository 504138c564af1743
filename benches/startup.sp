anklet-tia startup: output at rest after supply ramps from zero, 1 us to 300 us
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

vsup VDD 0 dc {vdd} pwl(0 0 1u {vdd})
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
save v(OUT) i(vsup) v(VDD)
set wr_singlescale
set wr_vecnames

* reference level from an operating point with the bias conducting
op
let v_final = v(OUT)
let vsupply = v(VDD)
set vsupply = "$&vsupply"
let op_supply_ma = -i(vsup)*1e3
print op_supply_ma
echo "level $&v_final supply_ma $&op_supply_ma" > startup_levels.txt

* One run per ramp, every node from zero, each 22 us longer than its ramp,
* so the output has rested for at least 2 us of the run when the figure is
* within the 20 us limit. The step limit grows with the ramp, because a slow
* ramp moves nothing quickly. The post script reads the ramps from the levels
* file.
foreach ramp 1 10 30 50 100 300
  let ramp_s = $ramp*1e-6
  let t90 = 0.9*ramp_s
  let stop = ramp_s + 22e-6
  let step_max = ramp_s/2000
  if step_max lt 20e-9
    let step_max = 20e-9
  end
  set ramp_s = "$&ramp_s"
  set t90 = "$&t90"
  set stop = "$&stop"
  set step_max = "$&step_max"
  alter @vsup[pwl] = [ 0 0 $ramp_s $vsupply ]
  alter @ven[pwl] = [ 0 0 $ramp_s $vsupply ]
  tran 10n $stop 0 $step_max uic
  wrdata startup_{$ramp}us.txt v(OUT)
  echo "t90_{$ramp}us $t90" >> startup_levels.txt
end
.endc
.end
