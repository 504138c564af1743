* photodiode model for the benches, off chip
* The photocurrent source stays in each bench, connected from IIN to ground.
.subckt photodiode cathode anode
cpd cathode anode 1.5p
rpd cathode anode 10meg
.ends
