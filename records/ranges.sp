anklet-tia ranges: range changes and pulses on the Verilog-A model, on the schedule of the tran bench
.include ../benches/lib/photodiode.spice
.include ../benches/lib/adc_load.spice

.model tiamod tia_amp

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}

* RANGE as in the tran bench, for the post script: A to B and back at rest,
* then again at range B's full scale
vrange range 0 dc 0 pwl(0 0 10.55u 0 10.551u {vdd} 15.35u {vdd} 15.351u 0 17.15u 0
+ 17.151u {vdd} 19.15u {vdd} 19.151u 0)

* Make-before-break enables: the new range turns on 0.5 ns after the RANGE
* edge and the old one turns off 1 ns after that.
vsel_a sel_a 0 dc {vdd} pwl(0 {vdd} 10.5525u {vdd} 10.5535u 0 15.3505u 0 15.3515u {vdd}
+ 17.1525u {vdd} 17.1535u 0 19.1505u 0 19.1515u {vdd})
vsel_b sel_b 0 dc 0 pwl(0 0 10.5505u 0 10.5515u {vdd} 15.3525u {vdd} 15.3535u 0
+ 17.1505u 0 17.1515u {vdd} 19.1525u {vdd} 19.1535u 0)

* range C off, the IP running, the DAC at zero
vsel_c sel_c 0 0
vpd pd 0 0
vdark dark 0 0

* photocurrent as in the tran bench, 10 uA per volt of stim
vstim stim 0 dc 0 pwl(0 0 8.15u 0 8.151u 4 8.55u 4 8.551u 0 8.95u 0 8.951u 4 9.35u 4
+ 9.351u 0 9.75u 0 9.751u 2 10.15u 2 10.151u 0 12.15u 0 12.151u 0.4
+ 12.95u 0.4 12.951u 0 13.75u 0 13.751u 0.4 14.55u 0.4 14.551u 0
+ 16.15u 0 16.151u 0.4 20.15u 0.4 20.151u 0 21.15u 0 21.151u 4 21.55u 4
+ 21.551u 0)
gph IIN 0 stim 0 10u

* ADC at 5 MHz, with the same reset before the track phase that ends at 9.3 us
vtrack track 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 99n 200n)
vreset reset 0 pwl(0 0 9.12u 0 9.121u {vdd} 9.18u {vdd} 9.181u 0)

nx VDD 0 IIN OUT sel_a sel_b sel_c pd dark dark dark dark dark dark tiamod
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xadc.samp) v(stim) v(range) v(track) v(IIN) v(VDD)
set wr_singlescale
set wr_vecnames

* levels: the rest output stands for VCM, which the model holds inside
op
let vsupply = v(VDD)
set vsupply = "$&vsupply"
let vcm = v(OUT)
set vcm = "$&vcm"
dc vstim 0 4 4
let za = (v(OUT)[1] - v(OUT)[0])/40u
set za = "$&za"
alter vsel_a dc = 0
alter vsel_b dc = $vsupply
dc vstim 0 0.4 0.4
let zb = (v(OUT)[1] - v(OUT)[0])/4u
set zb = "$&zb"
alter vsel_a dc = $vsupply
alter vsel_b dc = 0
echo "vdd $vsupply vcm $vcm za $za zb $zb" > tran_levels.txt

tran 0.5n 22.4u 0 2n
wrdata tran.txt v(OUT) v(xadc.samp) v(stim) v(range) v(track) v(IIN)
.endc
.end
