* anklet-tia top level, written by hand

.include tia_ctl.spice

* tia_core wires the blocks and brings out both loops, so the stability
* benches can open them: FBOUT is tia_fbnet's output terminal (the amplifier
* drives OUT) and VCMFB is the follower's inverting input. tia_top closes both.
.subckt tia_core VDD VSS IIN OUT FBOUT VCM VCMFB RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN
xbias VDD VSS vbp vref pd pd_n ready_n tia_bias
xvcm VDD VSS vbp vref VCM VCMFB pd byp tia_vcmbuf
xamp VDD VSS vbp VCM IIN OUT sel_a sel_a_n tia_opamp
xfb VDD VSS IIN FBOUT sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n tia_fbnet
xdac VDD VSS vbp IIN d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd byp tia_dac
xctl VDD VSS RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN ready_n sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n
+ d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd pd_n shunt shunt_n tia_ctl

* Power-down switches, on shunt. They close with EN's fall and open only once
* the bias reports ready after EN's rise, because a loop without its bias lets
* a lit photodiode pull IIN far below VSS. IIN's carries a lit photodiode's
* 40 uA to VSS with under 25 mV, so the diode never forward-biases. It is two
* devices in series whose middle is held at VCM while the IP runs: a single
* off switch from IIN to VSS leaked enough when hot for its shot noise to lead
* range C's input noise, while the upper device here sees no voltage across it.
XMPI1 IIN shunt pd_mid VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMPI2 pd_mid shunt VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMPIH pd_mid shunt_n VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMPO OUT shunt VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* Starting point of the operating point, near its value at 1.2 V and 27 C.
* The bias core has a zero-current state, and with the extracted amplifier
* ngspice's gmin and source stepping fail on some mismatch samples; these
* start the iteration near the solution and do not hold it.
.nodeset v(vbp)=0.70 v(vref)=0.31 v(VCM)=0.31
.nodeset v(xamp.tail)=0.76 v(xamp.g6)=0.51 v(xamp.nb)=0.51 v(xamp.d2)=0.46
.nodeset v(xamp.d3)=0.31 v(xamp.x4)=0.29 v(xamp.vcas)=0.59 v(xamp.xr)=0.29
.nodeset v(xamp.rep)=0.53 v(xamp.vb5)=0.70 v(xamp.vb7)=0.70
.nodeset v(xbias.d1)=0.28 v(xbias.d2)=0.31 v(xbias.d5)=0.29 v(xbias.n5)=0.16
.nodeset v(xbias.nc)=0.57 v(xbias.ng)=0.155 v(xbias.ns)=0.05 v(xbias.p3)=0.75
.nodeset v(xbias.s1)=0.21 v(xbias.s2)=0.10 v(xbias.vbm)=0.76 v(xbias.vcp)=0.31
.nodeset v(xbias.y)=0.76 v(xvcm.d1)=0.33 v(xvcm.inp)=0.31 v(xvcm.tail)=0.65


* estimated wire loads between the blocks
xcw_vbp vbp VSS cparasitic C=40f
xcw_vcm VCM VSS cparasitic C=15f
xcw_sel_a sel_a VSS cparasitic C=10f
xcw_sel_a_n sel_a_n VSS cparasitic C=10f
xcw_sel_b sel_b VSS cparasitic C=10f
xcw_sel_b_n sel_b_n VSS cparasitic C=10f
xcw_sel_c sel_c VSS cparasitic C=10f
xcw_sel_c_n sel_c_n VSS cparasitic C=10f
xcw_pd pd VSS cparasitic C=20f
xcw_pd_n pd_n VSS cparasitic C=15f
xcw_ready_n ready_n VSS cparasitic C=10f
xcw_shunt shunt VSS cparasitic C=20f
xcw_shunt_n shunt_n VSS cparasitic C=10f
xcw_byp byp VSS cparasitic C=10f
xcw_d5 d5 VSS cparasitic C=10f
xcw_d4 d4 VSS cparasitic C=10f
xcw_d3 d3 VSS cparasitic C=10f
xcw_d2 d2 VSS cparasitic C=10f
xcw_d1 d1 VSS cparasitic C=10f
xcw_d0 d0 VSS cparasitic C=10f
xcw_d5_n d5_n VSS cparasitic C=10f
xcw_d4_n d4_n VSS cparasitic C=10f
xcw_d3_n d3_n VSS cparasitic C=10f
xcw_d2_n d2_n VSS cparasitic C=10f
xcw_d1_n d1_n VSS cparasitic C=10f
xcw_d0_n d0_n VSS cparasitic C=10f
xcw_out OUT VSS cparasitic C=20f
.ends

.subckt tia_top VDD VSS IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN
xcore VDD VSS IIN OUT OUT vcm vcm RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_core
.ends
