# Layout of the core

The sampling switch, the hold capacitor and the buffer are drawn by one short gdstk script each in layout/ (sampling_switch.py, hold_cap.py, buffer.py), on the kit's layers and with the kit's own PCell geometry for transistors, resistors and MIM capacitors (layout/common/). Where a schematic uses a kit standard cell, the layout places that cell from the kit's GDS as a reference. `make layout` writes the GDS files to build/gds/, and `make plots` draws doc/layout_CELL.png with layout/plot.py. No GDS or extraction output is committed.

The bias and the top level are not drawn. The wire on the hold node between the three drawn blocks stays an estimate (xwire_hold in isahold_core), because that level is not drawn yet.

## Checks

Each drawn block has its layout key in signoff/isahold.toml, where the leaf list is sampling_switch, hold_cap, buffer and bias, so the benches of the macro simulate the three extracted blocks with the bias as a schematic. Extraction is capacitance only. Each block also has a configuration of kind analog of its own, with one row on that block alone at tt, ss and ff:

| block | configuration | row | limit |
|---|---|---|---|
| hold_cap | signoff/hold_cap.toml | hold_cap.hold_pf | 1.7 to 2.6 pF |
| sampling_switch | signoff/sampling_switch.toml | switch_ron.ron_ohm | 300 ohm |
| buffer | signoff/buffer.toml | gm.ugb_spread_pct | 20% |

`signoff run` checks each drawn block for DRC in the kit's KLayout deck and in Magic's full rules, and for LVS through Magic's extraction and Netgen. The figures of the last runs are in the README.

## Hold capacitor

Four cap_mim_m3_1 units of 15.8 um in a 2 x 2 common centroid. Each unit is turned so that its top plate faces the centre, and one met4 spine down the middle joins the four top plates (hold). The bottom plates share one met3 sheet under the array, and a met4 ring on the bottom plate shields the top plates from wires of the level above.

A planted fault, tests/cases/hold_cap_unit_unturned.patch, places one unit without its half turn. Its bottom-plate strip then lands on the spine and shorts hold to the bottom plate; LVS of the drawn block catches it in `signoff run signoff/hold_cap.toml`.

## Sampling switch

Three rows. At the top, the PMOS devices in n-wells with their tap rings. In the middle, the four isolated p-wells (well, bottom, discharge, start_stack), each around its own devices with its own tap, all in one deep n-well on vdd with an n-tap ring. At the bottom, the substrate NMOS devices turned over, above a row of the kit's standard cells (the gate-low interlock, the delays, the strobe buffer), with tap cells. Routing runs in four channels between the rows. The main switch (W = 12 um, two fingers) has vin on its outer strips and hold alone on the middle one, so hold leaves on one side only. Hold leaves the switch on met3 and takes the top track of the channel under the p-wells, with a vss track tied to the guard ring between it and vin, because neighbouring vin and hold tracks fed the input step in hold onto the held node (Hold-mode feedthrough of the drawn switch). The boost capacitor is two units turned to face each other with their plates joined by a met4 spine. A p-tap ring on vss surrounds the block, and the ports cross it.

The wells' junctions to the deep n-well are not extracted (Magic's sky130 rules have no such diode), so the wells are ports and switch_wells in cells/isahold.spice loads them (Wells, in the switch's description).

## Buffer

Both stages are in one cell, 149 by 101 um (the bounding box of the GDS that `make layout` writes), turned a quarter so that it is wider than tall. Before the turn the layout reads from top to bottom:

- one n-well on vdd with the top mirrors, the cascodes and the P tail sources;
- four n-wells side by side, each on its own source node: the P input pair (ptail), the monitor pair (msrc), the reference replica Tp,ref (rsrc) and the monitored replica Tp (tsrc);
- one p-tap ring on vss with the N pair and the Tn replica, the N tails, the fold sources, the NMOS cascodes with the monitor mirror, and the clamp, enable and diode devices;
- the replica unbalance resistors, nine 62 um res_high_po units in a tap ring: xr1, the five units of xr2 in series, xr3, and a dummy at each end;
- the output stage, its Miller capacitors, the enable inverters (kit inv_1 with a tap cell) and the decoupling capacitors of gmctl, ncas and pcas, in a column beside the rest.

Matching:

| devices | arrangement |
|---|---|
| P pair xp1, xp2 | two rows AB and BA, two-finger units of 8 um, a dummy at each end of each row, in their own n-well on ptail |
| Tp,ref and Tp | the same two-row AB / BA arrangement, finger and length as the P pair, each in its own n-well on its own source |
| monitor pair xm1, xm2 | two fingers of the P pair's 8 um and L = 2 between dummies, in an n-well on msrc |
| N pair xn1, xn2 and Tn | rows AB and BA in one p-tap ring, each pair on its own diffusion between dummies tied to vss, so no dummy hangs on a tail |
| N tails xnt, xtnt | one interleaved row of 2 um fingers, BABABABAB, between dummies |
| P tail sources xpt, xmp, xtpt, xrt, xmt | one row ABCDDCBAEABCDDCBA of 12.5 um fingers, so the four 100 um devices share one centroid |
| top mirror xml, xmr and replica mirror xrml, xrmr | ABBA with dummies |
| fold sources xfl, xfr and replica folds xrfl, xrfr | AB / BA over two rows, the replica folds ABA / BAB |
| monitor mirror xmd and its four copies | BBABB, the diode in the middle |

The hold node (inp) runs on met3 between two vss risers on its way to the pairs' gates. A p-tap ring on vss surrounds the whole buffer as its guard ring where it meets the other blocks.

The schematic's estimated wire loads on out, gp and gn were removed when the buffer was drawn; the extracted netlist carries the real wiring.
