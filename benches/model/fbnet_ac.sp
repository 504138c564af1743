anklet-tia model fit: tia_fbnet impedance of each range, inn held at VCM
vsup VDD 0 {vdd}
von on 0 {vdd}
voff off 0 0
vpd pd 0 0
vpd_n pd_n 0 {vdd}

xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xvcm VDD 0 vbp vref vcm vcm pd byp tia_vcmbuf

* The copies are held and driven from a quiet copy of VCM: the follower holds
* its output only to a few ohms, and the strings' currents to substrate would
* move both ends of each branch with it.
rquiet vcm vcm_quiet 1meg
cquiet vcm_quiet 0 1

* one range on in each copy; out is driven, inn is held
xa VDD 0 inn_a out_a on off off on off on tia_fbnet
vinn_a inn_a vcm_quiet dc 0 ac 0
vout_a out_a vcm_quiet dc 0 ac 1
xb VDD 0 inn_b out_b off on on off off on tia_fbnet
vinn_b inn_b vcm_quiet dc 0 ac 0
vout_b out_b vcm_quiet dc 0 ac 1
xc VDD 0 inn_c out_c off on off on on off tia_fbnet
vinn_c inn_c vcm_quiet dc 0 ac 0
vout_c out_c vcm_quiet dc 0 ac 1

.nodeset v(vbp)=0.70 v(vref)=0.31 v(vcm)=0.31

.control
save i(vinn_a) i(vinn_b) i(vinn_c) v(xa.mid_a) v(xb.mid_b) v(xc.mid_c)
set wr_singlescale
set wr_vecnames

* through admittance, and the gate's share of the voltage
ac dec 20 10k 1g
let y_a = i(vinn_a)
let y_b = i(vinn_b)
let y_c = i(vinn_c)
let mid_a = v(xa.mid_a)
let mid_b = v(xb.mid_b)
let mid_c = v(xc.mid_c)
wrdata fbnet_through.txt y_a y_b y_c mid_a mid_b mid_c

* admittance at inn with out held: the through part plus inn's own capacitance
alter vout_a acmag = 0
alter vout_b acmag = 0
alter vout_c acmag = 0
alter vinn_a acmag = 1
alter vinn_b acmag = 1
alter vinn_c acmag = 1
ac dec 20 10k 1g
let y_a = -i(vinn_a)
let y_b = -i(vinn_b)
let y_c = -i(vinn_c)
wrdata fbnet_input.txt y_a y_b y_c
.endc
.end
