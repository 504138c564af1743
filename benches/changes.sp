anklet-tia changes: whole IP from power-up, pulses, six range changes and a DAC step, ADC clocked
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

.options method=gear reltol=1e-4

vsup VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vsup_adc VDDA 0 {vdd}
.include lib/pins.spice
* EN is tied high, so it ramps with the supply
ven en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ren en_drive EN 1k

* photocurrent, 10 uA per volt of stim; edges sit mid-way through a hold phase
vstim stim 0 dc 0 pwl(0 0 8.15u 0 8.151u 4 8.55u 4 8.551u 0 8.95u 0 8.951u 4 9.35u 4
+ 9.351u 0 9.75u 0 9.751u 2 10.15u 2 10.151u 0 12.15u 0 12.151u 0.4
+ 12.95u 0.4 12.951u 0 13.75u 0 13.751u 0.4 14.55u 0.4 14.551u 0
+ 16.15u 0 16.151u 0.4 20.15u 0.4 20.151u 0 21.15u 0 21.151u 4 21.55u 4
+ 21.551u 0 26.75u 0 26.751u 0.04)
gph IIN 0 stim 0 10u

* ADC at 5 MHz: track for 100 ns, hold for 100 ns
* The 2 pF is reset to VSS in the hold phase before the track phase that ends
* at 9.3 us, on a full-scale plateau, to show the worst kick on OUT.
vtrack track 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 99n 200n)
vreset reset 0 pwl(0 0 9.12u 0 9.121u {vdd} 9.18u {vdd} 9.181u 0)

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(xadc.samp) v(stim) v(RANGE1) v(RANGE0) v(DARK3) v(track) v(IIN) v(VDD) v(xdut.vcm) i(vsup)
set wr_singlescale
set wr_vecnames

* levels of this corner: VCM and each range's transimpedance
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vsupply = v(VDD)
set vsupply = "$&vsupply"
let vcm = v(xdut.vcm)
set vcm = "$&vcm"
dc vstim 0 4 4
let za = (v(OUT)[1] - v(OUT)[0])/40u
set za = "$&za"
alter vrange0 dc = $vsupply
dc vstim 0 0.4 0.4
let zb = (v(OUT)[1] - v(OUT)[0])/4u
set zb = "$&zb"

* Range C is judged from its own line: the photodiode's 10 MOhm shunt lifts
* OUT there by VCM/10 MOhm times 1 MOhm, about 8% of full scale at rest,
* which the DAC exists to cancel.
alter vrange0 dc = 0
alter vrange1 dc = $vsupply
dc vstim 0 0.04 0.04
let zc = (v(OUT)[1] - v(OUT)[0])/0.4u
let zero_c = v(OUT)[0]
set zc = "$&zc"
set zero_c = "$&zero_c"

* range C at rest with DAC code 8
alter vdark3 dc = $vsupply
op
let dark_c = v(OUT)
set dark_c = "$&dark_c"
alter vdark3 dc = 0
alter vrange1 dc = 0
echo "vdd $vsupply vcm $vcm za $za zb $zb zc $zc zero_c $zero_c dark_c $dark_c" > tran_levels.txt

* Range changes: A to B and back at rest, then again at range B's full
* scale; A to C at rest, DAC code 8 and back, a full-scale step, and C to B
* through the fourth code (RANGE1 falls 3 ns after RANGE0 rises)
alter @vrange0[pwl] = [ 0 0 10.55u 0 10.551u $vsupply 15.35u $vsupply 15.351u 0 17.15u 0 17.151u $vsupply 19.15u $vsupply 19.151u 0 28.55u 0 28.551u $vsupply ]
alter @vrange1[pwl] = [ 0 0 21.95u 0 21.951u $vsupply 28.553u $vsupply 28.554u 0 ]
alter @vdark3[pwl] = [ 0 0 23.55u 0 23.551u $vsupply 25.15u $vsupply 25.151u 0 ]

* The ADC's edges and every event set their own small steps; elsewhere 10 ns
* is enough, and a run with 2 ns gave the same track and glitch figures
tran 0.5n 29.4u 0 10n uic
wrdata tran.txt v(OUT) v(xadc.samp) v(stim) v(RANGE1) v(RANGE0) v(DARK3) v(track) v(IIN)
.endc
.end
