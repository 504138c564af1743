tia_opamp Cc_X switch resistance against its node voltage

* The switch (XMsn, XMsp) is read inside tia_opamp as built. out is held by a source and
* the .dc sweep steps inn around inp, so the first stage walks M6's gate (the switch node)
* across the window. Cc_X is open at DC, so nx1 follows g6 and both devices sit at Vds = 0,
* where gds is the channel conductance. Rz_X is read from the r3_cmc op-point of XRx.

* unit bias, T/rhigh like tia_bias (10 uA at 27 C)
bbias nb 0 v = 0.1*(temper+273.15)/300.15
XRu nb nbs 0 rhigh w=3e-6 l=21.7e-6 m=1 b=0
vsense nbs 0 0
fbias vbp 0 vsense 1
XMu vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

vdd vdd 0 {vdd}

* VCM follows absolute temperature, set in a B source because .param can't see the temperature
bvcm inp 0 v = 0.30*(temper+273.15)/300.15
bdiff inn 0 v = v(inp) + v(step)
vstep step 0 0
vout out 0 0.6
vsel sel_a 0 {vdd}
vseln sel_a_n 0 0

xdut vdd 0 vbp inp inn out sel_a sel_a_n tia_opamp

.control
save v(xdut.g6) @n.xdut.xmsn.nsg13_lv_nmos[gds] @n.xdut.xmsp.nsg13_lv_pmos[gds]
op
let rzx = @n.xdut.xrx.nr1[r_ac]
set rzx_value = "$&rzx"

dc vstep -40m 40m 0.02m
let vnode = v(xdut.g6)
let gon = @n.xdut.xmsn.nsg13_lv_nmos[gds] + @n.xdut.xmsp.nsg13_lv_pmos[gds]
let ron = 1/gon

* window 0.35 V to 0.60 V: slow_cold keeps g6 between 0.49 V and 0.53 V over the output range
let inwin = (vnode ge 0.35) and (vnode le 0.60)
let ccx_ron_max_ohm = vecmax(ron*inwin)
let rz_x_ohm = $rzx_value
let ccx_ron_ratio = ccx_ron_max_ohm/rz_x_ohm
let span_low = vecmin(vnode)
let span_high = vecmax(vnode)
echo "node swept from $&span_low V to $&span_high V"
print ccx_ron_max_ohm rz_x_ohm ccx_ron_ratio
.endc
.end
