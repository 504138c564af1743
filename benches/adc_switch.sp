* adc_switch: on-resistance of the ADC sampling switch against its input voltage
.include lib/adc_load.spice

Von on 0 {vdd}
Voff off 0 0
Vsup vdd 0 {vdd}

* 1 mV across the switch, the cap side held by a source
Vin in 0 0
Vdrop cap in 1m
Xswitch vdd 0 in cap on off adc_switch

.control
dc Vin 0 0.9 0.01
let ron = 1m/abs(i(Vdrop))
let band = (v(in) ge 0.199) * (v(in) le 0.901)
let ron_max = vecmax(ron*band)
let ron_top = ron[length(ron)-1]
echo "adc_ron_max_ohm = $&ron_max"
echo "adc_ron_0v9_ohm = $&ron_top"
.endc
.end
