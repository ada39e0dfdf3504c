# Sampling switch

The sampling switch (cells/sampling_switch.spice) is a bootstrapped nfet_01v8 of W = 9 um, L = 0.15 um in an isolated p-well inside a deep n-well on vdd. A 1 pF boost capacitor of two cap_mim_m3_1 units is charged in hold by a threshold-drop charger to about 0.7 vdd and is placed between the input and the switch gate in track. The gate rises at 0.5 to 0.7 V/ns at tt, so after a rising input step the switch turns on as a follower. The p-well follows the lower of vin and hold in track and is pulled to vss in hold once the gate is below about 0.5 V. The hold capacitor (cells/hold_cap.spice) is four 0.5 pF units with the capm plate (c0) on hold.

## Ports

| port | direction | function |
|---|---|---|
| vin | analog in | input, 0.2 to 1.6 V |
| hold | analog out | hold node, loaded by hold_cap and the buffer input |
| clk | in | high for track, the falling edge is the hold edge |
| bias_en | in | high when the macro is enabled |
| strobe | out | high once the sampling gate is off, low from the rising clk edge |
| vdd, vss | supply | 1.71 to 1.89 V |

## Nets

| net | function |
|---|---|
| gate | switch gate, reaches vin plus the boost in track |
| top, bottom | boost capacitor plates, bottom follows vin in track |
| pass_gate | gate of xpass, on bottom in track and on top in hold |
| well | isolated p-well of the switch |
| discharge | source of the gate-discharge cascode |
| start_stack | source of the starter cascode |
| gate_sense | gate clamped below vdd, read by the logic |

Every NMOS with a terminal on gate, top or pass_gate sits in an isolated p-well. The wells are tied to well (switch, well selector), bottom (xin, xtie, xpass_on, xcharge), discharge (xdis_cas, xsense) and start_stack (xstart_cas). The PMOS devices xpass and xpass_off sit in an n-well tied to top. The devices in the substrate (xdis, xdis_low, xstart_on, xwell_off, xbottom_off) never see a boosted voltage.

## Track

The rising clk edge (gated by bias_en) asserts start while the gate is still low. xstart_on pulls pass_gate to vss through the cascode xstart_cas, xpass conducts, and the gate starts to rise from top. The gate-discharge path is held for two dlygate4sd3 delays after track begins, so the kick on pass_gate does not pull the gate below vss. Once the gate rises, xin connects bottom to vin, xpass_on holds pass_gate on bottom and the gate settles at vin plus the boost. The gate rise is set by xpass (pfet_01v8_lvt, W = 0.7 um, L = 0.35 um), which charges the gate node as a current source.

In track the well is pulled towards hold by xpair_hold (gate on bottom, which equals vin in track) and towards vin by the series pair xpair_in and xpair_in_on. The pair turns off when vin and hold are nearly equal, so the weak xweak (L = 2 um, gate on the boosted gate) keeps the well on vin during a slow fall.

## Hold edge

The falling clk edge turns on xdis, which discharges the gate through the cascode xdis_cas. xdis is long (L = 1 um), so the gate falls slowly enough for xpass_off to pull pass_gate up to top. pass_gate then turns xpass off and turns on xtie, which drags bottom down with the gate. Because bottom follows the gate, no device between top and the gate sees more than the boost plus a few hundred mV. When gate_sense falls below the nor3 threshold (near 0.5 V), release rises. It turns on xdis_low, pulls the well to vss through xwell_off and raises strobe, so the DAC switch closes only after the sampling switch is off.

## Sleep and wake

While bias_en is low, track is held low, the gate and the well sit at vss and strobe stays high. start stays asserted, so xpass connects top to the discharged gate and the boost capacitor is emptied. The charger's drain and gate are both on awake, so the charger is off and leaks top towards vss instead of towards vdd. After wake the charger refills top in the first hold phase. The charger current then comes from the awake inverter, which limits the rush that would otherwise lift bottom through the 1 pF capacitor.

## Review cases

| failing case | fix | shown by |
|---|---|---|
| the DAC switch closes while the sampling switch still conducts, so the previous DAC sample kicks hold through the buffer input | strobe rises only after gate_sense shows the gate below about 0.5 V | strobe_margin_ns above 0 at every corner |
| the well pair turns off while vin and hold fall together, so the well is stranded above both | xweak keeps the well on vin while the gate is boosted | junction_fwd_v over the falling 2.5 MHz tone |
| a threshold-drop charger leaks the boost capacitor to vdd in sleep, so the first boost after wake reaches vin + vdd | the capacitor is emptied through xpass while bias_en is low and the charger leaks towards vss, then top is refilled in the first hold phase | first_boost_v no higher than boost_v, starting from top at vdd |

