anklet-tia noise: input-referred current noise of range B
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* The operating points are solved with KLU, because with ngspice's default
* solver the whole IP's fails at slow_cold; .noise refuses KLU, so each noise
* run switches to the default solver, which starts from KLU's solution.
.option klu itl1=1000 itl2=500

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive EN 1k
.include lib/pins.spice
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 ac 1
xadc VDDA 0 OUT track reset adc_load

.control
op
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* range B, two points, 100 kHz and 1 MHz, read by index
alter vrange0 dc = $vsupply
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
option sparse
noise v(OUT) iph lin 2 100k 1meg
option klu
setplot previous
let f_high = real(frequency[1])
if abs(f_high - 1meg) gt 1
  echo "error: noise point at $&f_high Hz, not 1 MHz"
  quit 1
end
let in_b_pa = inoise_spectrum[1]*1e12
let in_b_100k_pa = inoise_spectrum[0]*1e12
let out_b_nv = onoise_spectrum[1]*1e9
set in_b_pa = "$&in_b_pa"
set in_b_100k_pa = "$&in_b_100k_pa"
set out_b_nv = "$&out_b_nv"

let in_b_pa = $in_b_pa
let in_b_100k_pa = $in_b_100k_pa
let out_b_nv = $out_b_nv
print in_b_pa in_b_100k_pa out_b_nv
.endc
.end
