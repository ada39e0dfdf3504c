# Buffer output bends where the pairs hand over

The static bench (benches/static.spice) sweeps the held node from 0.2 to 1.6 V with the buffer in unity gain into the closed DAC switch and prints the output minus the input, its largest residual from a least-squares line (static_error_mv) and the SFDR of a full-scale 31-in-64 tone through that error alone (static_sfdr_db). The architecture allows 0.2 mV of residual. On the buffer as drawn before the noise work, extracted with the bias from its schematic, a `signoff sim signoff/isahold.toml static --samples 0` run gave 0.63 / 0.71 / 2.02 mV at tt / ss / ff, with 2.07 / 2.51 / 3.83 mV between the lowest and highest error and a tone through the error of 63.6 / 64.0 / 55.4 dB. At tt the error is flat at 0.33 mV up to 0.9 V, where the P pair carries the loop, and rises to 2.4 mV by 1.4 V, where the N pair does. At ff it rises from 0.77 mV at 1.0 V to 4.64 mV at 1.6 V.

## Cause

At tt the step is a mirror error that only the N pair has to correct. In a schematic run at tt the two PMOS cascodes of the summing stage end on very different nodes: xpcl on the mirror node at 0.47 to 0.60 V, xpcr on gp at 0.95 to 1.10 V. Through the cascodes' drain-induced barrier lowering (L = 0.5 um) cpl sits 18 to 19 mV below cp, so the top mirror xml and xmr see drain voltages 18 mV apart and its output is 0.35% (0.2 uA at 59 uA) off its input. Where the N pair carries the loop, it must unbalance by that current, which is 1.3 mV at its input. The mirror carries the fold current and the N pair's current, so the error grows as the N pair takes over.

At ff the summing stage also runs out of room on its PMOS side. gp sits at 1.29 V (the output PMOS needs only 0.6 V at ff, 85 C and 1.89 V), and at 1.6 V the top mirror carries 80 uA with a saturation voltage of 0.34 V, so xpcr is left with 0.14 to 0.26 V against its 0.24 to 0.29 V saturation voltage. The output then moves with common mode by about 6 mV/V over the top 0.3 V.

Over 30 fixed mismatch samples at tt (`--samples 30`, same bench) the residual ranges from 0.08 to 1.61 mV (sigma 0.42 mV) and the tone through it from 56.0 to 88.8 dB, 39.3 dB as mean minus three sigma. The N and P paths' random offsets differ from die to die, so the bend is a mismatch figure as well as a nominal one. The stretch row static_sfdr_mismatch holds it.

## Attempts

Schematic runs of the static bench with the input stage edited in the run folder, largest residual and span of the error in mV:

| attempt | tt | ff |
|---|---|---|
| as drawn | 0.395, 1.30 | 1.03, 1.95 |
| PMOS cascodes 60 / 1.5 (were 20 / 0.5) | 0.297, 0.96 | |
| top mirror of pfet_01v8_lvt, same size, so the mirror node (1.11 V) sits near gp (1.03 V) | 0.118, 0.24 | 1.07, 2.02 |
| lvt mirror with a copy of the floating class-AB pair in the mirror branch, so both cascode drains of that branch sit where gp and gn do | 0.129, 0.24 | 1.14, 2.13 |

The lvt mirror was also drawn (DRC and LVS clean) and run extracted: 0.27 / 0.29 / 2.73 mV at tt / ss / ff, a tone through the error of 74.9 / 72.3 / 52.4 dB against 63.6 / 64.0 / 55.4 dB before. It mends tt and ss and makes ff worse, because at ff the headroom and not the mirror's drain voltages sets the bend, and it raises the mirror's threshold mismatch. It was not kept. A remedy for ff needs room on the PMOS side of the summing stage where the N pair carries: less fold current through the top mirror there, or a mirror with a lower saturation voltage, which works against the noise of the same devices.
