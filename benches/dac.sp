dac: tia_dac over all 64 codes at DC, iout held at VCM, tia_bias on transistors

vsup VDD 0 {vdd}
vsup_dac VDDD 0 {vdd}
xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xdac VDDD 0 vbp iout d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd byp tia_dac

* gates of the other vbp consumers
xcvbp vbp VDD cparasitic C=10p

* iout held at vref, which the VCM follower copies onto the summing node;
* the DAC's current flows out of iout into vmeas
ehold hold 0 vref 0 1
vmeas hold iout dc 0 ac 0

* code lines, pd and byp low
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vd5n d5_n 0 {vdd}
vd4n d4_n 0 {vdd}
vd3n d3_n 0 {vdd}
vd2n d2_n 0 {vdd}
vd1n d1_n 0 {vdd}
vd0n d0_n 0 {vdd}
vpd pd 0 0
vpdn pd_n 0 {vdd}
vbyp byp 0 0

.control
op
let op_supply_ma = -i(vsup)*1e3
if op_supply_ma lt 0.02
  echo "error: tia_bias draws $&op_supply_ma mA, so it is off"
  quit 1
end
let supply = v(VDD)
set level = "$&supply"
let vcm_v = v(vref)
print vcm_v

* code sweep. Each op makes a new plot, so the results are kept in const.
setplot const
let current = vector(64)*0
let dac_supply_zero_ua = 0
let dac_supply_full_ua = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let value = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
    if value gt 0.5
      alter vd{$bit} dc = $level
      alter vd{$bit}n dc = 0
    else
      alter vd{$bit} dc = 0
      alter vd{$bit}n dc = $level
    end
  end
  op
  let bias_ua = -i(vsup)*1e6
  if bias_ua lt 20
    echo "error: tia_bias draws $&bias_ua uA at code $code, so the operating point failed"
    quit 1
  end
  let const.current[$code] = -i(vmeas)
  if $code eq 0
    let const.dac_supply_zero_ua = -i(vsup_dac)*1e6
  end
  if $code eq 63
    let const.dac_supply_full_ua = -i(vsup_dac)*1e6
  end
end
setplot const

* figures
let full = current[63]
if full lt 100e-9
  echo "error: full-scale current $&full A, the DAC is off"
  quit 1
end
let step = current[1,63] - current[0,62]
let mean = (current[63] - current[0])/63
let ramp = vector(64)
let dac_fs_na = current[63]*1e9
let dac_lsb_na = vecmax(step)*1e9
let dac_lsb_min_na = vecmin(step)*1e9
let dac_lsb_mean_na = mean*1e9
let dac_dnl_lsb = vecmax(abs(step/mean - 1))
let dac_inl_lsb = vecmax(abs((current - current[0])/mean - ramp))
let dac_leak_na = current[0]*1e9
print dac_fs_na dac_lsb_na dac_lsb_min_na dac_lsb_mean_na dac_dnl_lsb dac_inl_lsb dac_leak_na
* the reference branch alone: the supply at full code less the 63 units
* into iout and the one that always runs into the dump
let dac_ref_ua = dac_supply_full_ua - dac_fs_na*1e-3*64/63
print dac_supply_zero_ua dac_supply_full_ua dac_ref_ua

* capacitance at iout from its AC current at 1 MHz, at full code (where
* the sweep ended) and at code zero
let dac_cin_full_ff = 0
let dac_cin_zero_ff = 0
alter vmeas ac = 1
ac lin 1 1meg 1meg
let const.dac_cin_full_ff = abs(imag(i(vmeas)))/(2*pi*1meg)*1e15
foreach bit 0 1 2 3 4 5
  alter vd{$bit} dc = 0
  alter vd{$bit}n dc = $level
end
ac lin 1 1meg 1meg
let const.dac_cin_zero_ff = abs(imag(i(vmeas)))/(2*pi*1meg)*1e15
setplot const
print dac_cin_zero_ff dac_cin_full_ff

* power-down, code lines off as the control holds them. vref falls to VSS,
* so iout is then held near VSS, as the power-down switch holds IIN.
alter vpd dc = $level
alter vpdn dc = 0
op
let dac_pd_supply_na = -i(vsup_dac)*1e9
let dac_pd_iout_na = -i(vmeas)*1e9
let dac_pd_iout_v = v(iout)
print dac_pd_supply_na dac_pd_iout_na dac_pd_iout_v
.endc
.end
