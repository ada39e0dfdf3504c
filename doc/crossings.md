# Crossings of the ranges

The locked corners pair slow transistors with low supply and cold, and fast transistors with high supply and hot. The supply range (1.71 to 1.89 V), the temperature range (0 to 85 C) and the passives' corners allow other combinations, and each block's shortest bench is run once at five of them with `make crossings`. The corners are defined in signoff/crossings.toml.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_1v89_0c | ss | 1.89 V | 0 C | high |
| ff_1v71_85c | ff | 1.71 V | 85 C | low |
| ss_1v71_85c | ss | 1.71 V | 85 C | high |
| ss_rc_low | ss | 1.71 V | 0 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

## Results

Every figure below is a schematic simulation from one `make crossings` run (signoff sim of signoff/crossings.toml over the five crossings). The hold capacitor bench runs its schematic here. No figure at a crossing comes from an extracted layout.

| bench, figure | limit | ss_1v89_0c | ff_1v71_85c | ss_1v71_85c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| startup, settle_ns | 1000 | 312 | 230 | 337 | 284 | 263 |
| startup, bias_ua | | 23.3 | 42.3 | 26.1 | 32.3 | 29.7 |
| gm, ugb_spread_pct | 20 | 4.9 | 10.0 | 4.7 | 6.1 | 4.2 |
| gm, ugb_mhz | | 23.9 | 36.1 | 22.5 | 36.8 | 23.2 |
| stability, buffer_pm_deg | 60 | 82.3 | 73.4 | 82.2 | 74.4 | 81.2 |
| stability, gm_loop_pm_deg | 45 | 56.2 | 52.6 | 57.4 | 53.4 | 55.0 |
| stress, max_pair_v | 1.89 | 1.864 | 1.744 | 1.741 | 1.743 | 1.853 |
| stress, junction_fwd_v | 0.3 | 0.268 | 0.217 | 0.225 | 0.265 | 0.260 |
| settle, settle_ns | 80 | 53.3 | 52.0 | 65.8 | 48.0 | 30.0 |
| settle, history_mv | 0.5 | 0.226 | 0.096 | 0.080 | 0.188 | 0.230 |
| settle, array_gap_mv | 0.5 | 0.004 | 0.002 | 0.023 | 0.011 | 0.006 |
| psr, held_ripple_mvpp | 10 | 2.34 | 4.21 | 2.82 | 5.01 | 2.29 |
| hold_cap, hold_pf | 1.7 to 2.6 | 2.30 | 1.79 | 2.30 | 1.79 | 2.30 |

Every figure is within its limit. The tightest are the settling time at ss, 1.71 V and 85 C (65.8 ns against 80 ns, so extraction must add less than about 14 ns there), the largest pair voltage at ss, 1.89 V and 0 C (1.864 V against 1.89 V) and the junction forward bias at ss, 1.89 V and 0 C (0.268 V against 0.3 V).

## Crossings that failed

The first build missed rows at two crossings. Both were mended and each is kept as a project row.

| crossing | what failed in the first build | cause and fix | row now |
|---|---|---|---|
| ss_1v89_0c | the bias current rang at about 20 MHz and never settled, so start-up, settling, the DAC-history case and the held value at ready all missed | the start-up pull-down could not sink the pull-up at 1.89 V and 0 C and left the start-up on; it is now ratioed to the bias current | bias_startup_supply in signoff/isahold.toml: the startup bench at 1.71 and 1.89 V and at 0 and 85 C at every corner |
| ff_rc_high | 10.44 mVpp of held ripple against 10 mVpp | the PMOS-side Miller capacitor fed vdd into gp; both capacitors now go to the NMOS cascode source | supply_rejection_rc_high in signoff/crossings.toml |
| ff_rc_high | 0.319 V of junction forward bias at the first hold edge after wake, against 0.3 V, seen after the stress bench began from the state that sleep leaves | the starter cascode's well lagged pass_gate at the hold edge; xstart_cas went from 1 to 2 um | switch_junction_rc_high in signoff/crossings.toml |

The rows of signoff/crossings.toml run in CI at ff_rc_high only, on the schematic. A passives corner cannot be reached through signoff's `at`, which sets only supply, temperature and deck parameters, so that configuration carries the crossings as corners of its own.
