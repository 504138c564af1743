dac_wake: tia_dac's full-code current after a supply ramp and after a wake from power-down
.include ../spice/tia_ctl.spice

vsup VDD 0 dc {vdd} pwl(0 0 1u {vdd})
xbias VDD 0 vbp vref pd pd_n ready_n tia_bias
xvcm VDD 0 vbp vref vcm vcm pd byp tia_vcmbuf
xdac VDD 0 vbp iout d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd byp tia_dac

* gates of the other vbp consumers
xcvbp vbp VDD cparasitic C=10p

* iout held at VCM; the DAC's current flows out of iout into vmeas
ehold hold 0 vcm 0 1
vmeas hold iout dc 0

* EN as the control sees it: up with the supply, low from 30 us to 35 us.
* pd, pd_n and the code lines come from the control's own cells at full code.
ven en 0 dc {vdd} pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd})
xctl VDD 0 VDD VDD VDD VDD VDD VDD VDD VDD en ready_n sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n
+ d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd pd_n shunt shunt_n tia_ctl

.control
save i(vmeas) i(vsup) v(byp) v(pd) v(xdac.vgd) v(xdac.vgr)

* final level: the operating point at full code, awake, the bypass timer run out
op
let bias_ua = -i(vsup)*1e6
if bias_ua lt 20
  echo "error: the supply gives $&bias_ua uA at the operating point, so the bias is off"
  quit 1
end
let byp_op = v(byp)
if byp_op gt 0.3
  echo "error: byp is $&byp_op V at the operating point, so the bypass is still on"
  quit 1
end
let dac_final_na = -i(vmeas)*1e9
if dac_final_na lt 100
  echo "error: the DAC gives $&dac_final_na nA at full code, so it is off"
  quit 1
end
let vgd_final = v(xdac.vgd)
let vgr_final = v(xdac.vgr)
print dac_final_na vgd_final vgr_final
set final = "$&dac_final_na"

* every node from zero, the supply ramped over 1 us (90% at 0.9 us)
tran 5n 75u 0 20n uic

* error in half-LSB units; 63 LSB at full code
let lsb_na = $final/63
let dac_err = abs(-i(vmeas)*1e9 - $final)/(lsb_na/2)

* power-up window from the supply at 90% to EN falling, wake window from pd
* falling to the end of the run
meas tran pd_fall when v(pd)=0.6 fall=1 from=34u
meas tran err_power_end find dac_err at=29.9u
meas tran err_wake_end find dac_err at=75u
meas tran byp_power find v(byp) at=20.9u
meas tran byp_wake find v(byp) at=55u

let dac_byp_power_at_20us = byp_power gt 0.5
let dac_byp_wake_at_20us = byp_wake gt 0.5
print dac_byp_power_at_20us dac_byp_wake_at_20us

* a window that ends outside the band gives its length as a lower bound
if err_power_end lt 1
  meas tran power_last when dac_err=1 cross=LAST from=0.9u to=29.9u
  let dac_settle_power_us = (power_last - 0.9e-6)*1e6
  let dac_settle_power_ok = 1
else
  echo "warning: the DAC is not settled at the end of the power-up window"
  let dac_settle_power_us = 29
  let dac_settle_power_ok = 0
end
if err_wake_end lt 1
  meas tran wake_last when dac_err=1 cross=LAST from=pd_fall to=75u
  let dac_settle_wake_us = (wake_last - pd_fall)*1e6
  let dac_settle_wake_ok = 1
else
  echo "warning: the DAC is not settled at the end of the wake window"
  let dac_settle_wake_us = (75e-6 - pd_fall)*1e6
  let dac_settle_wake_ok = 0
end
let dac_err_power_end_lsb = err_power_end/2
let dac_err_wake_end_lsb = err_wake_end/2
print dac_settle_power_us dac_settle_power_ok dac_settle_wake_us dac_settle_wake_ok
print dac_err_power_end_lsb dac_err_wake_end_lsb
.endc
.end
