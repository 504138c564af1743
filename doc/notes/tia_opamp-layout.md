# Drawn core of tia_opamp

The core amplifier is drawn by `layout/tia_opamp.tcl`, a Magic script that places the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim) and wires them with plain paint and the kit's via procedures. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/tia_opamp.gds` and the .mag files. Every size sits in one table at the top of the script, in the schematic's terms (w, l and ng of each transistor, w and l of each resistor and capacitor), and the rows, tracks and capacitor units are worked out from it. The script stops with a `layout:` message and a non-zero exit when the kit's generators are not loaded, when a generator refuses a size or draws something other than expected, or on any Tcl error. A GDS is written only at the end.

![tia_opamp layout](../tia_opamp-layout.png)

The PNG is written by `$PYTHON_EXE scripts/render_layout.py build/layout/tia_opamp.gds doc/tia_opamp-layout.png 640`.

## Floorplan

A channel of vertical metal3 trunks, one per net, runs down the middle. The PMOS devices sit to its left in one NWell at VDD: M8 with the Cc_X switch's PMOS half Msp beside it at the bottom, then M5 in two rows and M7 in six rows of 30 fingers. Cg7 lies over M5 and M7 as a 2 x 2 array of cap_cmim. To the right of the channel are the input pair, M6, the mirror M3/M4 in one row, the cascodes M3c and M4c side by side, Msn, the replica Mr and the hold switch Mh. Cx and Cb lie over the NMOS rows, with Rx and Rb standing beside them. The gate filter (Rg7a, Rg7b) and the cascode string (Rc1, Rc2) lie flat in series pairs above the two sides.

Each transistor row carries its sources and drains on horizontal metal2 tracks inside the diffusion, one track per net, with a via on each stripe of that net. The gate contacts along the top are joined on metal1. On the left side the tracks run straight on to their trunks. On the right side they climb to metal4 just before the channel, so the two sides never meet on one layer. A device standing beside another (M4c beside M3c, Msp beside M8) sends its tracks over its neighbour on tracks the neighbour does not use. M5 and M7 keep two tracks clear between their drain and the gate lane. M6 carries its 0.9 mA on three tracks each for out and VSS, and every via where a lane changes layer has two or three cuts.

The capacitors connect locally wherever they can. Cg7's bottom plate drops onto a gate lane of M7 and its top plate onto a VDD track of M7, in the gap beside the channel. A metal4 sheet at VDD lies over each M5 and M7 row under the bottom plate. Cx and Cb share one top-plate strip that drops onto an out track of M6. Rx and Rb reach their plates on metal5 at one end, and at the other climb on metal3 to two spare tracks of the mirror row and on to the g6 and nx1 trunks on metal4.

## Matching

The input pair is two rows of two-finger units with a dummy finger at each end of a row. The first row runs ABBA ABBA ABBA (A is M1, B is M2) and the second row is its complement, so every position holds A once and B once over the two rows and both centroids fall on the middle. The dummies have gate, source and drain on tail, so LVS drops them as shorted devices. inp reaches the A fingers through their top gate contacts and inn the B fingers through their bottom ones. M3 and M4 alternate in two-finger units in one row, M3c and M4c are equal rows side by side, and M6 sits next to the mirror at the same finger length.

## Ties

Every transistor has the generator's guard ring. The NMOS rings are joined on metal1 along their channel side and tied to VSS through the VSS tracks of M6, the mirror and Mr, and a far device's ring is joined to its neighbour's. The PMOS rings at VDD are joined the same way along the left side. The pair's NWell is separate, and its ring is tied to tail.

## Results

| Item | Figure | Command |
|---|---|---|
| Size | 93.4 um x 75.3 um, 7066 um2 (tia_opamp.area_um2) | `make layout`; `signoff run signoff/tia_opamp.toml` |
| DRC (kit KLayout deck) | no violation | `signoff run signoff/tia_opamp.toml --only drc` |
| LVS | 23 devices and 8 ports match | `signoff extract signoff/tia_opamp.toml tia_opamp` |
| Wiring capacitance | 917 fF in all, no wire resistance | `signoff run signoff/tia_opamp.toml` (tia_opamp.wiring_fF) |

