.subckt bent a b
XM1 a b 0 0 sg13_lv_nmos w=2x l=1u ng=1 m=1
.ends bent
