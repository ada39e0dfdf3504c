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

Each table below is one `make crossings` run: signoff sim of signoff/crossings.toml with the startup, gm, stability, stress, settle, psr and hold_cap benches over the five crossings.

Drawn core: the sampling switch, the hold capacitor and the buffer extracted from their layouts (capacitance only), the bias from its schematic. This is what signoff/crossings.toml simulates now.

| bench, figure | limit | ss_1v89_0c | ff_1v71_85c | ss_1v71_85c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| startup, settle_ns | 1000 | 325 | 236 | 332 | 278 | 264 |
| startup, bias_ua |  | 23.3 | 42.3 | 26.1 | 32.3 | 29.7 |
| gm, ugb_spread_pct | 20 | 4.8 | 10.4 | 4.2 | 7.5 | 3.6 |
| gm, ugb_mhz |  | 22.3 | 33.9 | 21.0 | 33.8 | 22.0 |
| stability, buffer_pm_deg | 60 | 81.4 | 72.9 | 81.0 | 72.8 | 80.5 |
| stability, gm_loop_pm_deg | 45 | 58.0 | 55.1 | 58.4 | 56.2 | 56.4 |
| stability, bias_loop_margin_db | 3 | 5.53 | 4.95 | 5.29 | 5.09 | 5.28 |
| stress, max_pair_v | 1.89 | 1.859 | 1.684 | 1.700 | 1.696 | 1.843 |
| stress, junction_fwd_v | 0.3 | 0.257 | 0.191 | 0.181 | 0.263 | 0.235 |
| stress, sleep_pair_v |  | 1.807 | 1.628 | 1.642 | 1.661 | 1.755 |
| settle, settle_ns | 80 | 40.4 | 50.8 | 65.8 | 54.0 | 37.7 |
| settle, history_mv | 0.5 | 0.288 | 0.210 | 0.285 | 0.137 | 0.197 |
| settle, array_gap_mv | 0.5 | 0.001 | 0.004 | 0.020 | 0.017 | 0.004 |
| psr, held_ripple_mvpp | 10 | 2.91 | 5.77 | 3.88 | 5.70 | 2.88 |
| hold_cap, hold_pf | 1.7 to 2.6 | 2.40 | 1.89 | 2.40 | 1.89 | 2.40 |

Every figure is within its limit. The tightest are the settling time at ss, 1.71 V and 85 C (65.8 ns against 80 ns), the largest pair voltage at ss, 1.89 V and 0 C (1.859 V against 1.89 V), the junction forward bias at ss with low resistors and capacitors (0.263 V against 0.3 V) and the held ripple at ff, 1.71 V and 85 C (5.77 mVpp against 10 mVpp).

Schematic: the same circuits with every block from its schematic (the buffer without the wire estimates it carried before it was drawn), from the `make crossings` run made just before signoff/crossings.toml moved to the drawn core.

| bench, figure | limit | ss_1v89_0c | ff_1v71_85c | ss_1v71_85c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| startup, settle_ns | 1000 | 312 | 231 | 337 | 284 | 263 |
| startup, bias_ua |  | 23.3 | 42.3 | 26.1 | 32.3 | 29.7 |
| gm, ugb_spread_pct | 20 | 4.8 | 9.6 | 4.6 | 6.1 | 4.2 |
| gm, ugb_mhz |  | 24.0 | 36.2 | 22.6 | 36.8 | 23.2 |
| stability, buffer_pm_deg | 60 | 82.5 | 73.5 | 82.4 | 74.6 | 81.3 |
| stability, gm_loop_pm_deg | 45 | 56.2 | 52.6 | 57.4 | 53.4 | 55.0 |
| stability, bias_loop_margin_db | 3 | 5.54 | 4.95 | 5.29 | 5.09 | 5.28 |
| stress, max_pair_v | 1.89 | 1.864 | 1.752 | 1.748 | 1.754 | 1.885 |
| stress, junction_fwd_v | 0.3 | 0.219 | 0.237 | 0.244 | 0.214 | 0.293 |
| stress, sleep_pair_v |  | 1.812 | 1.752 | 1.740 | 1.743 | 1.783 |
| settle, settle_ns | 80 | 54.3 | 52.0 | 65.9 | 48.4 | 28.9 |
| settle, history_mv | 0.5 | 0.232 | 0.071 | 0.082 | 0.179 | 0.224 |
| settle, array_gap_mv | 0.5 | 0.004 | 0.002 | 0.023 | 0.011 | 0.006 |
| psr, held_ripple_mvpp | 10 | 2.60 | 4.34 | 3.10 | 5.23 | 2.54 |
| hold_cap, hold_pf | 1.7 to 2.6 | 2.30 | 1.79 | 2.30 | 1.79 | 2.30 |

The schematic is tighter than the drawn switch at ff with high resistors and capacitors: 1.885 V across a pair against 1.89 V, and 0.293 V of junction forward bias against 0.3 V. The drawn switch's wiring adds capacitance to the gate, which takes some of the boost: 2.72 V on the drawn switch there against 2.81 V on the schematic. The project rows judge the drawn core.

## Crossings that failed

The first build missed rows at two crossings. Both were mended and each is kept as a project row.

| crossing | what failed in the first build | cause and fix | row now |
|---|---|---|---|
| ss_1v89_0c | the bias current rang at about 20 MHz and never settled, so start-up, settling, the DAC-history case and the held value at ready all missed | the start-up pull-down could not sink the pull-up at 1.89 V and 0 C and left the start-up on; it is now ratioed to the bias current | bias_startup_supply in signoff/isahold.toml: the startup bench at 1.71 and 1.89 V and at 0 and 85 C at every corner |
| ff_rc_high | 10.44 mVpp of held ripple against 10 mVpp | the PMOS-side Miller capacitor fed vdd into gp; both capacitors now go to the NMOS cascode source | supply_rejection_rc_high in signoff/crossings.toml |
| ff_rc_high | 0.319 V of junction forward bias at the first hold edge after wake, against 0.3 V, seen after the stress bench began from the state that sleep leaves | the starter cascode's well lagged pass_gate at the hold edge; xstart_cas went from 1 to 2 um | switch_junction_rc_high in signoff/crossings.toml, and switch_stress_rc_high for the largest pair, which is closest to its limit there on the schematic |

The rows of signoff/crossings.toml run in CI at ff_rc_high only, on the drawn core. The rows on the supply and temperature corners (bias_startup_supply, settling_supply, buffer_stability_supply, gm_loop_stability_supply and bias_loop_margin) are in signoff/isahold.toml and use signoff's `at` at tt, ss and ff. A passives corner cannot be reached through signoff's `at`, which sets only supply, temperature and deck parameters, so that configuration carries the crossings as corners of its own.
