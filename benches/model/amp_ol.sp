anklet-tia model fit: tia_opamp open-loop gain, input admittance and input noise on its TIA load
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

* bias and VCM from their own blocks
xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xvcm VDD 0 vbp vref vcm vcm pd byp tia_vcmbuf

* The servo holds out at inn for DC, so the amplifier rests at VCM as in the TIA, and
* vdrive drives the inverting input alone above a few hertz.
xamp VDD 0 vbp vcm inn out sel_a sel_a_n tia_opamp
lservo out hold 1G
cservo hold 0 1
vdrive inn hold dc 0 ac 1

* load: the feedback network into a summing node with the photodiode, the amplifier's
* own input capacitance (set from the first sweep) and the ADC
xfb VDD 0 nsum out sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n tia_fbnet
xpd nsum 0 photodiode
csum nsum 0 1e-18
xcw_out out 0 cparasitic C=20f
xadc VDDA 0 out track reset adc_load

.nodeset v(vbp)=0.70 v(vref)=0.31 v(vcm)=0.31 v(out)=0.31 v(inn)=0.31
.nodeset v(xamp.tail)=0.76 v(xamp.g6)=0.51 v(xamp.d2)=0.46

.control
save v(VDD) v(out) v(inn) v(vcm) i(vdrive) i(vsup)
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
let vcm_rest = v(vcm)
let out_rest = v(out)
echo "vcm $&vcm_rest out $&out_rest supply $&op_supply_ma" > amp_rest.txt

foreach selected 0 1
  set range = a
  if $selected eq 1
    set range = b
    alter vsel_a dc = 0
    alter vsel_a_n dc = $vsupply
    alter vsel_b dc = $vsupply
    alter vsel_b_n dc = 0
  end

  * input capacitance at 10 MHz, then the gain with it on the summing node
  alter csum = 1e-18
  ac lin 1 10meg 10meg
  let cin = imag(-i(vdrive))/(2*pi*10e6)
  set cin = "$&cin"
  alter csum = $cin
  ac dec 40 10 2g
  let gain = -v(out)/v(inn)
  let yin = -i(vdrive)/v(inn)
  wrdata amp_ol_{$range}.txt gain yin
end

* input-referred voltage noise, range B, with its own bias and VCM noise
delete all
noise v(out) vdrive dec 10 100 100meg
setplot previous
let en = inoise_spectrum
wrdata amp_noise.txt en
.endc
.end
