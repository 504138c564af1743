dac_noise: tia_dac current noise at full code into a node held at VCM, tia_bias on transistors

vsup VDD 0 {vdd}
vsup_dac VDDD 0 {vdd}
xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xdac VDDD 0 vbp iout d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd byp tia_dac

* gates of the other vbp consumers
xcvbp vbp VDD cparasitic C=10p

* iout held by a quiet source, set to vref from the operating point, so
* that no bias noise is copied onto it. vsense reads the DAC's current.
vhold hold 0 0.3
vmeas hold iout 0
hsense sense 0 vmeas 1

* full code, pd and byp low
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
vd5n d5_n 0 0
vd4n d4_n 0 0
vd3n d3_n 0 0
vd2n d2_n 0 0
vd1n d1_n 0 0
vd0n d0_n 0 0
vpd pd 0 0
vpdn pd_n 0 {vdd}
vbyp byp 0 0

* .noise needs an input source; this one drives nothing. iprobe reads the
* units' transconductance from the gate line in a separate AC run.
vnoise_in nin 0 dc 0 ac 1
iprobe 0 xdac.vgd dc 0 ac 0

.control
op
let bias_ua = -i(vsup)*1e6
if bias_ua lt 20
  echo "error: tia_bias draws $&bias_ua uA, so it is off"
  quit 1
end
let vcm = v(vref)
set vcm_level = "$&vcm"
alter vhold dc = $vcm_level
op
let dac_na = -i(vmeas)*1e9
if dac_na lt 100
  echo "error: the DAC gives $&dac_na nA at full code, so it is off"
  quit 1
end
let vcm_v = v(iout)
print vcm_v dac_na
set dac_current = "$&dac_na"

* two points, 100 kHz and 1 MHz, read by index
noise v(sense) vnoise_in lin 2 100k 1meg
setplot previous
if abs(real(frequency[1]) - 1meg) gt 1
  echo "error: noise point at $&frequency[1] Hz, not 1 MHz"
  quit 1
end
let shot = sqrt(2*1.602177e-19*$dac_current*1e-9)
let dac_noise_ratio = onoise_spectrum[0]/shot
let dac_noise_fa = onoise_spectrum[0]*1e15
let dac_noise_1meg_fa = onoise_spectrum[1]*1e15
print dac_noise_ratio dac_noise_fa dac_noise_1meg_fa
set total = "$&dac_noise_ratio"
set shot_noise = "$&shot"

* gate line noise, and the transconductance from it to iout
noise v(xdac.vgd) vnoise_in lin 2 100k 1meg
setplot previous
if abs(real(frequency[0]) - 100k) gt 1
  echo "error: gate line noise point at $&frequency[0] Hz, not 100 kHz"
  quit 1
end
let vgd_nv = onoise_spectrum[0]*1e9
print vgd_nv
set gate_noise = "$&vgd_nv"
alter iprobe ac = 1
ac lin 1 100k 100k
let gm_ua = mag(i(vmeas)/v(xdac.vgd))*1e6
print gm_ua

* the reference's part: noise that reaches iout through the gate line
let dac_noise_ref_ratio = gm_ua*1e-6*$gate_noise*1e-9/$shot_noise
let dac_noise_ref_part = dac_noise_ref_ratio/$total
print dac_noise_ref_ratio dac_noise_ref_part
.endc
.end
