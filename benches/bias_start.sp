bias_start: tia_bias from supply ramps of 1 us and 100 us, its supply sensitivity and its damping

* Power-down is held off (pd low, pd_n on the supply). One copy per ramp, a third on a steady supply for the rest value, and a
* fourth on the same supply that takes the kick
vdd_fast VDDF 0 pwl(0 0 1u {vdd})
vdd_slow VDDS 0 pwl(0 0 100u {vdd})
vdd_rest VDDR 0 {vdd}
xfast VDDF 0 vbpf vreff 0 VDDF ready_nf tia_bias
xslow VDDS 0 vbps vrefs 0 VDDS ready_ns tia_bias
xrest VDDR 0 vbpr vrefr 0 VDDR ready_nr tia_bias
xkick VDDR 0 vbpk vrefk 0 VDDR ready_nk tia_bias

* about 150 unit PMOS gates on vbp
xcf vbpf VDDF cparasitic C=10p
xcs vbps VDDS cparasitic C=10p
xcr vbpr VDDR cparasitic C=10p
xck vbpk VDDR cparasitic C=10p

* 0.3 pC into the multiplier's gate node, long after start-up, and a small
* signal into the same node of the copy at rest
ikick 0 xkick.ng pulse(0 3u 110u 10n 10n 100n 1)
iprobe 0 xrest.ng dc 0 ac 1

.options method=gear reltol=1e-4

.control
save v(vddr) v(vddf) v(vdds) v(vreff) v(vrefs) v(vrefr) v(vrefk) v(xrest.st)
op
let vrest = v(vrefr)
let v90 = 0.9*v(vddr)
set vrest_val = $&vrest
set v90_val = $&v90
let vsupply = v(vddr)
set vdd_val = "$&vsupply"
echo vref at rest $vrest_val V

* start-up sense at rest, which must hold the injector MSI off
let st_rest_mv = v(xrest.st)*1e3
print st_rest_mv

* vref at both ends of the supply range
alter vdd_rest dc = 1.08
op
let vref_low = v(vrefr)
set vref_low = "$&vref_low"
alter vdd_rest dc = 1.32
op
let vref_high = v(vrefr)
set vref_high = "$&vref_high"
alter vdd_rest dc = $vdd_val
let vref_supply_pct = 100*($vref_high/$vref_low - 1)
print vref_supply_pct

* peaking of vref's response to a current into ng, above its value at 1 kHz
op
ac dec 40 1k 1g
let response = mag(v(vrefr))
let vref_peaking_db = 20*log10(vecmax(response)/response[0])
print vref_peaking_db

tran 20n 130u 0 50n uic

* VDD at 90 percent
let k = 0
while v(vddf)[k] < $v90_val
  let k = k + 1
end
let t90_fast = time[k]
let k = 0
while v(vdds)[k] < $v90_val
  let k = k + 1
end
let t90_slow = time[k]

* first sample after the last one outside 5 mV
let err_fast = abs(v(vreff) - $vrest_val)
let err_slow = abs(v(vrefs) - $vrest_val)
let k = length(err_fast) - 1
while err_fast[k] < 5e-3
  let k = k - 1
end
let tin_fast = time[k+1]
let k = length(err_slow) - 1
while err_slow[k] < 5e-3
  let k = k - 1
end
let tin_slow = time[k+1]

* zero when vref is already in the band at 90 percent
let t_vref_1us_us = (tin_fast - t90_fast)*1e6
let t_vref_100us_us = (tin_slow - t90_slow)*1e6
if t_vref_1us_us < 0
  let t_vref_1us_us = 0
end
if t_vref_100us_us < 0
  let t_vref_100us_us = 0
end
print t_vref_1us_us t_vref_100us_us

* The kicked copy must be back within 2 mV of rest and stay there. A
* multiplier that falls into its off state or oscillates fails here.
let err_kick = abs(v(vrefk) - $vrest_val)
let last = length(err_kick) - 1
let err_end = err_kick[last]
if err_end gt 2e-3
  echo "error: vref of the kicked copy ends $&err_end V from rest"
  quit 1
end
let k = last
while err_kick[k] lt 2e-3
  let k = k - 1
end
let t_kick_us = time[k+1]*1e6 - 110
if t_kick_us < 0
  let t_kick_us = 0
end
print t_kick_us
.endc
.end
