anklet-tia model: closed-loop response of the model in range A, for its loop gain
.include ../../spice/tia_top.spice
.include ../lib/photodiode.spice
.include ../lib/adc_load.spice
.include ../lib/nodeset.spice

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
.include ../lib/pins.spice
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 ac 1
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN)
set wr_singlescale
set wr_vecnames
alter iph dc = 0
ac dec 40 10k 1g
let vout = v(OUT)
let vin = v(IIN)
wrdata loop_a_zero.txt vout vin
alter iph dc = 40u
ac dec 40 10k 1g
let vout = v(OUT)
let vin = v(IIN)
wrdata loop_a_full.txt vout vin
.endc
.end
