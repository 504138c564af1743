anklet-tia ac: transimpedance bandwidth of each range at zero and full-scale input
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
iph IIN 0 dc 0 ac 1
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
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* Each range at zero and at full-scale input. The model bench asks for
* range A alone by setting ac_ranges to 1 ahead of this section.
if $?ac_ranges eq 0
  set ac_ranges = 3
end
set names = ( a b c )
set range0_levels = ( 0 $vsupply 0 )
set range1_levels = ( 0 0 $vsupply )
set fulls = ( 40u 4u 0.4u )
set starts = ( 10k 10k 1k )
foreach index 1 2 3
  if $index le $ac_ranges
    set range = $names[$index]
    alter vrange0 dc = $range0_levels[$index]
    alter vrange1 dc = $range1_levels[$index]

    alter iph dc = 0
    ac dec 40 $starts[$index] 1g
    let rel = db(v(OUT)) - db(v(OUT)[0])
    meas ac f3_zero_{$range} when rel=-3 fall=1
    wrdata ac_{$range}_zero.txt v(OUT)
    let bw_zero = f3_zero_{$range}/1e6
    set bw_zero = "$&bw_zero"

    alter iph dc = $fulls[$index]
    ac dec 40 $starts[$index] 1g
    let rel = db(v(OUT)) - db(v(OUT)[0])
    meas ac f3_full_{$range} when rel=-3 fall=1
    wrdata ac_{$range}_full.txt v(OUT)
    let bw_full = f3_full_{$range}/1e6
    let bw_low = $bw_zero
    if bw_full lt bw_low
      let bw_low = bw_full
    end
    let bw_{$range}_zero_mhz = $bw_zero
    let bw_{$range}_full_mhz = bw_full
    let bw_{$range}_mhz = bw_low
    print bw_{$range}_zero_mhz bw_{$range}_full_mhz bw_{$range}_mhz
  end
end
.endc
.end
