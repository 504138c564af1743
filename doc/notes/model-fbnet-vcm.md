# Model fit: the feedback run moved with VCM

The feedback network's block run (`benches/model/fbnet_ac.sp`) held each copy's inn and drove its out from VCM itself, the output of tia_vcmbuf. The follower holds that node only to a few ohms, and every copy returns its through current and its strings' current to substrate into it, so VCM moved with the AC drive and both ends of every branch moved with it.

This went unseen while the fit had ranges A and B alone. With range C in the run it showed three ways at tt:

- The voltage on the far side of each gate was read against ground. Range C's gate share at 10 kHz is only 0.07%, and VCM's 0.02% of movement made Ron_C come out as 521 Ohm against 737 Ohm for the same unit gate in range B. Reading it against inn gave 737 Ohm for both.
- A transmission gate whose source and drain both move against its gate and body is not a two-terminal resistor, so even the reading against inn held a common-mode part. With VCM quiet, Ron_A and Ron_B are 66.6 Ohm and 666 Ohm instead of 73.7 Ohm and 737 Ohm.
- Range C's string has 0.73 pF to substrate. With both of its ends moving, the through admittance between 1 and 10 MHz was several percent off, and the model's bandwidth came out 6.8% low in range C and 5.8% low in range B, while range A was 1.0% low.

Composing the block runs by hand with the transistors' own open-loop gain from the whole-IP ac run gave the same 8% shortfall of |Z| between 3 and 10 MHz in range C, while the input side agreed within 1%. That pointed at the feedback run rather than the model.

The deck now holds and drives the copies from a copy of VCM behind a 1 MOhm and 1 F low-pass, which keeps VCM's DC level and has no AC. Ranges B and C are modelled as strings of ten sections (the note "Verilog-A model of the IP"), which the fit can now follow to 0.02 dB.

| Figure at tt | VCM moving, gate read against inn | quiet VCM, strings |
|---|---|---|
| bw_a_err_pct | 1.01 | 0.90 |
| bw_b_err_pct | 5.85 | 0.98 |
| bw_c_err_pct | 6.76 | 0.50 |
| ron_a, ron_b, ron_c (Ohm) | 73.7, 737, 737 | 66.6, 666, 666 |
| cf_a (pF) | 0.328 | 0.317 |

Both columns are runs of `scripts/model_bench.tcl` at tt. The first ran outside signoff, on the header and netlist that `signoff sim signoff/tia.toml model --corner tt` wrote, with tia_ctl's three kit cells that the bench's cell list then lacked (nand4_1, nor2_1, nor3_1) added from the kit's SPICE. The second is `signoff sim signoff/tia.toml model --corner tt` itself. For range B the quiet VCM did most of the work: with the second run's fit, a lumped Rf_B || Cf_B of 0.128 pF (Cf - Cstr/6) in place of the string gave 15.55 MHz on the model's ac deck, against 15.57 MHz with the string and 15.72 MHz on the transistors. Range C has no such lumped equivalent: Rf_C with 0.061 pF (Cf - Cstr/6) in place of its string gave 2.89 MHz against 1.78 MHz, because the string's lag beyond the first order sets its bandwidth.
