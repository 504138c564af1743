# Cascode gate bias of the first-stage mirror

The cascode gate vcas was first taken from a small diode-connected NMOS fed by one unit of vbp. Whatever its size, the diode sat in strong inversion and followed the unit current rather than the threshold. At fast_hot (1.5 times the current, lower thresholds) vcas rose while M6's gate fell, M4c lost its headroom and the gain dropped to 53 dB. With smaller diodes slow_cold pushed M4 into triode instead.

We now build vcas from the M6 replica Mr (one unit, 1/90 of M6, so its gate is at Vgs6) plus two rhigh units in series above it. The drop across the resistors is Iu R, which is the same at every corner because Iu follows 1/rhigh. M4's drain then sits at 0.20 V at tt, slow_cold and fast_hot alike. The replica node also serves as the hold level for Cc_X.

The Iu R step turned out to be PTAT (0.15 to 0.25 V), and the whole mirror stack still fell into triode at fast_hot and at the crossings. M3c and the two resistors are gone; M4c's gate now comes from a stack of replicas of M4c and M3 (tia_opamp-stack-headroom.md).
