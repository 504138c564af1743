# VCM in the feedback-network bench

The bench holds inn at VCM, which follows absolute temperature (0.30 V at 27 C). A `.param vcm={0.30*(temp+273.15)/300.15}` fails in ngspice, because neither `temp` nor `temper` is defined when parameters are evaluated. The corner's `.temp` card sets the circuit temperature but no parameter.

benches/fbnet_ron.sp therefore keeps the 0.30 V as `.param vcm_ref` and applies the temperature in a B source (`V={vcm_ref}*(temper+273.15)/300.15`), where `temper` is known. It gives 0.233 V at -40 C and 0.358 V at 85 C.
