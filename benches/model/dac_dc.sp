anklet-tia model fit: tia_dac current at code zero and at full code, and its output capacitance
vsup VDD 0 {vdd}
vpd pd 0 0
vpd_n pd_n 0 {vdd}

xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xvcm VDD 0 vbp vref vcm vcm pd byp tia_vcmbuf

* every bit from one pair of sources; the output held at VCM as in the TIA
vcode code 0 0
vcode_n code_n 0 {vdd}
xdac VDD 0 vbp iout code code code code code code code_n code_n code_n code_n code_n code_n pd byp tia_dac
vout iout vcm dc 0 ac 1

.nodeset v(vbp)=0.70 v(vref)=0.31 v(vcm)=0.31

.control
save i(vout) i(vsup) v(VDD)
op
let supply_ma = -i(vsup)*1e3
if supply_ma lt 0.01
  echo "error: the operating point draws $&supply_ma mA, so the bias is off"
  quit 1
end
let zero = i(vout)
set zero = "$&zero"
let vsupply = v(VDD)
set vsupply = "$&vsupply"

* output capacitance at code zero, as IIN sees it
ac lin 1 10meg 10meg
let cout = imag(-i(vout))/(2*pi*10e6)
set cout = "$&cout"

alter vcode dc = $vsupply
alter vcode_n dc = 0
op
let full = i(vout)
echo "zero $zero full $&full cout $cout" > dac_levels.txt
.endc
.end
