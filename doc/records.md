# Long records on the model

The Verilog-A model of the IP (module tia_amp, compiled by `make model`) is fast enough to run events that the transistor netlist can't afford, such as thousands of photodiode pulses with the ADC clocked. We run three records on it at tt, with the model's default parameters, which are its tt fit. Where a bench of the transistors covers the same event, its record runs that bench too and prints both.

The records are benches of their own configuration, `records/records.toml`, which loads `build/model/tia_amp.osdi` and has no rows. Each deck places the model as `nx VDD 0 IIN OUT sel_a sel_b sel_c pd dark dark dark dark dark dark tiamod`, with the photodiode (1.5 pF and 10 MOhm) on IIN and the ADC stand-in of the benches on OUT. The model has no control logic inside, so the decks drive the enables themselves, and they hold range C off, pd low and the DAC at code zero. A record is a make target, and `make -j3 records` runs all three.

| Record | Command | What it runs |
|---|---|---|
| Pulse train | `make records-train` | `signoff sim records/records.toml train --corner tt -j 1 --out build/records/train` |
| Range changes | `make records-ranges` | the same for ranges, then `signoff sim signoff/tia.toml tran --corner tt -j 1 --out build/records/ranges-transistors` |
| Overload | `make records-overload` | the same for overload, then `signoff sim signoff/tia.toml overload --corner tt -j 1 --out build/records/overload-transistors` |

The figures below are from these commands, run with the model compiled from its fitted tt defaults, which hold range C's strings and the DAC. The records do not cover range C yet. The range record reads its figures with the tran bench's post script, which knows two ranges and four changes, so range C's pulses and a change into and out of it need that script to grow first.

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

The ranges deck copies the tran bench's schedule: the same photocurrent, the same four changes of RANGE (A to B and back at rest, then again at range B's full scale) and the same ADC clock and reset. RANGE itself only feeds the post script. The deck drives the model's enables make-before-break, turning the new range on 0.5 ns after the RANGE edge and the old one off 1 ns after that. The tran bench's own post script (`scripts/tran_post.tcl`) reads both runs.

The transistor column is the run of `make records-ranges` on the two-range IP. The tran bench does not drive tia_top's new pins yet, so `signoff sim signoff/tia.toml tran --corner tt` now stops with "Too few parameters for subcircuit type tia_top", and the column could not be run again.

| Figure | Model | Transistors, two-range IP |
|---|---|---|
| Track error, range A | 0.01% | 0.10% |
| Track error, range B | 0.71% | 0.84% |
| Glitch on OUT, A to B at rest | 0.06 mV | 61.3 mV |
| Glitch on OUT, B to A at rest | 0.35 mV | 62.9 mV |
| Glitch on OUT, A to B at 4 uA | 10.8 mV | 29.7 mV |
| Glitch on OUT, B to A at 4 uA | 40.3 mV | 46.8 mV |
| IIN excursion, A to B at rest | 0.36 mV | 8.3 mV |
| IIN excursion, B to A at rest | 0.32 mV | 11.6 mV |
| IIN excursion, A to B at 4 uA | 6.4 mV | 6.6 mV |
| IIN excursion, B to A at 4 uA | 47.6 mV | 51.7 mV |
| Recovery of the ADC samples, every change | 150 ns | 150 ns |

In both, range B's track error is mostly the offset that the photodiode's 10 MOhm shunt causes (VCM / 10 MOhm through Rf_B, about 3 mV or 0.8% of full scale), and every change is back within 1% of full scale at the first track end after it.

The model misses the glitch at rest. On transistors a change at rest moves OUT by about 60 mV, from the charge of the Cc_X switch. The model blends its compensation and its feedback branches smoothly with the enables and carries no switch charge, so it shows almost nothing. At full scale it gives 10.8 mV and 40.3 mV against 29.7 mV and 46.8 mV. A system simulation that depends on the glitch at rest must add it.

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
