anklet-tia noise_spectrum: input noise of both ranges from 1 kHz to 10 MHz, and the noise held on the ADC's sample
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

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

* Each noise run makes two plots, the spectrum and then its integral, so
* range A fills noise1 to noise4 and range B noise5 to noise8.
noise v(OUT) iph dec 10 1k 10meg
noise v(xadc.samp) iph dec 20 1k 10g
alter vrange0 dc = $vsupply
noise v(OUT) iph dec 10 1k 10meg
noise v(xadc.samp) iph dec 20 1k 10g

* 10 points a decade from 1 kHz: index 10 is 10 kHz, 40 is 10 MHz
setplot noise1
if abs(real(frequency[40]) - 10meg) gt 10
  echo "error: noise point 40 lies at $&frequency[40] Hz, not 10 MHz"
  quit 1
end
wrdata noise_a.txt inoise_spectrum
let in_a_1k_pa = inoise_spectrum[0]*1e12
let in_a_10k_pa = inoise_spectrum[10]*1e12
let in_a_100k_pa = inoise_spectrum[20]*1e12
let in_a_1m_pa = inoise_spectrum[30]*1e12
let in_a_10m_pa = inoise_spectrum[40]*1e12
print in_a_1k_pa in_a_10k_pa in_a_100k_pa in_a_1m_pa in_a_10m_pa
setplot noise5
wrdata noise_b.txt inoise_spectrum
let in_b_1k_pa = inoise_spectrum[0]*1e12
let in_b_10k_pa = inoise_spectrum[10]*1e12
let in_b_100k_pa = inoise_spectrum[20]*1e12
let in_b_1m_pa = inoise_spectrum[30]*1e12
let in_b_10m_pa = inoise_spectrum[40]*1e12
print in_b_1k_pa in_b_10k_pa in_b_100k_pa in_b_1m_pa in_b_10m_pa

* rms noise on the 2 pF while the switch tracks, which the sample holds
setplot noise4
let sample_noise_a_uv = onoise_total*1e6
print sample_noise_a_uv
setplot noise8
let sample_noise_b_uv = onoise_total*1e6
print sample_noise_b_uv
.endc
.end
