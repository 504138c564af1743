# Operating point of the whole IP

With all four blocks as transistors, ngspice's gmin and source stepping failed on the whole IP at some corners and mismatch samples. ngspice then falls back to a transient operating point without an error, and at slow_cold that ended with the beta multiplier off (the startup bench read 0 mA at its operating point, and tran took VCM as 1 mV). Three changes fixed it:

- every bench of the whole IP includes `benches/lib/nodeset.spice`, which starts OUT and IIN near VCM;
- the sign-off options add `rshunt=1e10`, a 10 GOhm path to ground on every node, which gives the nodes that only off switches reach (the ADC's 2 pF in hold, Cc_X's plate) a DC value and moves no figure by more than its last digit;
- the tran deck keeps the ADC in track for its operating point (`dc {vdd}` on the track source), because the 2 pF in hold left a node that only leakage defines.

Every such bench also checks after its operating point that the IP draws at least 0.2 mA and stops with an error otherwise, so a dead operating point can't turn into figures. All 90 mismatch samples of dc now converge directly.
