anklet-tia supply: the output's sensitivity to VDD in both ranges, at DC and from 1 kHz to 100 MHz
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

vsup VDD 0 dc {vdd} ac 1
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

.control
save v(OUT) v(xdut.vcm) v(VDD) i(vsup)
set wr_singlescale
set wr_vecnames
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma < 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* The ADC's own supply stays put, so only the IP sees the change.
foreach case 0 1
  let in_range_b = $case eq 1
  if in_range_b
    set range = b
    alter vrange0 dc = $vsupply
  else
    set range = a
  end

  * OUT and OUT - VCM from 1.08 V to 1.32 V, zero input
  dc vsup 1.08 1.32 0.24
  let out_vdd_{$range}_mv_per_v = (v(OUT)[1] - v(OUT)[0])/0.24*1e3
  let outvcm_vdd_{$range}_mv_per_v = (v(OUT)[1] - v(xdut.vcm)[1] - v(OUT)[0] + v(xdut.vcm)[0])/0.24*1e3
  print out_vdd_{$range}_mv_per_v outvcm_vdd_{$range}_mv_per_v

  * 10 points a decade from 1 kHz: index 20 is 100 kHz, 30 is 1 MHz, 40 is 10 MHz
  ac dec 10 1k 100meg
  wrdata supply_{$range}.txt v(OUT)
  let gain = db(v(OUT))
  let psr_{$range}_1k_db = gain[0]
  let psr_{$range}_100k_db = gain[20]
  let psr_{$range}_1m_db = gain[30]
  let psr_{$range}_10m_db = gain[40]
  print psr_{$range}_1k_db psr_{$range}_100k_db psr_{$range}_1m_db psr_{$range}_10m_db
end
.endc
.end
