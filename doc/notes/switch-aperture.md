# Sampling instant moves with the input level

The aperture bench (benches/aperture.spice) passes 0.2, 0.55, 0.9, 1.25 and 1.6 V by rising and falling 5 mV/ns ramps at the hold edge and holds the same levels still. The effective sampling instant at each level and direction is the held value minus the still held value over the slope, taken against the falling clock edge at the macro, so it holds the switch's turn-off and the tracking lag together. With the switch as first drawn, the extracted core gave a spread of 0.689 ns at tt (row aperture_spread, at most 0.1 ns).

## Cause

Two parts add up to that spread.

The switch opens later at low levels. xdis (W = 0.42 um, L = 1 um, gate on discharge_on) is always in triode, so its current follows the discharge node, and the cascode xdis_cas pulls that node down with the gate once the gate is below about 1.2 V. At 0.2 V the gate therefore falls at about half the rate it has at 0.9 and 1.6 V near turn-off. A scratch transient of the extracted switch alone (hold_cap, 0.3 pF for the buffer input and the core's 2 um wiring capacitor on hold, clock through a kit buf_2, the bench's source and measurement) gave a spread of 0.236, 0.205 and 0.745 ns at tt, ss and ff, with 0.2 V the latest at every corner. The tracking lag adds to it. The boost is 1.08 V at 0.2 V against 0.98 V at 1.6 V at tt, because the threshold-drop charger still conducts in track at low levels, so the on-resistance and the lag are smaller there.

The buffer adds a step between 0.9 and 1.25 V. On a 5 mV/ns ramp the buffer output lags hold by 23 mV at 0.55 V at tt (about 4.6 ns). After the hold edge the output catches up, the P pair's common source moves with it, and the pair's gate charge (xp2 and its partner are 32 um by 2 um on hold) pushes hold by about 7% of the lag, 1.7 mV more than for the still level. At 1.25 V, where the N pair carries the loop, the same comparison gives -0.14 mV. This is a delay of about 0.5 ns at the levels that the P pair carries and none above them, and it is the larger part of the core's spread. It is set by the buffer's bandwidth in track and the P pair's gate area, not by the switch.

## Attempts

Switch-alone figures are from the scratch transient above, with the extracted netlist edited; core figures are from the aperture bench on the drawn and extracted core.

| attempt | change | spread, switch alone, tt / ss / ff (ns) | result |
|---|---|---|---|
| 0 | switch as first drawn | 0.236 / 0.205 / 0.745 | core 0.689 ns at tt |
| 1 | xdis as a switch (W = 1 um) in series with a source mirrored from cascode_mid, W = 10 um, L = 1 um | 0.124 / 0.196 / 0.125 | |
| 2 | the mirrored source at W = 8 um and L = 1, 0.8 or 0.5 um | 0.151, 0.140, 0.127 at tt; 0.119 at ff for L = 0.5 um | |
| 3 | attempt 2 at L = 0.5 um with the charger's gate held 0.8 V below charge_supply in track by an ideal source | 0.100 at tt, 0.232 at ss | not kept, ss worse |
| 4 | L = 0.5 um drawn, xdis W = 3 um, L = 1 um so the row keeps its spacing | | core 0.674 / 0.651 / 0.748 ns; junction_fwd_v 0.321 V at ff, missed |
| 5 | L = 1 um, drawn | 0.151 at tt | junction_fwd_v 0.283 / 0.295 / 0.268 V |
| 6 | attempt 5 with xtie at 4 um, or xpass_off at 1.8 or 1.5 um | | junction at ss 0.288, 0.240, 0.267 V; boost at ss down by 9 mV at 1.5 um |
| 7 | attempt 5 with xpass_off at 1.5 um, drawn | 0.227 / 0.287 / 0.278 | core 0.686 / 0.664 / 0.754 ns; junction_fwd_v 0.257 / 0.268 / 0.246 V, 0.254 V at ff with high resistors and capacitors |
| 8 | attempt 7 with the charger's gate held 0.8 V below charge_supply in track by an ideal source | 0.158 / 0.330 / 0.134 | not built, ss worse |
| 9 | attempt 7 with the boost units at 21 um square instead of 17.5 um, drawn | 0.141 / 0.199 / 0.176 | core 0.669 / 0.620 / 0.733 ns; junction_fwd_v 0.273 / 0.279 / 0.258 V, 0.266 V at ff with high resistors and capacitors; on-resistance at ss 252 ohm |

In attempt 4 the junction that failed was the bottom-plate well against the gate diffusion of xtie, at the first hold edge after the wake that follows the sleep entered mid-track. The mirrored source keeps its current while the gate falls through the last volt, where the old triode device slowed down, so the gate outran the bottom plate. xpass_off at 1.5 um (attempt 7) cost 12 ohm of on-resistance at ss (288 ohm against 300), and its larger n-well on top, with the lower boost, widened the on-resistance's spread over the range from 31 to 41 ohm at tt. Attempt 9, with the larger boost capacitor, raises the boost, so the parasitic capacitance on gate and top takes a smaller share of it, and it adds 650 um2 to the switch (4951 um2).

Attempt 9 was not kept. A `signoff sim signoff/crossings.toml stress` run of it at the five crossings gave 0.341 V of junction forward bias at ss, 1.89 V and 0 C against the 0.3 V of switch_junction (0.215 to 0.275 V at the other four, 1.862 V at most across a pair), where the switch as first drawn gives 0.257 V. There the mirrored discharge current is at its largest against the bottom plate's pull-down, so the gate again outruns the bottom plate. cells/sampling_switch.spice keeps the switch as first drawn, with the triode discharge, and the aperture bench and its row stand on that switch.

## Result

Attempt 9 against the switch as first drawn. The core figures of the first switch at ss and ff come from the tt run's deck of the aperture bench with the kit's ss and ff models, supply and temperature put in, on the same extracted netlists.

| figure (extracted) | tt | ss | ff |
|---|---|---|---|
| aperture_spread_ns, switch alone, before | 0.236 | 0.205 | 0.745 |
| aperture_spread_ns, switch alone, attempt 9 | 0.141 | 0.199 | 0.176 |
| aperture_spread_ns, core, before | 0.689 | 0.625 | 1.123 |
| aperture_spread_ns, core, attempt 9 | 0.669 | 0.620 | 0.733 |
| junction_fwd_v (V), attempt 9 | 0.273 | 0.279 | 0.258 |
| switch_on_resistance at 0.2, 0.9, 1.6 V (ohm), attempt 9 | 141, 155, 162 | 169, 229, 252 | 117, 137, 141 |

The level-independent discharge removes the slow fall at low levels, which was worst at ff (0.745 to 0.176 ns for the switch alone). At ss the tracking lag sets the switch's part, with 0.2 V the latest level at every corner: the on-resistance moves by 83 ohm over the range at ss, because the charger still tops up the boost at low levels. The core's spread hardly moves at tt and ss, because the buffer's step of about 0.5 ns is unchanged. The model bench at tt gave a transistor tone (15 cycles in 32 samples) of 49.1 dB SFDR on attempt 9 and 48.9 dB on attempt 7, against 49.2 dB before.

The row stays missed until the buffer's output follows hold more closely in track, or its P pair carries less gate charge on hold. A larger hold capacitor would shrink the step in proportion and add to the tracking time constant. After that, the boost must be made flat over the range. Keeping the threshold-drop charger from topping up the boost capacitor in track at low levels (attempt 8) helps at tt and ff, but at ss the boost still falls with the level through the parasitic capacitance on gate and top. A real version must also keep charge_supply within 0.3 V of the bottom plate and within 1.89 V of top.
