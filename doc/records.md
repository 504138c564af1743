# Long records on the model

The Verilog-A model of the IP (module tia_amp, compiled by `make model`) is fast enough to run events that the transistor netlist can't afford, such as thousands of photodiode pulses with the ADC clocked. We run three records on it at tt, with the model's default parameters, which are its tt fit. Where a bench of the transistors covers the same event, its record runs that bench too and prints both.

The records are benches of their own configuration, `records/records.toml`, which loads `build/model/tia_amp.osdi` and has no rows. The train and overload decks place the model as `nx VDD 0 IIN OUT sel_a sel_b sel_c pd dark dark dark dark dark dark tiamod`, with the photodiode (1.5 pF and 10 MOhm) on IIN and the ADC stand-in of the benches on OUT. The model has no control logic inside, so these decks drive the enables themselves, and they hold range C off, pd low and the DAC at code zero. The range record uses the model's top level instead, with tia_ctl's gates in front. A record is a make target, and `make -j3 records` runs all three.

| Record | Command | What it runs |
|---|---|---|
| Pulse train | `make records-train` | `signoff sim records/records.toml train --corner tt -j 1 --out build/records/train` |
| Range changes | `make records-ranges` | the same for ranges, then `signoff sim signoff/tia.toml tran --corner tt -j 1 --out build/records/ranges-transistors` |
| Overload | `make records-overload` | the same for overload, then `signoff sim signoff/tia.toml overload --corner tt -j 1 --out build/records/overload-transistors` |

The figures below are from these commands, run with the model compiled from its fitted tt defaults, which hold range C's strings and the DAC. The train and the overload record run in ranges A and B, and the range record covers range C and the DAC as well.

## Pulse train

The train deck sends 2000 pulses in range A and then 2000 in range B, one pulse of 1 us every 4 us. This is the duty cycle of a pulse oximeter that lights a red and an infrared LED in turn, each followed by a dark slot. The height of each pulse is drawn anew between 10% and 100% of full scale (trrandom with signoff's fixed seed), and the ADC runs at 5 MHz with the pulse edges 50 ns into a hold phase, as in the tran bench. Each range runs for 8 ms.

Every sample from 1 us on is judged (`scripts/train_post.tcl`). A sample is the voltage on the 2 pF at the end of its track phase, and its error is its distance from the static level of the same range at the same input, as a share of full scale. The static levels come from .dc points in the same deck, so the model's offset and gain error are not counted. Nor is the step that the sampling switch leaves when it opens, which belongs to the ADC (in a scratch run of 20 pulses it was -8.9 mV at 0.31 V and +4.7 mV at 0.60 V).

| Range | Pulses | Samples | Worst error | Worst after an edge | Mean | Standard deviation |
|---|---|---|---|---|---|---|
| A | 2000 | 39995 | 0.0039% | 0.0039% | -0.0003% | 0.0004% |
| B | 2000 | 39995 | 0.041% | 0.041% | -0.0007% | 0.006% |

Every sample, including the first one 150 ns after each edge, is within 0.05% of full scale, so the model settles well within the first track phase at every height. The worst samples of both ranges follow an edge. The records config runs ngspice at reltol=1e-3 to keep the trains to about 13 minutes a range (23 minutes for both in this run), and in that scratch run, on an earlier version of the model, the tolerance alone put the worst error at 0.011% of full scale against 0.003% at 1e-4. Range A's figures are at that level, and range B's worst is four times above it.

No transistor bench runs a train. The nearest is the track row of the tran bench, which judges plateau samples against VCM + I Z with VCM from the operating point, so it also holds the offset. The ranges record below reads the same figure on the model.

## Range changes

The ranges deck is the tran bench with tia_top replaced by the model's top level (`benches/model/tia_top_model.spice`), so tia_ctl's gates drive the model from the same pins on the same schedule: power-up in range A, the photocurrent pulses, A to B and back at rest and at range B's full scale, A to C at rest, DAC code 8 and back in range C, a full-scale step in C, and C to B through the fourth code. The one change is VCM, which the model holds inside, so the deck takes the rest output in range A for it (0.03% above VCM, from the photodiode's shunt). The tran bench's own post script (`scripts/tran_post.tcl`) reads both runs. The transistor run took 11 minutes, the model's 1.5 minutes.

