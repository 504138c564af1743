# Bench and sign-off run times

## On the schematic core

Each bench was run alone at slow_cold with `signoff sim signoff/tia.toml BENCH --corner slow_cold --samples 0 --schematic` on an otherwise idle 8-core machine, before the core was drawn. The times are wall seconds of the whole command, kit loading included.

| Bench | Seconds |
|---|---|
| ac | 1.7 |
| stb | 2.8 |
| dc (one sample) | 1.7 |
| noise | 1.5 |
| settle | 3.4 |
| power | 2.2 |
| tran | 39.8 |
| startup, two ramps | 6.7 |
| startup, six ramps | 46 |
| buf_stb | 1.8 |

## With the extracted core

The extracted tia_opamp has one transistor for each finger, about 480 in all, and every run of the whole IP slows by ten to twenty times. The seconds below are each run's own, read from the times its deck and log were written in `build/signoff/tia/spec/` after one `signoff run signoff/tia.toml`, with eight runs sharing the 8 cores, so they are longer than a run alone:

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| ac | 24 | 26 | 12 |
| stb | 81 | 76 | 32 |
| dc, one mismatch sample | 18 | 16 | |
| noise | 3 | 19 | 4 |
| settle | 31 | 24 | 35 |
| power | 15 | | |
| tran | 310 | 318 | 301 |
| startup, six ramps | 302 | 363 | 271 |
| buf_stb | 6 | 7 | 5 |

The whole `signoff run signoff/tia.toml`, with the 90 mismatch samples of dc and the planted Rf_A fault, took 10 min 28 s of wall time (63 min of CPU). startup and tran at the three corners are six of the eight cores for five to six minutes, so the run cannot get much shorter by more cores. In the CI run below, the tia run spent 633 s on its rows, `signoff run signoff/crossings.toml` took 83 s for its rows and `signoff run signoff/tia_opamp.toml` about 30 s with its DRC, LVS, extraction and planted fault.

The whole `.ci/run`, on a fresh clone with an empty HOME (build, layout, tests, rule script, `make -j8 review`, the three sign-off runs and `make extracted`), took 13 min 4 s of wall time (75 min of CPU), inside the 30-minute aim.

## With the model, the range control and the datasheet benches

The sign-off of the IP now also runs the model bench at each corner, the range control's bench and its flow. In the CI run below their runs took, by the times of their files in `build/signoff/tia/spec/`, with the other benches sharing the cores:

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| model (block runs, fit, model and transistor ac, stb and settle) | 158 | 159 | 92 |
| logic (Icarus under ngspice, and the power-up test) | 3 | | |
| flow (the stock OpenROAD flow on 2 cores, and the timing of both corners) | 48 | | |

The rows of `signoff run signoff/tia.toml` took 630 s and its three planted faults 42 s. The model runs beside start-up and tran, so the rows took only about a minute longer than before. The datasheet benches (noise_spectrum, supply, overload) have no row, so the sign-off does not run them; `make datasheet` does.

The whole `.ci/run` on a fresh clone of 509de42, with an empty HOME, took 13 min 19 s of wall time (799 s) and ended with rc 0, inside the 30-minute aim. The commit that adds this section changes only documents and a Makefile comment.

## With range C, the DAC and power-down

Range C adds a sweep to every run of dc and a 8 us transient to settle, tran runs 29.4 us of simulated time (22.4 before), and the new benches pd (30 us with the ADC clocked, on the extracted core), noise_c, dac, dac_noise and their planted faults join the sign-off. Every bench of the whole IP now solves its operating points with KLU and longer iteration limits. With the extracted core, pd takes about 10 to 13 minutes a corner and the model bench about 12 minutes a corner with eight runs sharing the cores.

In the first CI run of this work on a fresh clone (of d428151, with range C's noise still in the noise bench, a run stopped after the tia sign-off's rows), `signoff run signoff/crossings.toml` took 461 s for its rows and `signoff run signoff/tia.toml` 1666 s for its rows and about 680 s for its planted faults, most of it the timer fault, which reruns pd at every corner. In the CI run of 3bf84fb on a fresh clone with an empty HOME, the crossings took 529 s for their rows (SIGNOFF PASS) and the tia sign-off 1522 s for its rows (29 of 30 met, noise_c at slow_cold open); its planted faults were still running 35 minutes after the tia sign-off started, so the whole run takes well over 50 minutes. This is past the 30-minute aim. The longest items are pd and the model bench at each corner and the timer fault's three pd runs; making pd shorter (a shorter window in power-down) and sharing the model bench's transistor runs with the sign-off's own are the next steps.

## Back under 30 minutes

The CI run of 3bf84fb took well over 50 minutes. These changes brought it back, each measured in one of the CI runs below:

- pd runs without the ADC's clock, two lit runs of 14 us with a step limit of 10 ns, at about 100 s a corner on the extracted core. The wake has its own bench, from a long power-down, that runs 9 us past EN's rise and fails when the wake is not decided by then, instead of running past the 20 us limit.
- The bypass timer's planted fault is caught by vcm_bypass in pd, not by the wake.
- The model bench compares range A's bandwidth only, which its row needs, and runs the transistors' ac for range A alone; the rest of the comparison is `make model-compare`. It went from about 12 minutes to about 1 minute a corner.
- tran runs the power-up, the pulses of every range and two range changes in 19.3 us instead of 29.4 us; the full schedule of range changes and the DAC step is the datasheet bench changes. tran and the wake take a step limit of 10 ns instead of 2 ns and 4 ns, which left tran's track and glitch figures the same within 0.01% of full scale and 0.01 mV (a copy of the tt deck).
- Start-up runs 22 us past each ramp instead of 40 us, with a step limit that grows with the ramp (ramp / 2000, at least 20 ns).
- dc takes its operating point from the first point of range A's sweep instead of a separate op.
- CI's crossings keep the cases where a block failed; `make crossings` runs every row.

The benches are listed longest first in `signoff/tia.toml`, but signoff starts the runs in the order of the rows that read them, the locked rows first, so tran and the pd benches start late. In the CI run of c08c90c on a clean clone with an empty HOME (`.ci/run`), the sign-off's rows took 943 s on 6975 s of run time, 2499 s of it dc's 91 runs, 997 s tran, 607 s start-up, 515 s stb and 458 s the wake; its six planted faults took 282 s, and the crossings 132 s. The whole run took 23 min 36 s and ended with the tia configuration failing on noise_c at slow_cold, which that commit had taken off the open list; the next commit put it back.

The CI run of 27a7a65, the same circuits and benches with that open item back, on a clean clone with an empty HOME, took 25 min 2 s of wall time (141 min of CPU), and every configuration ended SIGNOFF OPEN with the extracted check passing: the build, tests, rule script and `make -j8 review` about 1 min, `signoff run signoff/crossings.toml` 165 s (SIGNOFF OPEN, the two ss_bcs rows), `signoff run signoff/tia.toml` 998 s for its rows and 267 s for its six planted faults (SIGNOFF OPEN, noise_c at slow_cold), and `signoff run signoff/tia_opamp.toml` about 30 s (SIGNOFF OPEN, as before). Its figures are those of the run of c08c90c. About 5 minutes are left against the 30-minute aim, most of the rows' time still in dc's 90 mismatch samples on the extracted core, so the next issues, which draw every block and extract the whole IP, will need the same care again.
