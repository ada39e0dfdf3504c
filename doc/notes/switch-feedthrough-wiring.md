# Hold-mode feedthrough of the drawn switch

On the drawn switch the offset bench without mismatch gave 1.42 mV of feedthrough at tt for the 1.2 V input step in hold, against 0.05 mV on the schematic and the 0.25 mV budget of the architecture. The extracted switch netlist of `signoff run signoff/sampling_switch.toml` held one coupling capacitor of 2.60 fF between vin and hold. The other capacitors from vin go to the supplies or to nets that are clamped in hold (well, bottom, gate and pair_mid), so they move hold only while the step lasts.

## Cause

The coupling was split by extracting variants of the layout with the same Magic script as signoff, each with one connection broken so that a part of hold became a net of its own, and by extracting the switch device alone.

| part | vin to hold (fF) |
|---|---|
| the switch device alone, the kit's two-finger cell with its diffusion strips labelled | 1.84 |
| hold and vin on neighbouring met2 tracks in c2 (0.35 um apart for 4.8 um) and the met3 hold port one track from vin | 0.45 |
| the met2 straps beside the switch, each crossing a strip of the other net, the hold riser across the vin track and the drop of xpair_hold | about 0.3 |

The largest part is the switch's own layout. The hold strip faces a vin strip across each gate for the full 6 um of a finger, at the cell's contacted pitch of 0.48 um, so the li1 and met1 strips couple 0.92 fF per side. With li1 alone on the strips the device would still give 0.74 fF, and li1 cannot carry the switch current along 6 um. A different fingering does not help, because the facing length is the switch width whatever the number of fingers.

## Fix

Channel c2 now has hold on its top track, a vss track below it, and vin below that. The vss track runs from the guard ring, where it is tied through a via to the ring's met1, to 1 um past the last hold access in c2. The hold riser to c1 no longer crosses vin. Hold leaves the middle strip on met3 instead of met2, so it crosses the left vin strip two layers up. The device placement, the wells and their boxes are unchanged, and the block grew by one met2 pitch (0.55 um) in height.

## Attempts

Coupling is from Magic's extraction with signoff's own script on each variant's flattened GDS, and for the first and the kept layout also from `signoff run signoff/sampling_switch.toml`. Feedthrough and pedestal are from `signoff sim signoff/isahold.toml offset --corner CORNER --samples 0` on the extracted core with the bias as a schematic.

| attempt | vin to hold (fF) | feedthrough_mv tt, ss, ff | result |
|---|---|---|---|
| as first drawn | 2.60 | 1.417, 1.244, 1.307 | first drawn |
| vin, vss and hold tracks in that order from the top of c2 | 2.15 | not run | |
| as above, hold leaving the switch on met3 | 2.10 | 1.158, 1.012, 1.019 | well to hold rose from 2.44 to 2.53 fF and the pedestal at 1.5 V at ff reached -3.16 mV, so it was not kept |
| as above, the vin strap beside the switch also on met3 | 2.13 | not run | worse than met2 |
| hold, vss and vin tracks in that order, hold leaving on met3 (kept) | 2.06 | 1.139, 0.994, 0.997 | well to hold 2.40 fF, gate to hold 0.82 fF against 0.93 fF first drawn |

## Results

Pedestal and held error as first drawn and as kept, from the same offset runs:

| figure | tt | ss | ff |
|---|---|---|---|
| pedestal_0p3_mv, pedestal_0p9_mv, pedestal_1p5_mv as first drawn (mV) | -0.66, -1.60, -2.23 | 0.13, -0.62, -0.94 | -2.07, -3.07, -3.09 |
| the same, kept layout (mV) | -0.62, -1.51, -2.10 | 0.17, -0.53, -0.82 | -2.02, -2.97, -2.96 |
| at_0p3_mv, at_0p9_mv, at_1p5_mv as first drawn (mV) | -0.42, -0.99, 0.15 | 0.58, 0.17, 1.98 | -0.93, -2.27, 0.48 |
| the same, kept layout (mV) | -0.38, -0.89, 0.28 | 0.63, 0.26, 2.10 | -0.88, -2.17, 0.62 |

`signoff run signoff/sampling_switch.toml` ends in SIGNOFF PASS with DRC in both decks, LVS and the on-resistance row at 143, 165 and 174 ohm at tt, 201, 250 and 271 ohm at ss and 115, 147 and 154 ohm at ff (0.2, 0.9 and 1.6 V). The stress bench on the extracted switch gives junction_fwd_v of 0.211, 0.268 and 0.213 V and max_pair_v of 1.769, 1.693 and 1.845 V at tt, ss and ff (`signoff sim signoff/isahold.toml stress --corner CORNER`). `signoff sim signoff/crossings.toml stress` gives 0.258 V and 1.859 V at ss_1v89_0c and 0.234 V and 1.843 V at ff_rc_high. The aperture bench gives aperture_spread_ns of 0.691 at tt (`signoff sim signoff/isahold.toml aperture --corner tt`), so the aperture_spread row stays missed. With mismatch, `signoff sim signoff/isahold.toml offset --corner tt` gives the offset rows' mean plus and minus three sigma over 30 samples as -6.97 to 5.95 mV at 0.3 V, -7.76 to 5.60 mV at 0.9 V and -9.17 to 9.49 mV at 1.5 V, within the 15 mV limit.

The feedthrough is still about 4.6 times the budget. About 1 mV of it is the device's own 1.84 fF, which no routing removes. Meeting 0.25 mV needs a change of the switch circuit that takes the facing strips off hold, for example two series halves with the node between them pulled to vss in hold. That changes the switch well and its junction estimates, and it was not tried.

The figures above were read with the bench as it then was, from the held value just before the step to 68 ns after it. A schematic run at ff showed that the hold node droops by about 4 uV/ns through leakage, which that window counted as feedthrough (Series-shunt sampling switch). The bench now reads the droop after the step and takes it out. With the kept layout, `signoff sim signoff/isahold.toml offset --corner tt,ss,ff --samples 0` then gives 1.120 / 0.997 / 1.135 mV, so at ff the droop had hidden 0.14 mV of the coupling.
