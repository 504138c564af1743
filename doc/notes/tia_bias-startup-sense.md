# tia_bias: start-up sense too weak at slow_cold

The first start-up sensed ng with a 10u/1u NMOS against a 0.5u/20u PMOS pull-up. At slow_cold the sense device sat in weak inversion at 5 uA of Iu and could not pull st below 0.66 V, so the injector stayed close to its threshold and kept a path open from vbp to nc. The sense NMOS is now 40u/1u, a quarter of MN1, so it carries about Iu/4 whatever the corner, and the pull-up is 0.5u/40u (0.3 uA to 0.5 uA). st now rests at 3 mV to 8 mV at every corner. With the injector's gate tied to VSS the multiplier stays off at tt and slow_cold, so the start-up is what brings it up there.
