anklet-tia noise_c: input-referred current noise of range C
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

* range C with the DAC at zero, 100 kHz and 1 MHz, read by index
alter vrange1 dc = $vsupply
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point in range C draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
option sparse
noise v(OUT) iph lin 2 100k 1meg
option klu
setplot previous
let f_low = real(frequency[0])
if abs(f_low - 100k) gt 1
  echo "error: noise point at $&f_low Hz, not 100 kHz"
  quit 1
end
let in_c_pa = inoise_spectrum[0]*1e12
let in_c_1m_pa = inoise_spectrum[1]*1e12
let out_c_uv = onoise_spectrum[0]*1e6

print in_c_pa in_c_1m_pa out_c_uv
.endc
.end
