* two blocks, one of kit devices and one of standard cells
.subckt plates a b
XC1 a b cap_cmim w=5e-6 l=5e-6 m=2
XR1 a b VSS rhigh w=3e-6 l=10e-6 m=1 b=0
.ends plates

.subckt logic a y VDD VSS
Xu1 y a VDD VSS tiny_inv
Xu2 y a VDD VSS tiny_inv
.ends logic
