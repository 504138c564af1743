anklet-tia startup: output at rest after supply ramps of 1 us and 100 us from zero
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

vsup VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vsup_adc VDDA 0 {vdd}
vrange rng 0 0
rrange rng RANGE 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) i(vsup) v(VDD)
set wr_singlescale
set wr_vecnames

* reference level from an operating point with the bias conducting
op
let v_final = v(OUT)
let vsupply = v(VDD)
set vsupply = "$&vsupply"
let op_supply_ma = -i(vsup)*1e3
print op_supply_ma
echo "level $&v_final supply_ma $&op_supply_ma fast_t90 0.9e-6 slow_t90 90e-6" > startup_levels.txt

* fast ramp, every node from zero
tran 2n 30u 0 20n uic
wrdata startup_1us.txt v(OUT)

* slow ramp
alter @vsup[pwl] = [ 0 0 100u $vsupply ]
tran 10n 130u 0 50n uic
wrdata startup_100us.txt v(OUT)
.endc
.end
