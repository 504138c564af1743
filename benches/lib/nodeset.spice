* Starting point of the operating point for benches of the whole IP
* Without it, gmin and source stepping fail on the whole IP and ngspice falls
* back to a transient operating point, which can end with the bias off.
.nodeset v(OUT)=0.3 v(IIN)=0.3
