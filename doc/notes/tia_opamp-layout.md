# Drawn core of tia_opamp

The core amplifier is drawn by `layout/tia_opamp.tcl`, a Magic script that places the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim) and wires them with plain paint and the kit's via procedures. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/tia_opamp.gds` and the .mag files. Every size sits in one table at the top of the script, in the schematic's terms (w, l and ng of each transistor, w and l of each resistor and capacitor), and the rows, tracks and capacitor units are worked out from it. The script stops with a `layout:` message and a non-zero exit when the kit's generators are not loaded, when a generator refuses a size or draws something other than expected, or on any Tcl error. A GDS is written only at the end.

![tia_opamp layout](../tia_opamp-layout.png)

The PNG is written by `$PYTHON_EXE scripts/render_layout.py build/layout/tia_opamp.gds doc/tia_opamp-layout.png 640`.

## Floorplan

A channel of vertical metal3 trunks, one per net, runs down the middle. The PMOS devices sit to its left in one NWell at VDD: M8 and M9 in one row with the Cc_X switch's PMOS half Msp beside them at the bottom, then M5 in two rows of 30 fingers and M7 in five rows of 50 or 51. Cg5 lies over M8's row and M5 as a 2 x 1 array of cap_cmim, and Cg7 over M7 as a 2 x 2 array. M7's gate filter (Rg7a, Rg7b, 65 um each) lies flat in a series pair above the left side.

To the right of the channel are the input pair in two rows, then M6 with M4c and its replica Mrc beside it, the mirror M3/M4 in one row with the replica Mrm beside it, and above them Msn, the replica Mr, the hold switch Mh and Rls. Cx and Cb lie over the NMOS rows, with Rx and Rb standing beside the widest row. M5's gate filter (Rg5a, Rg5b) lies flat beside Msn and Mr, under Cb.

Each transistor row carries its sources and drains on horizontal metal2 tracks inside the diffusion, one track per net, with a via on each stripe of that net. The gate contacts along the top are joined on metal1. On the left side the tracks run straight on to their trunks. On the right side they climb to metal4 just before the channel, so the two sides never meet on one layer. A device standing beside another (M4c and Mrc beside M6, Mrm beside the mirror, Msp beside M8) sends its tracks over its neighbour on tracks the neighbour does not use. The script checks the three places where a far device's tracks or gate lane pass close to its neighbour's, and stops if a resize brings them together. M5 and M7 keep two tracks clear between their drain and the gate lane. M6 carries its 1.33 mA on three tracks for out and two for VSS, the most that its 4.5 um fingers hold, and every via where a lane changes layer has two or three cuts.

The capacitors connect locally wherever they can. Cg5 and Cg7 each drop their bottom plate onto a gate lane of their own device and their top plate onto a VDD track, in the gap beside the channel, and a metal4 sheet at VDD lies over every row under them. Cx and Cb share one top-plate strip that drops onto an out track of M6. Rx and Rb reach their plates on metal5 at one end, and at the other climb on metal3 to two spare tracks of the mirror row and on to the nx1 and g6 trunks on metal4. Rg5a and Rg5b climb on metal3 to the nearest heights that no other metal4 lane of the right side uses, and run from there to their trunks.

## Matching

The input pair is two rows of two-finger units with a dummy finger at each end of a row. The first row runs ABBA five times (A is M1, B is M2) and the second row is its complement, so every position holds A once and B once over the two rows and both centroids fall on the middle. The dummies have gate, source and drain on tail, so LVS drops them as shorted devices. inp reaches the A fingers through their top gate contacts and inn the B fingers through their bottom ones. M3 and M4 alternate in two-finger units in one row. Each replica stands next to the device it copies: Mrc beside M4c with the same 12 um finger and length, and Mrm beside the mirror at the mirror's length (its finger is 8.2 um against 7.5 um, as the schematic widens it). M6 and M4c share a row but not a current density, since the schematic gives them different lengths.

## Ties

Every transistor has the generator's guard ring. The NMOS rings are joined on metal1 along their channel side and tied to VSS through the VSS tracks of M6, the mirror and Mr, and a far device's ring is joined to its neighbour's. The PMOS rings at VDD are joined the same way along the left side. The pair's NWell is separate, and its ring is tied to tail.

## Results

| Item | Figure | Command |
|---|---|---|
| Size | 134.2 um x 65.9 um, 8872 um2 (tia_opamp.area_um2) | `make layout`; `signoff run signoff/tia_opamp.toml` |
| DRC (kit KLayout deck) | no violation | `signoff run signoff/tia_opamp.toml` |
| LVS | 33 instances on each side (25 devices once the series pairs Rg5a, Rg5b and Rg7a, Rg7b merge, and 8 ports), 21 nets, unique match | `signoff run signoff/tia_opamp.toml` |
| Wiring capacitance | 1252 fF in all, no wire resistance | `signoff run signoff/tia_opamp.toml` (tia_opamp.wiring_fF) |
| LU.b, farthest N+ from a substrate tie | 6.5 um (at most 20) | `make rules` |
| Wide-metal spacing | no violation | `make rules` |

