# anklet-tia

anklet-tia is a two-range transimpedance amplifier on IHP SG13G2 for the optical-sensing peripheral of a microcontroller. It takes the current of an external photodiode at IIN and gives the on-chip SAR ADC a voltage at OUT, VCM + I Rf. Range A (RANGE low) has Rf = 10 kOhm, 40 uA full scale and at least 20 MHz of bandwidth; range B (RANGE high) has Rf = 100 kOhm, 4 uA full scale and at least 5 MHz. It runs from one 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C on sg13_lv devices.

## Block diagram

```
                         tia_fbnet
                +--- TG_A (10 units) --- Rf_A || Cf_A ---+
   IIN o---+----+                                        +----+----o OUT
           |    +--- TG_B (1 unit) ----- Rf_B || Cf_B ---+    |
      photodiode|                                             |
     (off chip) +----------(-)  tia_opamp  out ---------------+
                           (+)  Cc_B + Rz_B, Cc_X + Rz_X on sel_a
                            |
   tia_bias --vref--> tia_vcmbuf --vcm--+
      | vbp                ^
      +--------------------+----> tia_opamp, tia_vcmbuf
   RANGE o--> tia_rangectl --> sel_a sel_a_n sel_b sel_b_n --> tia_fbnet, tia_opamp
```

| Block | Source | Ports |
|---|---|---|
| tia_top | `spice/tia_top.spice`, written by hand | VDD VSS IIN OUT RANGE |
| tia_bias | `xschem/tia_bias.sch` | VDD VSS vbp vref |
| tia_vcmbuf | `xschem/tia_vcmbuf.sch` | VDD VSS vbp vref vcm fb |
| tia_opamp | `xschem/tia_opamp.sch`, typed out by `scripts/gen_tia_opamp.tcl` | VDD VSS vbp inp inn out sel_a sel_a_n |
| tia_fbnet | `xschem/tia_fbnet.sch` | VDD VSS inn out sel_a sel_a_n sel_b sel_b_n |
| tia_rangectl | `rtl/tia_rangectl.sv`, with its gate netlist `spice/tia_rangectl.spice` written by hand | VDD VSS range_select sel_a sel_a_n sel_b sel_b_n |

tia_vcmbuf has one port more than a plain follower: fb, its inverting input. tia_top ties fb to vcm, and the level below it, tia_core in the same file, brings both loops out so that the stability benches can open them.

## Results

Every figure below comes from `signoff run signoff/tia.toml` on schematic transistors (no block is drawn yet), with the kit's corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The ratio row is the worst of 30 mismatch samples at each corner.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| bw_a, range A -3 dB bandwidth (MHz) | at least 20 | 33.3 | 20.7 | 54.8 |
| bw_b, range B -3 dB bandwidth (MHz) | at least 5 | 14.0 | 8.42 | 24.2 |
| pm_a, range A loop phase margin (deg) | at least 55 | 77.9 | 88.5 | 62.9 |
| pm_b, range B loop phase margin (deg) | at least 55 | 80.5 | 89.6 | 67.6 |
| ratio, Z_B / Z_A, worst of 30 samples | 9.7 to 10.3 | 9.858 | 9.856 | 9.863 |
| noise_b, range B input noise at 1 MHz (pA/rtHz) | at most 1 | 0.51 | 0.39 | 0.67 |
| settle_a, range A 1% settling of 0.4 V (ns) | at most 70 | 33.4 | 51.1 | 31.0 |
| power (mW) | at most 2.8 at tt | 1.60 | | |
| za_typ, range A transimpedance (kOhm) | 9.7 to 10.3 at tt | 9.99 | | |
| track, plateau error on the ADC's 2 pF (% of full scale) | at most 2 | 0.86 | 0.72 | 0.93 |
| pm_buf, VCM follower loop phase margin (deg) | at least 55 | 74.5 | 78.2 | 71.1 |
| startup, time to rest after the supply ramp (us) | at most 20 | 7.1 | 2.3 | 8.6 |
| bw_a_stretch (MHz), printed only | at least 30 | 33.3 | 20.7 | 54.8 |
| bw_b_stretch (MHz), printed only | at least 8 | 14.0 | 8.42 | 24.2 |

The specification binds both bandwidths, both margins and range A settling to extracted transistors. Until the core is drawn they are judged on the schematic, and the open list holds the extracted runs. The model, the range control's bench and its flow are not built yet, so their rows are open. `signoff/pending` lists every open item with its reason.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, tclsh and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything still failing is on the open list.

```
make && make tran     # netlists, then the whole-IP transient at tt with its figures
make test             # tcltest suite of the measurement scripts
```

`make signoff` runs the whole sign-off (about a minute on 8 cores), `make review` runs the block benches of the design review at every corner, and `.ci/run` is what CI runs.

## How the design works

The beta multiplier runs its NMOS pair in weak inversion over an rhigh resistor, so the unit bias current goes as UT/R and VCM, taken from a string of the same rhigh unit, is proportional to absolute temperature and set by a ratio (0.24 V cold, 0.31 V at tt, 0.36 V hot). Every gm in the IP follows the same rhigh as Rf, so when rhigh moves from 0.65 to 1.46 of its typical value the loop's damping stays close to constant and only the bandwidth scales with 1/R.

The feedback gates sit on the summing-node side, where the voltage stays at VCM. TG_A is ten unit gates and TG_B one, so Ron_B = 10 Ron_A and the ratio (10 U + Ron_B)/(U + Ron_A) stays at 10 at every corner; the feedback resistors are one rhigh unit for Rf_A and ten of the same unit for Rf_B.

The Miller compensation switches with the range. Cc_B with its nulling resistor Rz_B is always in place, and Cc_X with Rz_X joins it in range A through a long-channel switch on M6's gate side, whose free plate is held at the replica of M6's gate voltage while it is out. The range control is make-before-break: an enable turns on at once and the old one turns off only after the new one has been read back from its driven net, so the loop is never open during a change and Cc_X is in place whenever range A's feedback is.

More detail is in `doc/design_review.rst` (the review's findings and the runs that cover them) and `doc/notes/` (each design failure met, with its cause and fix).
