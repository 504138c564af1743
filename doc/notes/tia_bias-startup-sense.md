# tia_bias: start-up sense too weak at slow_cold

The first start-up sensed ng with a 10u/1u NMOS against a 0.5u/20u PMOS pull-up. At slow_cold the sense device sat in weak inversion at 5 uA of Iu and could not pull st below 0.66 V, so the injector stayed close to its threshold and kept a path open from vbp to nc. The sense NMOS is now 40u/1u, a quarter of MN1, so it carries about Iu/4 whatever the corner, and the pull-up is 0.5u/40u (0.3 uA to 0.5 uA). st now rests at 3 mV to 8 mV at every corner. With the injector's gate tied to VSS the multiplier stays off at tt and slow_cold, so the start-up is what brings it up there.

With the level-shifted MN1 (see the note on the pair's headroom) ng sits a little lower at the same current, and st rests at 5 mV to 36 mV over the eight corners (st_rest_mv of bias_start, 36 mV at slow_cold). The injector stays off, because its source nc sits several hundred mV above st.
With the injector's gate tied to VSS the new multiplier still came up at tt in the power bench (1.62 mW), but it stayed off at slow_cold, where power now stops with "the IP draws 9.23273E-06 mA at rest after the ramp, so the bias is off" (`signoff sim signoff/tia.toml power --corner tt,slow_cold` on that schematic).
