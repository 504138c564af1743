anklet-tia logic: range control in Icarus under d_cosim, driving the amplifier model

.param vdd=1.2 iph=3u

vsup vdd 0 {vdd}

* RANGE: A, B, A, then B and A again with the new enable held back (slow_drive)
vrange range 0 pwl(0 0 2u 0 2.0002u {vdd} 4u {vdd} 4.0002u 0 6u 0 6.0002u {vdd}
+ 8u {vdd} 8.0002u 0)
vslow slow 0 pwl(0 0 5u 0 5.0002u {vdd})

* Range control
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model rangectl d_cosim simulation="ivlng" sim_args=["rangectl_cosim.vvp"]
ain [range slow] [range_d slow_d] to_logic
actl [range_d slow_d] [sel_a_d sel_a_n_d sel_b_d sel_b_n_d] rangectl
aout [sel_a_d sel_a_n_d sel_b_d sel_b_n_d] [sel_a sel_a_n sel_b sel_b_n] to_volts

* Amplifier, photodiode and ADC
.model tiamod tia_amp
namp vdd 0 iin out sel_a sel_b tiamod
cpd iin 0 1.5p
rpd iin 0 10meg
iph iin 0 dc {iph}
cadc out 0 2p

.control
pre_osdi tia_amp.osdi
set num_threads=1
tran 0.1n 10u

* Output at rest, late in each segment
meas tran level_0 avg v(out) from=1.6u to=1.9u
meas tran level_1 avg v(out) from=3.6u to=3.9u
meas tran level_2 avg v(out) from=5.6u to=5.9u
meas tran level_3 avg v(out) from=7.6u to=7.9u
meas tran level_4 avg v(out) from=9.6u to=9.9u
echo "0 $&level_0" > logic_levels.txt
echo "1 $&level_1" >> logic_levels.txt
echo "2 $&level_2" >> logic_levels.txt
echo "3 $&level_3" >> logic_levels.txt
echo "4 $&level_4" >> logic_levels.txt
quit 0
.endc
.end
