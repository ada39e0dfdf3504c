# gm/ID and delay tables

Every size in the schematics is read from tables that scripts/gmid.py builds from ngspice sweeps of the kit's own models. The script runs one ngspice process for each corner of the specification (name, process, supply and temperature are read from signoff/isahold.limits.toml), with at most three at once. Each run contains the device sweep and the cell transients, and its deck, log and raw output are kept in build/gmid/CORNER/.

    python3 scripts/gmid.py [--corners tt ss ff] [--jobs 3]

## Devices

The devices are nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at L = 0.15, 0.35, 0.5, 1 and 2 um. Each is a single finger of W = 10 um, which lies inside the widest model bin (7 um and up). The drain sits at vdd/2 and the source and body at the rail (vsb = 0), while the gate is swept from rail to rail in 5 mV steps. The NMOS sources are on vss and the PMOS sources on vdd, so one gate source serves both. Id, gm, gds and cgg are the model's own operating-point values, and fT is gm/(2 pi cgg).

Each table row is interpolated at a gm/ID from 2 to 30 /V in steps of 0.5 /V. The branch used runs from strong inversion down in vgs for as long as gm/ID keeps rising.

| column of gmid.csv | unit | meaning |
|---|---|---|
| device | | kit device name without the sky130_fd_pr__ prefix |
| corner | | corner name |
| l_um | um | drawn length |
| gm_id | 1/V | index of the row |
| vgs | V | gate-source voltage magnitude |
| id_w_ua_um | uA/um | drain current per um of width |
| ft_ghz | GHz | transit frequency |
| gm_gds | | intrinsic gain |

pfet_01v8_lvt has no model bin below L = 0.35 um, so it has no rows at 0.15 um. The pfet_01v8 model has a bump in moderate inversion where gm/ID falls again by several percent as vgs falls. Its table stops at the bump rather than jump to the weak-inversion branch, so rows above about 15 /V are missing at L = 0.15 um, and above 19 /V at 2 um at ss.

Rows at gm/ID = 10 /V and L = 0.5 um:

| device | corner | vgs (V) | ID/W (uA/um) | fT (GHz) | gm/gds |
|---|---|---|---|---|---|
| nfet_01v8 | tt | 0.80 | 9.3 | 5.5 | 100 |
| pfet_01v8 | tt | 1.14 | 2.3 | 1.4 | 114 |
| nfet_01v8_lvt | tt | 0.69 | 10.0 | 6.2 | 72 |
| nfet_01v8_lvt | ss | 0.73 | 11.0 | 6.7 | 71 |
| nfet_01v8_lvt | ff | 0.62 | 8.2 | 5.2 | 75 |
| pfet_01v8_lvt | tt | 0.55 | 1.6 | 1.4 | 25 |
| pfet_01v8_lvt | ss | 0.72 | 2.1 | 1.8 | 25 |
| pfet_01v8_lvt | ff | 0.32 | 1.0 | 0.9 | 24 |

## Cells

The kit cells on the clock and control paths (sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_2) are driven by a source with 100 ps edges, as in the benches, and loaded by 5, 20, 50, 100 and 200 fF. Delay is taken from the input's 50% point to the output's, and slew from 10% to 90% of vdd. Rise and fall name the output edge.

| column of delay.csv | unit | meaning |
|---|---|---|
| cell | | kit cell name |
| corner | | corner name |
| load_ff | fF | load capacitance |
| rise_ps, fall_ps | ps | propagation delay to a rising or falling output |
| rise_slew_ps, fall_slew_ps | ps | output transition, 10% to 90% |

Delays into 20 fF:

| cell | corner | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) |
|---|---|---|---|---|---|
| buf_2 | tt | 147 | 150 | 166 | 82 |
| buf_2 | ss | 199 | 203 | 225 | 100 |
| buf_2 | ff | 125 | 120 | 146 | 73 |
| inv_2 | tt | 112 | 61 | 164 | 70 |
| inv_2 | ss | 151 | 71 | 221 | 79 |
| inv_2 | ff | 96 | 52 | 146 | 66 |

A sweep file that is missing, empty, short of a column or holds text where a number belongs stops the script with an error, as does a device whose current, gds or cgg is zero anywhere in the sweep.
