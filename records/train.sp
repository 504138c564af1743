anklet-tia train: photodiode pulses in each range on the Verilog-A model, ADC clocked at 5 MHz
.include ../benches/lib/photodiode.spice
.include ../benches/lib/adc_load.spice

.model tiamod tia_amp

* Output only on the 50 ns grid: the ADC holds its sample from 100 ns to 200 ns
* of every period, so the grid holds each track end and the middle of each hold.
.options interp

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vsel_a sel_a 0 {vdd}
vsel_b sel_b 0 0
vsel_c sel_c 0 0
vpd pd 0 0
vdark dark 0 0

nx VDD 0 IIN OUT sel_a sel_b sel_c pd dark dark dark dark dark dark tiamod
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

* one pulse of 1 us every 4 us, its edges 50 ns into a hold phase, with a
* height drawn anew for each pulse between 10% and 100% of full scale
vgate gate 0 pulse(0 1 1.15u 1n 1n 999n 4u)
vheight height 0 dc 0 trrandom(1 4u 50n 0.45 0.55)
bstim stim 0 v = v(gate)*v(height)
vfull full 0 40u
bph IIN 0 i = v(stim)*v(full)
iz IIN 0 dc 0

* ADC at 5 MHz: track for 100 ns, hold for 100 ns
vtrack track 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 99n 200n)
vreset reset 0 0

.control
save v(xadc.samp) v(stim) v(track) v(OUT) v(VDD)
set wr_singlescale
set wr_vecnames

set pulses = 2000
op
let vsupply = v(VDD)
set vsupply = "$&vsupply"
dc iz 0 40u 40u
let za = (v(OUT)[1] - v(OUT)[0])/40u
set za = "$&za"
let rest_a = v(OUT)[0]
set rest_a = "$&rest_a"
alter vsel_a dc = 0
alter vsel_b dc = $vsupply
dc iz 0 4u 4u
let zb = (v(OUT)[1] - v(OUT)[0])/4u
set zb = "$&zb"
let rest_b = v(OUT)[0]
set rest_b = "$&rest_b"
echo "vdd $vsupply rest_a $rest_a rest_b $rest_b za $za zb $zb fs_a 40e-6 fs_b 4e-6 period 200e-9 track_end 100e-9 first 1e-6 pulses $pulses pulse_period 4e-6" > train_levels.txt

let stop = $pulses*4u
set stop = "$&stop"
alter vsel_a dc = $vsupply
alter vsel_b dc = 0
tran 50n $stop
wrdata train_a.txt v(xadc.samp) v(stim) v(track)

alter vsel_a dc = 0
alter vsel_b dc = $vsupply
alter vfull dc = 4u
tran 50n $stop
wrdata train_b.txt v(xadc.samp) v(stim) v(track)
.endc
.end
