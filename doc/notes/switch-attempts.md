# Sampling switch attempts

Each attempt below was run on the schematic with the stress bench circuit (switch, hold capacitor, 0.3 pF buffer input, kit inv_2 on strobe) and, for the pedestal and on-resistance, with a scratch transient of the same load at DC inputs of 0.3, 0.9 and 1.5 V. The scratch deck measures the pedestal from 0.1 ns before the hold edge to 30 ns after it, and the on-resistance as the change of vin minus hold for 10 uA drawn from hold in mid-track. Neither scratch deck is part of the project. Pair figures from attempt 1 on are taken with the cascode gates and the charger's supply as the gate terminal, as the stress bench now does.

## Starting point

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| max_pair_v (V) | 1.837 | 1.750 | 1.928 |
| junction_fwd_v (V) | 0.273 | 0.232 | 0.347 |
| pedestal at 0.3, 0.9, 1.5 V (mV) | -3.7, -5.3, -6.7 | -2.7, -4.1, -5.4 | -6.0, -7.3, -8.8 |
| on-resistance at 0.3, 0.9, 1.5 V (ohm) | | 239, 269, 274 | |

At ff every pair above 1.89 V had vdd on one terminal and a node at most 38 mV below vss on the other. The dips come from three events. At wake, xstart_on releases its channel charge onto the floating start_stack and pass_gate (-37 mV). At the start of track the starter's fast pull-down of pass_gate couples into the gate, gate_sense and discharge (-25 mV), and the gate current drawn from the boost capacitor flows into the bottom plate through xbottom_off (-14 mV for about 1 ns). At the end of the hold edge xdis_low and xbottom_off pulled the gate and the bottom plate from 0.5 V to vss in 60 ps, which also undershot the gate by 20 mV. Because the limit equals vdd at ff, any dip at all fails the row, so strengthening the clamps cannot close it.

## Attempts

| attempt | change | result at ff | result at ss |
|---|---|---|---|
| 1 | gates of xdis_cas, xsense and xstart_cas on cascode_gate, a pfet and diode bleeder 55 to 135 mV below vdd | cascode pairs 1.798 V; the charger pair awake to bottom stays at 1.899 V; junction 0.353 V | max pair 1.750 V |
| 2 | strong gate and bottom clamps one delay after release; charger fed from awake through a pfet with a bleeder | junction 0.552 V, because the delayed release also let the bottom plate go at the start of track | junction 0.377 V |
| 3 | bottom clamp on gate_low and its delayed copy, so only the rising edge is delayed; feed w=1 l=0.5 | all pairs met (1.832 V charger pair); junction 0.274 V | junction 0.286 V, boost 2.557 V against 2.588 V |
| 4 | charger back on awake, with awake pulled down while track and bottom_low are both high | charger pair 1.983 V: the pull-down's own gate edge lifted awake by 45 mV just as the bottom plate dipped | not run |
| 5 | attempt 3 with feed w=2 and a stronger bleeder | pairs met, junction 0.272 V | on-resistance 255, 293, 299 ohm |
| 6 | attempt 5 with the bleeder at l=1 and the charger at w=6 | charger pair 1.855 V, junction 0.268 V | on-resistance 242, 272, 277 ohm |
| 7 | pfet_01v8 on hold as a charge return, gate on release (w=1 l=0.5, w=1 l=1, w=2 l=1) | | pedestal at 1.5 V at tt -5.6, -4.8, -3.2 mV, no change at 0.3 and 0.9 V |
| 8 | attempt 6 with an lvt pfet (w=1 l=1) and a 4.7 fF capacitor from release to hold | pedestal -2.1, -2.2, -1.0 mV | pedestal 1.2, 0.1, 0.7 mV, on-resistance 245, 274, 280 ohm |

Attempt 8 is the design now in cells/sampling_switch.spice. At tt its pedestal in the scratch deck is 0.0, -1.0 and -0.1 mV.

The regular pfet of attempt 7 only forms a channel above about 1 V on hold, because its n-well sits on vdd, so it corrected the top of the range alone. The lvt device starts near 0.6 V, and the capacitor supplies the part of the pedestal that does not depend on the level.

## Result in the macro

The offset bench (nominal run, schematic) was run with the switch before and after attempt 8 and the same buffer.

| figure (schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pedestal at 0.3, 0.9, 1.5 V (mV) | -5.90, -5.80, -7.32 | -1.31, -0.99, -0.39 | -5.03, -5.19, -5.92 | -0.49, -0.76, 0.51 | -6.92, -7.99, -8.80 | -2.55, -2.39, -1.20 |
| held error at 0.3, 0.9, 1.5 V (mV) | -5.83, -5.37, -5.95 | -1.10, -0.59, 0.99 | -4.82, -12.78, -4.15 | -0.20, -9.73, 2.28 | -6.27, -7.50, -7.01 | -1.89, -1.92, 0.58 |

The settle bench at tt gave 54.5 ns and a history of 0.269 mV before, against 54.7 ns and 0.267 mV after, and the supply rejection at ss 9.40 mVpp before against 9.44 mVpp after. The offset bench's decks for seeds 1 to 30 at tt (mismatch on, schematic) were also run one at a time with attempt 8 and the same buffer. The mean and sigma of at_0p3_mv, at_0p9_mv and at_1p5_mv are -0.64 and 2.96, -0.24 and 3.05, 1.41 and 3.49 mV, so the worst of mean plus or minus three sigma is 9.5, 9.4 and 11.9 mV. The pedestal sigma is under 0.2 mV at every level.
