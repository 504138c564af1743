anklet-tia noise: input-referred current noise of range B
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice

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
noise v(OUT) iph dec 20 10k 100meg
setplot noise1
meas noise in_1meg find inoise_spectrum at=1meg
meas noise in_100k find inoise_spectrum at=100k
let in_b_pa = in_1meg*1e12
let in_b_100k_pa = in_100k*1e12
print in_b_pa in_b_100k_pa
.endc
.end
