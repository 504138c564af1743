anklet-tia logic: control logic in Icarus under d_cosim, driving the amplifier model

.param vdd=1.2 iph=0.8u

vsup vdd 0 {vdd}

* RANGE1 and RANGE0: A, B, C, A, B, then changes through a fourth code, then
* changes with EN low. Edges are 0.2 ns.
vrange1 range1 0 pwl(0 0 18u 0 18.0002u {vdd} 24u {vdd} 24.0002u 0 30.001u 0 30.0012u {vdd}
+ 33u {vdd} 33.0002u 0 36u 0 36.0002u {vdd} 39u {vdd} 39.0002u 0 42u 0 42.0002u {vdd}
+ 45u {vdd} 45.0002u 0)
vrange0 range0 0 pwl(0 0 15u 0 15.0002u {vdd} 18u {vdd} 18.0002u 0 27u 0 27.0002u {vdd}
+ 30u {vdd} 30.0002u 0 33.0003u 0 33.0005u {vdd} 39.0005u {vdd} 39.0007u 0 45u 0 45.0002u {vdd})
ven en 0 pwl(0 0 3u 0 3.0002u {vdd} 42.00015u {vdd} 42.00035u 0 48u 0 48.0002u {vdd})

* Bias ready: 1.5 us after EN's first rise, 3 us after its second (the slow
* end of the bias start), and down 2 ns after EN falls with ready high
vready ready 0 pwl(0 0 4.5u 0 4.5002u {vdd} 42.002u {vdd} 42.0022u 0 51u 0 51.0002u {vdd})

* DARK: 0, then 42 from 21 us, then 21 from 60 us
vdark5 dark5 0 pwl(0 0 21u 0 21.0002u {vdd} 60u {vdd} 60.0002u 0)
vdark4 dark4 0 pwl(0 0 60u 0 60.0002u {vdd})
vdark3 dark3 0 pwl(0 0 21u 0 21.0002u {vdd} 60u {vdd} 60.0002u 0)
vdark2 dark2 0 pwl(0 0 60u 0 60.0002u {vdd})
vdark1 dark1 0 pwl(0 0 21u 0 21.0002u {vdd} 60u {vdd} 60.0002u 0)
vdark0 dark0 0 pwl(0 0 60u 0 60.0002u {vdd})

* Hold the asked-for enable back at the changes at 24 and 27 us
vslow slow 0 pwl(0 0 23u 0 23.0002u {vdd} 29u {vdd} 29.0002u 0)

* Control logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model ctl d_cosim simulation="ivlng" sim_args=["ctl_cosim.vvp"]
ain [range1 range0 dark5 dark4 dark3 dark2 dark1 dark0 en ready slow]
+ [range1_d range0_d dark5_d dark4_d dark3_d dark2_d dark1_d dark0_d en_d ready_d slow_d] to_logic
actl [range1_d range0_d dark5_d dark4_d dark3_d dark2_d dark1_d dark0_d en_d ready_d slow_d]
+ [sel_a_d sel_a_n_d sel_b_d sel_b_n_d sel_c_d sel_c_n_d d5_d d4_d d3_d d2_d d1_d d0_d
+ d5_n_d d4_n_d d3_n_d d2_n_d d1_n_d d0_n_d pd_d pd_n_d shunt_d shunt_n_d] ctl
aout [sel_a_d sel_b_d sel_c_d shunt_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [sel_a sel_b sel_c shunt d5 d4 d3 d2 d1 d0] to_volts

* Amplifier, photodiode and ADC
* The model's pd pin holds IIN and OUT at VSS as well as stopping the
* amplifier, which in tia_top is shunt's job, so it is driven from shunt. The
* output levels then show that the shunt lets go once ready is high.
.model tiamod tia_amp
namp vdd 0 iin out sel_a sel_b sel_c shunt d5 d4 d3 d2 d1 d0 tiamod
cpd iin 0 1.5p
rpd iin 0 10meg
iph iin 0 dc {iph}
cadc out 0 2p

.control
pre_osdi tia_amp.osdi
set num_threads=1

* At a 1 ns step the bridges lost some of d_cosim's output events (pd stayed
* high after en rose), so the step is 0.2 ns.
tran 0.2n 63u

* Output at rest, late in each segment
let ends = vector(17)
let ends[0] = 3u
let ends[1] = 4.5u
let ends[2] = 15u
let ends[3] = 18u
let ends[4] = 21u
let ends[5] = 24u
let ends[6] = 27u
let ends[7] = 30u
let ends[8] = 33u
let ends[9] = 36u
let ends[10] = 39u
let ends[11] = 42u
let ends[12] = 45u
let ends[13] = 48u
let ends[14] = 51u
let ends[15] = 60u
let ends[16] = 63u
let k = 0
while k lt 17
  let from = ends[k] - 0.4u
  let to = ends[k] - 0.05u
  unlet level
  meas tran level avg v(out) from=$&from to=$&to
  if k eq 0
    echo "$&k $&level" > logic_levels.txt
  else
    echo "$&k $&level" >> logic_levels.txt
  end
  let k = k + 1
end
quit 0
.endc
.end
