anklet-tia stb: loop gain of the core amplifier by double injection at tia_fbnet's output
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

* loop opened between the amplifier output and the feedback network
xdut VDD 0 IIN OUT FBOUT vcm vcm RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN tia_core
vinj FBOUT OUT dc 0 ac 0
iinj 0 OUT dc 0 ac 0
xpd IIN 0 photodiode
iph IIN 0 dc 0

* The kit's analog pad cell (sg13g2_IOPadAnalog) on IIN adds 0.26 pF in its SPICE netlist at
* VCM, from its clamps and protection diodes. It is switched in for the pad cases only.
cpad IIN 0 1e-18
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

* each case at zero and full-scale input, into loop_CASE_INPUT.txt: range A
* (case a), range B (case b), range A with the pad switched in (a_pad) and
* range C (case c), which runs last so the pad is out again
foreach case 0 1 2 3
  let in_range_b = $case eq 1
  let with_pad = $case eq 2
  let in_range_c = $case eq 3
  set high = 0
  if in_range_b
    set range = b
    set level = $vsupply
    set full_scale = 4u
  else
    set range = a
    set level = 0
    set full_scale = 40u
  end
  if with_pad
    set range = a_pad
    alter cpad c = 0.26p
  end
  if in_range_c
    set range = c
    set level = 0
    set high = $vsupply
    set full_scale = 0.4u
    alter cpad c = 1e-18
  end
  foreach share 0 1
    let at_full_scale = $share
    if at_full_scale
      set input = full
    else
      set input = zero
    end
    let current = $full_scale * $share
    alter vrange0 dc = $level
    alter vrange1 dc = $high
    alter iph dc = $&current

    alter iinj acmag = 0
    alter vinj acmag = 1
    ac dec 40 1k 10g
    let tv = -v(OUT)/v(FBOUT)
    set vplot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 1k 10g
    let i1 = -i(vinj)
    let ti = (1 - i1)/i1
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    wrdata loop_{$range}_{$input}.txt t
  end
end
.endc
.end