The first floorplan put Cb and Cx in a band above the PMOS rows and all six resistors upright in a band above the NMOS rows. It passed DRC and LVS at 98.2 um x 103.1 um (10126 um2). Laying the resistors flat in pairs on both sides, moving Cx and Cb over the NMOS rows, placing M8 beside Msp and narrowing the trunks to 0.3 um brought it to the size above.

To check that the placement follows the table, the script was run on a copy with larger sizes (M3, M4, M3c and M4c 24u with ng=4, M6 144u with ng=24, Mr 1.6u, M7 850u with ng=170, M1 and M2 100u with ng=20). It drew a DRC-clean core that matched a copy of the netlist with the same sizes.

Open-loop gain on the real load (`benches/opamp_gain.sp`, range A's Rf and Cf in range A and range B's in range B, the ADC's switch and 2 pF), from `signoff run signoff/tia_opamp.toml` for the drawn core and `signoff sim signoff/tia_opamp.toml opamp_gain --corner tt,slow_cold,fast_hot --schematic` for the schematic:

| Corner | a0_db A / B, drawn | gbw_mhz A / B, drawn | gbw_mhz A / B, schematic |
|---|---|---|---|
| tt | 60.68 / 60.69 | 176.2 / 401.8 | 179.1 / 419.0 |
| slow_cold | 60.88 / 60.88 | 150.1 / 340.4 | 152.3 / 353.9 |
| fast_hot | 54.98 / 54.99 | 216.5 / 497.6 | 220.3 / 521.9 |

The gain is set by the devices and moves by less than 0.03 dB with the wiring. The 55 dB at fast_hot is the schematic's own shortfall (see tia_opamp-nmos-gain.md), so the row opamp_a0 misses there until the mirror is resized. The wiring takes 1.6% (A) and 4% (B) off the GBW at tt.

The wiring capacitance that Magic extracts on the nodes that matter, from build/extracted/tia_opamp.spice:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| out | 165 | VDD 93, vb7 42, VSS 18 |
| g6 | 72 | VSS 16, inp 12, d2 8, nx1 8, tail 7, sel_a_n 7 |
| tail | 117 | inn 33, VDD 30, inp 21, vbp 14 |
| inn | 42 | tail 33 |
| vbp | 94 | VDD 67, tail 14 |

g6 carries far more than the 5 fF that the schematic estimated, about a tenth of the node's 0.66 pF. The metal4 sheet under Cg7 took out to vb7 from 51 fF to 44 fF, and keeping M7's drain tracks two tracks below its gate lane took it to 42 fF. The rest lies inside M7's rows, between the drain contacts and the gate poly beside them, in parallel with M7's own 0.3 pF Cgd and behind the 3 pF of Cg7.

## Whole IP with the drawn core

signoff/tia.toml still simulates the schematic of tia_opamp. To see the drawn core in the whole IP, a copy of it with `layout = "build/layout/tia_opamp.gds"` added to tia_opamp's cell was run bench by bench (`signoff sim build/tmp/tia_drawn.toml BENCH --corner CORNER`, the copy under build/ and not kept):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bw_a_mhz | 33.39 | 20.79 | 54.84 |
| bw_b_mhz | 14.12 | 8.51 | 24.30 |
| pm_a_deg | 76.67 | 87.17 | 61.96 |
| pm_b_deg | 78.36 | 87.20 | 65.92 |
| ts_a_ns | 33.49 | 51.30 | 31.25 |

These lie within 0.2 MHz, 2.4 degrees and 0.3 ns of the schematic figures in the README, which were taken with the estimated wire loads. The operating point at slow_cold is marginal with the drawn core. With the layout as it was before the M4 sheet and the wider vias, the stb deck found none there: gmin stepping, source stepping and the transient operating point all failed, while the same deck on the schematic converged and the ac and settle decks converged with the drawn core. In a copy of that failed run, setting the core's junction areas and perimeters to zero let the operating point converge. Magic writes each net's whole diffusion on one device of that net (for tail, 101 um2 and 926 um of perimeter on one of the pair's dummies), so these lumped junctions are the likely cause.
