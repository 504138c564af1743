bias_start: tia_bias from supply ramps of 1 us and 100 us, all nodes at zero

* one copy per ramp, and a third on a steady supply for the rest value
vdd_fast VDDF 0 pwl(0 0 1u {vdd})
vdd_slow VDDS 0 pwl(0 0 100u {vdd})
vdd_rest VDDR 0 {vdd}
xfast VDDF 0 vbpf vreff tia_bias
xslow VDDS 0 vbps vrefs tia_bias
xrest VDDR 0 vbpr vrefr tia_bias

* about 150 unit PMOS gates on vbp
xcf vbpf VDDF cparasitic C=10p
xcs vbps VDDS cparasitic C=10p
xcr vbpr VDDR cparasitic C=10p

.options method=gear reltol=1e-4

.control
save v(vddr) v(vddf) v(vdds) v(vreff) v(vrefs) v(vrefr)
op
let vrest = v(vrefr)
let v90 = 0.9*v(vddr)
set vrest_val = $&vrest
set v90_val = $&v90
echo vref at rest $vrest_val V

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
.endc
.end
