anklet-tia overload: range B recovery from three times full scale on the Verilog-A model, beside a full-scale pulse
.include ../benches/lib/photodiode.spice
.include ../benches/lib/adc_load.spice

.model tiamod tia_amp

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vsel_a sel_a 0 0
vsel_b sel_b 0 {vdd}
vsel_c sel_c 0 0
vpd pd 0 0
vdark dark 0 0
vtrack track 0 {vdd}
vreset reset 0 0

* the overload bench's input: 4 uA for 2 us, then 12 uA for 2 us
nx VDD 0 IIN OUT sel_a sel_b sel_c pd dark dark dark dark dark dark tiamod
xpd IIN 0 photodiode
iph IIN 0 dc 0 pwl(0 0 1u 0 1.001u 4u 3u 4u 3.001u 0 6u 0 6.001u 12u 8u 12u 8.001u 0)
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(IIN) v(VDD)
set wr_singlescale
set wr_vecnames
op
let rest = v(OUT)
set rest = "$&rest"
dc iph 0 4u 4u
let zb = (v(OUT)[1] - v(OUT)[0])/4u
echo "vcm $rest rest $rest zb $&zb full_scale 4e-6 release_full 3.0005e-6 end_full 6e-6 release_over 8.0005e-6" > overload_levels.txt

tran 0.5n 12u 0 2n
wrdata overload.txt v(OUT) v(IIN)
.endc
.end
