anklet-tia model fit: tia_opamp slew and output reach on its TIA load
.include ../lib/photodiode.spice
.include ../lib/adc_load.spice

vsup VDD 0 {vdd}
vsup_adc VDDA 0 {vdd}
vsel_a sel_a 0 {vdd}
vsel_a_n sel_a_n 0 0
vsel_b sel_b 0 0
vsel_b_n sel_b_n 0 {vdd}
vsel_c sel_c 0 0
vsel_c_n sel_c_n 0 {vdd}
vpd pd 0 0
vpd_n pd_n 0 {vdd}
vtrack track 0 {vdd}
vreset reset 0 0

xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xvcm VDD 0 vbp vref vcm vcm pd byp tia_vcmbuf

* Open loop: 0.2 V on the inverting input above VCM drives the output down to its
* bottom, 0.2 V below drives it up to its top, whatever the offset.
xamp VDD 0 vbp vcm inn out sel_a sel_a_n tia_opamp
vdrive inn vcm dc -0.2 pwl(0 -0.2 20n -0.2 20.2n 0.2 220n 0.2 220.2n -0.2 420n -0.2)

xfb VDD 0 nsum out sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n tia_fbnet
xpd nsum 0 photodiode
xcw_out out 0 cparasitic C=20f
xadc VDDA 0 out track reset adc_load

.nodeset v(vbp)=0.70 v(vref)=0.31 v(vcm)=0.31
.nodeset v(xamp.tail)=0.76 v(xamp.g6)=0.51 v(xamp.d2)=0.46

.control
save v(VDD) v(out) i(vsup)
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

foreach selected 0 1
  set range = a
  if $selected eq 1
    set range = b
    alter vsel_a dc = 0
    alter vsel_a_n dc = $vsupply
    alter vsel_b dc = $vsupply
    alter vsel_b_n dc = 0
  end
  tran 0.1n 420n 0 0.5n
  wrdata amp_slew_{$range}.txt v(out)
end
echo "fall 20.2e-9 rise 220.2e-9 end 420e-9" > amp_slew_times.txt
.endc
.end