## Results

The stress bench (benches/stress.spice) runs the switch with hold_cap, 0.3 pF for the estimated buffer input and a kit inv_2 on strobe. The input passes 200 ohm with 100 ps edges, and clk and bias_en pass kit buf_2 cells. The run starts in sleep with the boost capacitor at vdd (set by .ic), wakes at 400 ns into three samples at 1.6 V, alternates 0.2 and 1.6 V with the steps in mid-hold, and ends with a 2.5 MHz full-scale tone that falls from 1.4 to 0.4 V within one track phase. It takes 45 s of CPU time.

max_pair_v covers every terminal pair of every device with a terminal on gate, top or pass_gate, and the boost capacitor. junction_fwd_v covers the n+ diffusions of those devices against their wells, the p+ diffusions against the n-well on top, the wells against the deep n-well and the substrate diffusions of xwell_off, xbottom_off, xdis and xstart_on. strobe_margin_ns is the time from the gate crossing hold + 0.3 V to strobe crossing vdd/2, the smaller of a 1.6 V and a 0.2 V sample.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| max_pair_v (V) | 1.837 | 1.750 | 1.928 |
| gate_hold_v (V) | 1.363 | 1.259 | 1.443 |
| gate_body_v (V) | 1.686 | 1.590 | 1.770 |
| junction_fwd_v (V) | 0.273 | 0.232 | 0.347 |
| boost_v (V) | 2.695 | 2.588 | 2.822 |
| first_boost_v (V) | 2.695 | 2.588 | 2.821 |
| strobe_margin_ns (ns) | 0.49 | 1.02 | 0.19 |

At ff with vdd at 1.71 V the same bench gives max_pair_v = 1.744 V, junction_fwd_v = 0.333 V and gate_body_v = 1.639 V.

The figures below come from a scratch transient of the cell with the same load and drivers, at DC inputs of 0.3, 0.9 and 1.5 V for two samples each, followed by sleep. That deck is not part of the project. Acquisition is the time from the rising clk edge until hold stays within 0.1 mV of vin after a full-scale step in the stress run.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| top plate before track (V) | 1.24 | 1.07 | 1.42 |
| gate above vin in track (V) | 1.09 | 0.98 | 1.19 |
| on-resistance at 0.3, 0.9, 1.5 V (ohm) | 156, 159, 161 | 226, 257, 262 | 134, 138, 139 |
| gate rise, 10 to 90% (V/ns) | 0.54 to 0.72 | 0.26 to 0.38 | 0.97 to 1.14 |
| acquisition to 0.1 mV (ns) | 13.7 | 22.3 | 10.8 |
| pedestal at 0.3, 0.9, 1.5 V (mV) | -3.8, -5.4, -6.8 | -2.7, -4.1, -5.4 | -6.0, -7.3, -8.8 |
| supply current in track and hold (uA) | 1.7 | 1.6 | 2.3 |
| supply current in sleep (nA) | 0.1 | 316 | 0.7 |

The sleep current at ss comes from the two dlygate4sd3 cells, which draw about 160 nA each at 0 C in ngspice.

## Open items

- max_pair_v misses the 1.89 V limit at ff by 38 mV. Every pair above 1.89 V has one terminal at vdd (the gates of xdis_cas, xsense and xstart_cas, or awake on the charger) and a node that is kicked up to 38 mV below vss for a fraction of a nanosecond at wake, at the start of track or by an input step in hold. Apart from the leaked boost capacitor at the start of the run, which holds exactly vdd, pairs between two signal nodes stay below 1.78 V at ff.
- junction_fwd_v reaches 0.35 V at ff, at the hold edge of a 1.6 V sample. start_stack sits at vdd minus a threshold in track, and pass_gate follows top down to about 1 V once release pulls bottom to vss.
- The gate rises at 1 to 1.1 V/ns at ff, twice the intended rate. gate_hold_v stays below the 1.5 V budget.
- The pedestal exceeds the 3 mV budget and depends on the level by about 2.5 mV/V. The well's fall to vss through the hold-side diffusion and the gate overlap both add to it.
- The p-well junctions are carried as estimated capacitance to vdd, not as kit diodes, so a forward-biased well shows in junction_fwd_v but draws no current.
