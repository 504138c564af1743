tia_opamp open-loop AC with the TIA load, both ranges

* p2, z and p3 come from op-point small-signal values (gm6, device capacitances, the built Cc
* and Rz) in the nulling-resistor model of the two-stage amplifier. With the kit's OSDI devices
* .pz returns dozens of spurious real poles, and a one-zero two-pole fit of the AC response
* left 2 dB of error, so neither is used. The echo lines compare the excess phase of this model
* at the loop crossover with the AC phase.

* unit bias, T/rhigh like tia_bias (10 uA at 27 C)
bbias nb 0 v = 0.1*(temper+273.15)/300.15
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

* feedback network and summing node stand-in
rfb out nsum 10k
cfb out nsum 0.5p
csum nsum 0 2p

.include lib/adc_load.spice
xadc vdd 0 out vdd 0 adc_load

.control
let index = 0
foreach range a b
  if index = 1
    alter vsel dc = 0
    alter vseln dc = $vdd_value
    alter rfb = 100k
    alter cfb = 0.145p
  end
  op
  let vdd_now = v(vdd)
  set vdd_value = "$&vdd_now"
  let gm6 = @n.xdut.xm6.nsg13_lv_nmos[gm]
  let gm1 = @n.xdut.xm1.nsg13_lv_pmos[gm]
  let ccb = @c.xdut.xcb.c1[capacitance]
  let ccx = @c.xdut.xcx.c1[capacitance]
  let rzb = @n.xdut.xrb.nr1[r_ac]
  let ron = 1/(@n.xdut.xmsn.nsg13_lv_nmos[gds] + @n.xdut.xmsp.nsg13_lv_pmos[gds])
  let rzx = @n.xdut.xrx.nr1[r_ac] + ron

  * M6 gate node: M6's gate, the drains of M1 and M4c, the switch side and the wire
  let c1 = @n.xdut.xm6.nsg13_lv_nmos[cgg] + @n.xdut.xm6.nsg13_lv_nmos[cgsol]
  let c1 = c1 + @n.xdut.xm1.nsg13_lv_pmos[cjd] + @n.xdut.xm1.nsg13_lv_pmos[cgdol]
  let c1 = c1 + @n.xdut.xm4c.nsg13_lv_nmos[cjd] + @n.xdut.xm4c.nsg13_lv_nmos[cgdol]
  let c1 = c1 + @n.xdut.xmsn.nsg13_lv_nmos[cjd] + @n.xdut.xmsp.nsg13_lv_pmos[cjd]
  let c1 = c1 + 0.5*(@n.xdut.xmsn.nsg13_lv_nmos[cgg] + @n.xdut.xmsp.nsg13_lv_pmos[cgg]) + 5e-15

  * output node: drains of M6 and M7, Cf in series with the summing node, the ADC capacitor
  if index = 0
    let cfl = 0.5e-12
    let fc = 10^7.7
  else
    let cfl = 0.145e-12
    let fc = 10^7.4
  end
  let c2 = @n.xdut.xm6.nsg13_lv_nmos[cjd] + @n.xdut.xm7.nsg13_lv_pmos[cjd] + @n.xdut.xm7.nsg13_lv_pmos[cgdol]
  let c2 = c2 + cfl*2e-12/(cfl + 2e-12) + @c.xadc.xcs.c1[capacitance] + 40e-15

  * range A: both branches as one Cc with the Rz that gives the same s^2 term
  if index = 0
    let cc = ccb + ccx + @n.xdut.xm6.nsg13_lv_nmos[cgdol]
    let rz = (rzb*ccb*ccb + rzx*ccx*ccx)/((ccb + ccx)*(ccb + ccx))
  else
    let cc = ccb + @n.xdut.xm6.nsg13_lv_nmos[cgdol]
    let rz = rzb
  end
  * non-dominant poles: roots of 1 + s b1 + s^2 b2 once p1 is divided out. Rz C1 is close
  * to 1/p2 here, so the pair comes out complex and p2 = p3 = f0 is printed for it.
  let b1 = (c1*c2 + cc*(c1 + c2))/(gm6*cc)
  let b2 = rz*c1*c2/gm6
  let disc = b1*b1 - 4*b2
  if disc ge 0
    let p2 = (b1 - sqrt(disc))/(4*pi*b2)
    let p3 = (b1 + sqrt(disc))/(4*pi*b2)
    set pair = real
  else
    let p2 = 1/(2*pi*sqrt(b2))
    let p3 = p2
    set pair = complex
  end
  let q = sqrt(b2)/b1
  let z = 1/(2*pi*cc*(rz - 1/gm6))
  let sc = j(2*pi*fc)
  let hop = (1 + sc*cc*(rz - 1/gm6))/(1 + sc*b1 + sc*sc*b2)
  let excess_op = 180/pi*cph(hop)
  echo "range $range non-dominant poles $pair, Q $&q"
  set p2_value = "$&p2"
  set z_value = "$&z"
  set p3_value = "$&p3"
  set excess_value = "$&excess_op"
  set fc_value = "$&fc"
  echo "range $range gm1 $&gm1 S, Cc $&cc F, Rz $&rz Ohm, C1 $&c1 F, C2 $&c2 F"

  * 40 points a decade from 1 Hz: index 40 is 10 Hz, 280 is 10 MHz, 308 is 50 MHz, 296 is 25 MHz
  ac dec 40 1 10g
  let gain = v(out)/v(inp)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let a0 = gain_db[40]
  let gbw = 1e7*mag(gain[280])
  let wp1 = gbw/10^(a0/20)
  if index = 0
    let phc = phase[308]
  else
    let phc = phase[296]
  end
  let excess_ac = phc + 180 - 180/pi*atan($fc_value/wp1)
  echo "range $range excess phase at $fc_value Hz: AC $&excess_ac deg, op-point model $excess_value deg"

  let a0_db_{$range} = a0
  let gbw_mhz_{$range} = gbw/1e6
  let p2_mhz_{$range} = $p2_value/1e6
  let z_mhz_{$range} = $z_value/1e6
  let p3_mhz_{$range} = $p3_value/1e6
  print a0_db_{$range} gbw_mhz_{$range} p2_mhz_{$range} z_mhz_{$range} p3_mhz_{$range}
  let index = index + 1
end
.endc
.end
