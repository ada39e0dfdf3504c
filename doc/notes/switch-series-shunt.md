# Series-shunt sampling switch

The drawn switch moves the held 0.3 V sample by 1.139, 0.994 and 0.997 mV at tt, ss and ff when the input steps 1.2 V in hold (`signoff sim signoff/isahold.toml offset --corner CORNER --samples 0`, extracted), against the 0.25 mV of the architecture and 0.05 mV on the schematic. Of the 2.06 fF between vin and hold in the extracted switch, 1.84 fF is the device's own diffusion strips, where the hold strip faces a vin strip across each gate (Hold-mode feedthrough of the drawn switch). A series-shunt switch was designed on the schematic to take those strips off hold. It was not drawn, and cells/sampling_switch.spice keeps the single device.

## Design

The switch is split into xsw_in (vin to a middle node, series) and xsw_out (series to hold). Both are on the bootstrapped gate and in the switch's isolated well, so the well selector still serves them and no new well is drawn. In hold a shunt ties series to the well, which xwell_off holds at vss, so the strips that face hold in xsw_out belong to a node that does not move with vin. The intended drawing puts vin on the outer and middle strips of xsw_in, and series on the outer and middle strips of xsw_out with hold on the two strips between them.

The last version (attempt 12 below) is, in the schematic's terms:

| device | type | W / L (um) | terminals (d g s b) | reason |
|---|---|---|---|---|
| xsw_in | nfet_01v8_lvt | 22.5 / 0.15 | vin gate series well | lvt for the on-resistance and so that it turns off after xsw_out |
| xsw_out | nfet_01v8 | 22.5 / 0.15 | series gate hold well | the pedestal grows with this width |
| xsw_shunt | nfet_01v8 | 1 / 0.15 | series discharge_on well well | ties series to the well from the start of the hold edge |
| xsw_shunt_p | pfet_01v8 | 1 / 0.15 | series track well vdd | carries the tie near the top of the range, where the nfet has little gate drive |
| xpedestal | pfet_01v8_lvt | 1.5 / 1 | hold release hold vdd | larger level-dependent return, from 1 / 1 |
| xpedestal_cap | cap_mim_m3_1 | 2.6 by 2.6 | hold release | larger fixed return, from 1.7 by 1.7 |

The two series halves need about four times the gate area of the 12 um device for the same on-resistance, because each must be about twice as wide. The boost falls by about 40 mV at tt (boost_v 2.634 V against 2.674 V), and the pedestal return had to grow, its fixed part by about 2.3 times and its level-dependent part by 1.5 times.

The shunt is driven from discharge_on and track rather than from release, so it is on before the series devices are off. After the series devices turn off, the falling gate pulls series down through their gate capacitance, while the well floats until release. With the shunt on release the series diffusion was left 0.48 V below the well at the hold edge of a 1.6 V sample. A shunt from discharge_on conducts while xsw_out still does, but it moved the pedestal by less than 0.1 mV (attempts 6 and 7), because the well and series stay within about 0.1 V of hold until the switch opens. An nfet gated from vdd barely conducts when series and the well sit near 1.6 V, so the pfet on track completes a transmission gate. The pfet is off in track because track is at vdd, and its n-well on vdd sits above every level of series.

## Attempts

Each row was simulated on the schematic. switch_ron is `signoff sim signoff/sampling_switch.toml switch_ron --corner ss --schematic`. The pedestals are from `signoff sim signoff/isahold.toml offset --corner tt --samples 0 --schematic`. The series figure is the largest forward bias of the series diffusion against the well over the stress run. It comes from rerunning the deck that `signoff sim signoff/isahold.toml stress --corner CORNER --schematic` wrote, with series saved as well, because the stress bench's junction list holds no series node. The present switch gives 200.3 ohm and pedestals of -1.03, -1.02 and -0.84 mV in the same runs.

| attempt | xsw_in / xsw_out (um) | shunt | switch_ron at ss (ohm) | pedestal at 0.3, 0.9, 1.5 V, tt (mV) | series below the well (V) |
|---|---|---|---|---|---|
| 1 | nfet 24 / 24 | nfet 0.42 on release | 231.6 | not run | not run |
| 2 | nfet 28 / 28, and 32 / 32 | as 1 | 207.1, and 188.9 | not run | not run |
| 3 | nfet 30 / 30 | as 1 | 197.4 | -11.26, -13.63, -14.97 | not run |
| 4 | lvt 30 / nfet 30 | as 1 | 169.6 | -10.15, -12.82, -14.21 | not run |
| 5 | lvt 30 / nfet 15 | as 1 | 250.7 | -5.07, -4.93, -4.81 | not run |
| 6 | lvt 22.5 / nfet 22.5 | as 1 | 210.5 | -7.61, -8.79, -9.48 | 0.483 tt, 0.468 ff |
| 7 | as 6 | nfet 0.42 on discharge_on | not run | -7.65, -8.72, -9.40 | 0.292 tt, 0.233 ff |
| 8 | as 6 | nfet 1 on discharge_on | not run | -7.55, -8.56, -9.36 | 0.280 tt |
| 9 | as 6 | nfet 0.42 on release and an nfet 0.42 from the well to series with its gate on hold | not run | -7.66, -8.96, -9.80 | 0.358 tt, 0.324 ff |
| 10 | as 6 | as 8, with the hold-gated nfet at 2 um | not run | -7.77, -9.41, -10.92 | 0.270 tt, 0.306 ss, 0.224 ff, 0.262 at ss_1v89_0c |
| 11 | as 6 | as 8, with the pfet 1 on track | not run | -7.57, -8.60, -9.33 | 0.091 tt, 0.086 ff |
| 12 | as 11, with the pedestal return of the table above | as 11 | 212.2 | -0.68, -1.46, -1.47 | 0.090 tt, 0.089 ss, 0.086 ff, 0.098 at ss_1v89_0c |

