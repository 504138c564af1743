tia_opamp open-loop gain on its load, both ranges, for the drawn core

* Reads node voltages only, so it runs on the extracted netlist, whose devices are renumbered.
* a0_db is the gain at 10 Hz and gbw_mhz is 10 MHz times the gain there, as in opamp_ol.sp.

* unit bias, 1/rhigh like tia_bias
vbias nb 0 0.1
XRu nb nbs 0 rhigh w=3e-6 l=21.7e-6 m=1 b=0
vsense nbs 0 0
fbias vbp 0 vsense 1
XMu vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

vdd vdd 0 {vdd}

* VCM follows absolute temperature, set in a B source because .param can't see the temperature
bvcm vcm 0 v = 0.30*(temper+273.15)/300.15
vin inp vcm dc 0 ac 1
vsel sel_a 0 {vdd}
vseln sel_a_n 0 0

* DC servo: out settles 0.2 V above inp, inn is AC ground
lservo out nl 1G
voffset nl inn 0.2
cservo inn 0 1

xdut vdd 0 vbp inp inn out sel_a sel_a_n tia_opamp

* feedback network and summing node stand-in, range A values
rfb out nsum 10k
cfb out nsum 0.5p
csum nsum 0 2p

.include lib/adc_load.spice
xadc vdd 0 out vdd 0 adc_load

.control
* index is made before the first analysis, so that every plot sees it
let index = 0
op
let vdd_now = v(vdd)
set vdd_value = "$&vdd_now"
let out_rest = v(out)
let inp_rest = v(inp)
echo "rest: out $&out_rest V, inp $&inp_rest V"

foreach range a b
  if index = 1
    alter vsel dc = 0
    alter vseln dc = $vdd_value
    alter rfb = 100k
    alter cfb = 0.145p
  end

  * 40 points a decade from 1 Hz: index 40 is 10 Hz, 280 is 10 MHz
  ac dec 40 1 10g
  let gain = v(out)/v(inp)
  let a0 = db(gain[40])
  let gbw = 10*mag(gain[280])
  echo "range $range"
  echo "a0_db = $&a0"
  echo "gbw_mhz = $&gbw"
  let index = index + 1
end
.endc
.end
