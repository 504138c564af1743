anklet-tia stb: loop gain of the core amplifier by double injection at tia_fbnet's output
.include ../spice/tia_top.spice
.include lib/photodiode.spice
.include lib/adc_load.spice
.include lib/nodeset.spice

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vrange rng 0 0
rrange rng RANGE 1k
vtrack track 0 {vdd}
vreset reset 0 0

* loop opened between the amplifier output and the feedback network
xdut VDD 0 IIN OUT FBOUT vcm vcm RANGE tia_core
vinj FBOUT OUT dc 0 ac 0
iinj 0 OUT dc 0 ac 0
xpd IIN 0 photodiode
iph IIN 0 dc 0
xadc VDDA 0 OUT track reset adc_load

.control
save v(OUT) v(FBOUT) i(vinj) v(VDD) i(vsup)
set wr_singlescale
set wr_vecnames
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma < 0.2
  echo "error: the operating point draws $&op_supply_ma mA, so the bias is off"
  quit 1
end
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* range A, zero input
alter vrange dc = 0
alter iph dc = 0
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 10k 10g
let tv = -v(OUT)/v(FBOUT)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let i1 = -i(vinj)
let ti = (1 - i1)/i1
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_a_zero.txt t

* range A, full scale
alter iph dc = 40u
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 10k 10g
let tv = -v(OUT)/v(FBOUT)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let i1 = -i(vinj)
let ti = (1 - i1)/i1
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_a_full.txt t

* range B, zero input
alter vrange dc = $vsupply
alter iph dc = 0
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 10k 10g
let tv = -v(OUT)/v(FBOUT)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let i1 = -i(vinj)
let ti = (1 - i1)/i1
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_b_zero.txt t

* range B, full scale
alter iph dc = 4u
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 10k 10g
let tv = -v(OUT)/v(FBOUT)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let i1 = -i(vinj)
let ti = (1 - i1)/i1
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_b_full.txt t
.endc
.end