The resized core was first drawn with Cg5 over the two M5 rows alone, which left Cg7 reaching 3.6 um above M7, and with Rg5a and Rg5b in a band above the right side. That passed DRC and LVS at 134.2 um x 70.5 um (9485 um2). Letting Cg5 cover M8's row as well and moving the M5 filter under Cb brought it to the size above. The core before the resize was 93.4 um x 75.3 um (7066 um2); most of the growth is M7 (1.4 times wider), the pair, Cg5 and the three times longer Rg7a and Rg7b.

Open-loop gain on the real load (`benches/opamp_gain.sp`, range A's Rf and Cf in range A and range B's in range B, the ADC's switch and 2 pF), from `signoff run signoff/tia_opamp.toml` for the drawn core and `signoff sim signoff/tia_opamp.toml opamp_gain --corner tt,slow_cold,fast_hot --schematic` for the schematic:

| Corner | a0_db A / B, drawn | a0_db, schematic | gbw_mhz A / B, drawn | gbw_mhz A / B, schematic |
|---|---|---|---|---|
| tt | 58.08 / 58.08 | 58.16 | 271.8 / 539.5 | 277.7 / 561.6 |
| slow_cold | 57.17 / 57.17 | 57.28 | 232.5 / 452.1 | 236.5 / 469.6 |
| fast_hot | 56.90 / 56.90 | 56.97 | 345.2 / 679.3 | 354.0 / 708.9 |

The gain is set by the devices and moves by at most 0.11 dB with the wiring. The row opamp_a0 misses 60 dB at every corner on the schematic as well (see tia_opamp-stack-headroom.md for what the short M6 cost). The wiring takes 2.1% (A) and 3.9% (B) off the GBW at tt.

The wiring capacitance that Magic extracts on the nodes that matter, from build/extracted/tia_opamp.spice:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| out | 211 | VDD 126, vb7 59, VSS 16 |
| g6 | 94 | inp 16, tail 13, x4 13, VSS 12, d2 11, vcas 7 |
| tail | 150 | inn 44, VDD 30, inp 29, d2 16, vb5 14, g6 13 |
| inn | 58 | tail 44, d2 5, inp 5 |
| vb5 | 137 | VDD 99, tail 14, VSS 9, vb7 7 |
| vb7 | 489 | VDD 415, out 59 |

g6 carries 94 fF, a third more than before the resize, spread over its neighbours in the pair and M4c. Out to vb7 grew with M7 from 42 fF to 59 fF, and lies inside M7's rows, between the drain contacts and the gate poly beside them, in parallel with M7's own Cgd and behind the 3 pF of Cg7. Most of vb5 and vb7 is their bottom plates' capacitance to the VDD sheets under them, which adds to Cg5 and Cg7.

## Whole IP with the drawn core

signoff/tia.toml still simulates the schematic of tia_opamp. To see the drawn core in the whole IP, a copy of it with `layout = "build/layout/tia_opamp.gds"` added to tia_opamp's cell was run with `signoff sim build/tmp/tia_drawn.toml stb ac settle --corner slow_cold,fast_hot,tt` (the copy under build/ and not kept). The schematic figures come from the same command on signoff/tia.toml.

| Figure | tt drawn | tt schematic | slow_cold drawn | slow_cold schematic | fast_hot drawn | fast_hot schematic |
|---|---|---|---|---|---|---|
| bw_a_mhz | 45.93 | 45.29 | 28.98 | 28.63 | 75.29 | 74.19 |
| bw_b_mhz | 15.70 | 15.53 | 9.48 | 9.36 | 26.85 | 26.74 |
| pm_a_deg | 79.86 | 82.98 | 89.33 | 93.59 | 66.66 | 69.02 |
| pm_b_deg | 80.11 | 82.54 | 89.31 | 92.03 | 68.99 | 71.08 |
| ts_a_ns | 27.20 | 27.18 | 42.03 | 41.97 | 24.43 | 24.29 |

The wiring costs 2.1 to 4.3 degrees of margin (the most at slow_cold, where there is most to spare, and 2.4 degrees at fast_hot), and with the lower damping the closed-loop bandwidth rises by 0.4 to 1.5%. The schematic of the resized core carries no estimated wire loads, so these are the whole effect of the wiring. Settling moves by less than 0.2 ns. The worst rows keep their margins: pm_a 66.7 degrees and pm_b 69.0 degrees at fast_hot, bw_a 29.0 MHz and ts_a 42.0 ns at slow_cold.

The operating point converged at every corner of all three decks. Before the resize it was marginal at slow_cold with the drawn core, which we traced to Magic writing each net's whole diffusion on one device. It still does so for tail (129 um2 and 1182 um of perimeter on one of the pair's dummies), but that device has its body on tail as well, so the lumped junction has no voltage across it. Every other net's junctions are spread over its own devices, the largest being 4.1 um2 on one finger of M4c.