| Figure | Model | Transistors |
|---|---|---|
| Track error, range A | 0.02% | 0.13% |
| Track error, range B | 0.71% | 0.95% |
| Track error, range C, against its own rest level | 0.08% | 0.10% |
| Range C's rest above VCM | 30.9 mV | 37.1 mV |
| Step of DAC code 8 at OUT in range C | -79.9 mV | -80.1 mV |
| Glitch on OUT, A to B at rest | 0.06 mV | 60.9 mV |
| Glitch on OUT, B to A at rest | 0.42 mV | 61.2 mV |
| Glitch on OUT, A to B at 4 uA | 10.9 mV | 29.1 mV |
| Glitch on OUT, B to A at 4 uA | 44.8 mV | 45.6 mV |
| Glitch on OUT, A to C at rest | 128 mV | 69 mV |
| Glitch on OUT, C to B at full scale | 87.9 mV | 97.2 mV |
| IIN excursion, A to B at rest | 0.37 mV | 8.2 mV |
| IIN excursion, B to A at rest | 0.33 mV | 11.5 mV |
| IIN excursion, A to B at 4 uA | 6.3 mV | 6.5 mV |
| IIN excursion, B to A at 4 uA | 47.5 mV | 51.5 mV |
| IIN excursion, A to C at rest | 5.3 mV | 7.5 mV |
| IIN excursion, C to B at full scale | 22.3 mV | 24.6 mV |
| Recovery of the ADC samples, A to C at rest | 950 ns | 950 ns |
| Recovery of the ADC samples, every other change | 150 ns | 150 ns |
| Recovery after DAC code 8 is set, and after it is cleared | 750 ns, 750 ns | 350 ns, 750 ns |
| Last sample's distance from code 8's rest level, share of range C's full scale | 0.008% | 6.9% |

Range B's track error is mostly the offset that the photodiode's 10 MOhm shunt causes (VCM / 10 MOhm through Rf_B, about 3 mV or 0.8% of full scale), and range C is judged from its own rest level for the same reason. Range C's rest sits 6 mV higher on the transistors than VCM / 10 MOhm through Rf_C gives, so about 6 nA more leaves IIN there than the model knows of.

The model misses the glitch at rest between A and B. On transistors such a change moves OUT by about 60 mV, from the charge of the Cc_X switch. The model blends its compensation and its feedback branches smoothly with the enables and carries no switch charge, so it shows almost nothing. At full scale it gives 10.9 mV and 44.8 mV against 29.1 mV and 45.6 mV, and into and out of range C it is within a factor of two, larger from A to C at rest. A system simulation that depends on the glitch at rest must add it.

The model's DAC is a current that follows its bits at once. On the transistors the step of code 8 settles more slowly, and the last sample before the code is cleared still lies 6.9% of range C's full scale (28 mV) from the level that code 8 gives at rest. The model's DAC step is right at DC and fast in time.

## Overload

The overload deck is the overload bench on the model: range B with the ADC switch held closed, 4 uA for 2 us and then 12 uA for 2 us, each released to zero, and the recovery to within 1% of full scale of the rest level after each release (`scripts/overload_post.tcl`, which reads both runs).

| Figure | Model | Transistors |
|---|---|---|
| Recovery after 4 uA | 64.2 ns | 61.7 ns |
| Recovery after 12 uA | 141 ns | 153 ns |
| Extra time of the overload | 76.7 ns | 91.0 ns |
| Highest OUT | 1.199 V | 1.200 V |
| Largest excursion of IIN from VCM | 315 mV | 307 mV |

The model recovers from the overload 12 ns (8%) sooner than the transistors, and from the full-scale pulse 2.6 ns later.