In attempt 3 hold fell by 5 mV while the gate was still 1 V above it, and then followed series down until xsw_out opened. The gate's displacement current through the wider devices is drawn from hold as well as from vin. An lvt xsw_in, which holds series on vin a little longer, gained only 1 mV (attempt 4). The pedestal scaled with the width of xsw_out (attempts 4 to 6), so the halves stayed equal at the smallest width that keeps switch_ron near the present switch's.

## Results of attempt 12

Every figure in this table is on the schematic. The commands are `signoff sim signoff/isahold.toml BENCH --corner CORNER --schematic` (offset with `--samples 0`), `signoff sim signoff/sampling_switch.toml switch_ron --corner ss --schematic` and `signoff sim signoff/crossings.toml stress --corner ss_1v89_0c --schematic`. The present switch was run the same way.

| figure | present switch, tt / ss / ff | attempt 12, tt / ss / ff |
|---|---|---|
| switch_ron at ss (ohm) | 200.3 | 212.2 |
| pedestal_0p3_mv, pedestal_0p9_mv, pedestal_1p5_mv (mV) | -1.03, -1.02, -0.84 / -0.01, -0.62, 0.30 / -2.59, -2.80, -2.01 | -0.68, -1.46, -1.47 / 1.04, 0.13, 1.04 / -2.68, -4.35, -3.54 |
| at_0p3_mv, at_0p9_mv, at_1p5_mv (mV) | -0.82, -0.60, 0.52 / 0.29, -0.15, 2.02 / -1.92, -2.32, -0.24 | -0.48, -1.03, -0.11 / 1.36, 0.58, 2.76 / -1.98, -3.87, -1.79 |
| feedthrough_mv (mV) | 0.053 / 0.071 / -0.258 | 0.064 / 0.082 / -0.259 |
| junction_fwd_v (V) | 0.185 / 0.226 / 0.243 | 0.223 / 0.179 / 0.286 |
| max_pair_v (V) | 1.775 / 1.753 / 1.855 | 1.775 / 1.761 / 1.855 |
| strobe_margin_ns (ns) | 0.773 / 1.417 / 0.397 | 0.818 / 1.696 / 0.437 |
| boost_v (V) | 2.674 / 2.578 / 2.789 | 2.634 / 2.550 / 2.728 |
| stress at ss_1v89_0c, junction_fwd_v and max_pair_v (V) | 0.219 and 1.864 | 0.216 and 1.870 |
| aperture_spread_ns at tt (ns) | 0.603 | 0.642 |
| function worst_error_mv at tt (mV) | 1.11 | 2.22 |

On the schematic, switch_ron, switch_junction, switch_stress and the function row hold, and the held errors without mismatch stay within 4 mV. The offset rows with mismatch were not run. The schematic cannot show the feedthrough, which is set by the drawn strips, and no extracted figure exists because the switch was not drawn.

Two findings bear on any version of the switch. At ff the held node droops by about 4 uV/ns (about 9 nA) with the present switch on the schematic. A rerun of the offset deck at ff read hold at 297.958 mV at 720 ns, 297.910 mV at 729.9 ns and 297.653 mV at 798 ns. That droop is the -0.258 mV of feedthrough_mv at ff, just outside the 0.25 mV row whatever the coupling, and the extracted figure at ff (0.997 mV) therefore hides about 0.26 mV more coupling than it shows. The source of the droop was not traced. The series node and the well are also kicked about 50 mV below vss at ff, so xsw_shunt and xsw_shunt_p see 1.937 and 1.939 V from gate and body to series. xwell_off sees 1.939 V from release to the well in the same run, so the present switch has the same excess. max_pair_v covers neither, because it lists only the devices with a terminal on gate, top or pass_gate.

## Result

The series-shunt switch was not kept, for these reasons:

- It was not drawn, so the extracted rows (feedthrough, switch_on_resistance, offset, aperture and the stress rows on the drawn switch) were not run on it.
- The stress bench's junction list has no series node, so switch_junction would not cover the new diffusion until the bench lists it.
- On the schematic at ff, the pedestal at 0.9 V is -4.35 mV against the 3 mV budgeted for it (-2.80 mV with the present switch), because the switch's charge and its return are both larger and move with the corner.
- The droop at ff holds feedthrough_mv at -0.26 mV with either switch.
- The larger gate charge widens aperture_spread_ns at tt from 0.603 to 0.642 ns on the schematic, on a row that is already missed.

A drawn version needs xsw_in and xsw_out as separate devices, because one is lvt and the other is not, so they cannot share one interleaved kit device. Four fingers of 5.625 um each suit the strip order above. The pfet shunt needs a place in the pfet row's n-well on vdd, series needs tracks in c1 and c2, and discharge_on and track need tracks in c1 and c0. The switch well grows, so the switch_wells estimates in cells/isahold.spice and the typed-in well areas and perimeters of the switch_wells bench change with it. The strips that face hold then face series, which falls by the held level at release. Each facing couples about 0.9 fF for a 6 um finger, which adds a level-dependent step to the pedestal, so the return must be retuned on the extracted switch at every corner.
