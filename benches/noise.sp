anklet-tia noise: input-referred current noise of range B
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vrange rng 0 {vdd}
rrange rng RANGE 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 ac 1
xadc VDDA 0 OUT track reset adc_load

.control
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma < 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
* two points, 100 kHz and 1 MHz, read by index
noise v(OUT) iph lin 2 100k 1meg
setplot noise1
let f_low = real(frequency[0])
let f_high = real(frequency[1])
if abs(f_high - 1meg) > 1
  echo "error: noise point at $&f_high Hz, not 1 MHz"
  quit 1
end
let in_b_pa = inoise_spectrum[1]*1e12
let in_b_100k_pa = inoise_spectrum[0]*1e12
let out_b_nv = onoise_spectrum[1]*1e9
print in_b_pa in_b_100k_pa out_b_nv
.endc
.end
