anklet-tia ac: transimpedance bandwidth of each range at zero and full-scale input
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

* KLU: at ss with bcs passives, 1.08 V and -40 C the whole IP's operating point
* fails in every stepping with ngspice's default solver and its iteration limits
.option klu itl1=1000 itl2=500

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
.include lib/pins.spice
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrack track 0 {vdd}
vreset reset 0 0

xdut VDD 0 IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_top
xpd IIN 0 photodiode
iph IIN 0 dc 0 ac 1
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(VDD) i(vsup)
set wr_singlescale
set wr_vecnames
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* range A
alter vrange0 dc = 0
alter iph dc = 0
ac dec 40 10k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_a_zero when rel=-3 fall=1
wrdata ac_a_zero.txt v(OUT)
set f3_a_zero = "$&f3_a_zero"
alter iph dc = 40u
ac dec 40 10k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_a_full when rel=-3 fall=1
wrdata ac_a_full.txt v(OUT)
set f3_a_full = "$&f3_a_full"

* range B
alter vrange0 dc = $vsupply
alter iph dc = 0
ac dec 40 10k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_b_zero when rel=-3 fall=1
wrdata ac_b_zero.txt v(OUT)
set f3_b_zero = "$&f3_b_zero"
alter iph dc = 4u
ac dec 40 10k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_b_full when rel=-3 fall=1
wrdata ac_b_full.txt v(OUT)
set f3_b_full = "$&f3_b_full"

* range C
alter vrange0 dc = 0
alter vrange1 dc = $vsupply
alter iph dc = 0
ac dec 40 1k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_c_zero when rel=-3 fall=1
wrdata ac_c_zero.txt v(OUT)
set f3_c_zero = "$&f3_c_zero"
alter iph dc = 0.4u
ac dec 40 1k 1g
let rel = db(v(OUT)) - db(v(OUT)[0])
meas ac f3_c_full when rel=-3 fall=1
wrdata ac_c_full.txt v(OUT)
set f3_c_full = "$&f3_c_full"

let bw_a_zero_mhz = $f3_a_zero/1e6
let bw_a_full_mhz = $f3_a_full/1e6
let bw_b_zero_mhz = $f3_b_zero/1e6
let bw_b_full_mhz = $f3_b_full/1e6
let bw_a_mhz = bw_a_zero_mhz
if bw_a_full_mhz lt bw_a_mhz
  let bw_a_mhz = bw_a_full_mhz
end
let bw_b_mhz = bw_b_zero_mhz
if bw_b_full_mhz lt bw_b_mhz
  let bw_b_mhz = bw_b_full_mhz
end
let bw_c_zero_mhz = $f3_c_zero/1e6
let bw_c_full_mhz = $f3_c_full/1e6
let bw_c_mhz = bw_c_zero_mhz
if bw_c_full_mhz lt bw_c_mhz
  let bw_c_mhz = bw_c_full_mhz
end
print bw_a_zero_mhz bw_a_full_mhz bw_b_zero_mhz bw_b_full_mhz bw_c_zero_mhz bw_c_full_mhz
print bw_a_mhz bw_b_mhz bw_c_mhz
.endc
.end
