# Sampling switch

The sampling switch (cells/sampling_switch.spice) is a bootstrapped nfet_01v8 of W = 12 um, L = 0.15 um in two fingers, in an isolated p-well inside a deep n-well on vdd. A 1.25 pF boost capacitor of two cap_mim_m3_1 units is charged in hold by a threshold-drop charger to about 0.7 vdd and is placed between the input and the switch gate in track. The gate rises at 0.4 to 1.4 V/ns over the corners, so after a rising input step the switch turns on as a follower. The p-well follows the lower of vin and hold in track and is pulled to vss in hold once the gate is below about 0.5 V. The cascodes that protect the discharge and start devices have their gates on a bias below vdd, and a small lvt pfet and capacitor return the switch's charge to hold at the end of the hold edge. The hold capacitor (cells/hold_cap.spice) is four 0.5 pF units with the capm plate (c0) on hold.

## Ports

| port | direction | function |
|---|---|---|
| vin | analog in | input, 0.2 to 1.6 V |
| hold | analog out | hold node, loaded by hold_cap and the buffer input |
| clk | in | high for track, the falling edge is the hold edge |
| bias_en | in | high when the macro is enabled |
| strobe | out | high once the sampling gate is off, low from the rising clk edge |
| well, bottom, discharge, start_stack | analog | the four isolated p-wells, loaded at the level above by their junctions to the deep n-well |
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
| gate_sense | gate clamped below the cascode bias, read by the logic |
| cascode_gate | gate of xdis_cas, xsense and xstart_cas, 55 mV (ss) to 135 mV (ff) below vdd |
| charge_supply | drain and gate of the charger, 20 mV (ss) to 45 mV (ff) below vdd while awake |

Every NMOS with a terminal on gate, top or pass_gate sits in an isolated p-well. The wells are tied to well (switch, well selector), bottom (xin, xtie, xpass_on, xcharge), discharge (xdis_cas, xsense) and start_stack (xstart_cas). The PMOS devices xpass and xpass_off sit in an n-well tied to top. The devices in the substrate (xdis, xdis_low, xdis_clamp, xstart_on, xwell_off, xbottom_off and the two bleeders) never see a boosted voltage. xpedestal sits in an n-well on vdd with both diffusions on hold.

## Track

The rising clk edge (gated by bias_en) asserts start while the gate is still low. xstart_on pulls pass_gate to vss through the cascode xstart_cas, xpass conducts, and the gate starts to rise from top. The gate-discharge path is held for two dlygate4sd3 delays after track begins, so the kick on pass_gate does not pull the gate below vss by more than about 25 mV. Once the gate rises, xin connects bottom to vin, xpass_on holds pass_gate on bottom and the gate settles at vin plus the boost. The gate rise is set by xpass (pfet_01v8_lvt, W = 0.7 um, L = 0.35 um), which charges the gate node as a current source.

In track the well is pulled towards hold by xpair_hold (gate on bottom, which equals vin in track) and towards vin by the series pair xpair_in and xpair_in_on. The pair turns off when vin and hold are nearly equal, so the weak xweak (L = 2 um, gate on the boosted gate) keeps the well on vin during a slow fall.

Release falls together with the discharge path, while the gate is still low. The falling edge pulls up to about 7 mV off hold through xpedestal and xpedestal_cap before the switch conducts, and the switch restores it as the gate rises. The acquisition figures below include this step.

## Hold edge

The falling clk edge turns on xdis, which discharges the gate through the cascode xdis_cas. xdis is long (L = 1 um), so the gate falls slowly enough for xpass_off to pull pass_gate up to top. pass_gate then turns xpass off and turns on xtie, which drags bottom down with the gate. Because bottom follows the gate, no device between top and the gate sees more than the boost plus a few hundred mV. When gate_sense falls below the nor3 threshold (near 0.5 V), release rises. It turns on the weak xdis_low, pulls the well to vss through xwell_off and raises strobe, so the DAC switch closes only after the sampling switch is off.

The strong clamps on the gate (xdis_clamp, driven by settled) and on the bottom plate (xbottom_off, driven by bottom_low) follow one dlygate4sd3 after gate_low. The last 0.5 V of the gate and the bottom plate is therefore a ramp of about 1 ns, which start_stack can follow through xstart_cas. Both clamps fall with gate_low or release at the start of track as before.

The rising release edge also returns charge to hold. xpedestal_cap (about 4.7 fF) returns a fixed charge of about 8 fC, and xpedestal (pfet_01v8_lvt, W = 1 um, L = 1 um) returns its channel charge, which is zero below about 0.6 V on hold and grows with the level above it. Together they cancel the channel charge and gate overlap of the switch and the charge coupled by the well's fall through the hold-side diffusion (about 2.5 mV/V at tt).

## Cascode and charger supplies

Several nodes are pulled 14 to 38 mV below vss for a fraction of a nanosecond: start_stack and pass_gate at wake, the gate, gate_sense and discharge at the start of track, and the bottom plate while it returns the gate current through xbottom_off. With vdd at 1.89 V, any gate held at vdd would then see more than 1.89 V to such a node. cascode_gate is held below vdd by xcascode_up (pfet, L = 8 um) and two diode-connected nfets (L = 8 um), which draw 0.16 to 0.5 uA in every mode, sleep included. xcascode_decap (about 0.2 pF to vdd) keeps the kicks through the cascode gates off the bias.

The charger draws about 0.5 pC in each hold phase and cannot share that bias. Its drain and gate are fed from charge_on through xcharge_feed (pfet, about 2 kohm), and the two-diode bleeder xcharge_bleed holds charge_supply below vdd. The bleeder draws 1.3 to 4.8 uA while awake and nothing in sleep, because charge_on is then at vss. The feed slows the refill of the top plate, so the charger is 6 um wide.

## Sleep and wake

While bias_en is low, track is held low, the gate and the well sit at vss and strobe stays high. start stays asserted, so xpass connects top to the discharged gate and the boost capacitor is emptied. The charger's drain and gate are held at vss by xcharge_clamp, so the charger is off and leaks top towards vss instead of towards vdd. After wake the charger refills top in the first hold phase. The charger current then comes through the nand output (charge_on) and xcharge_feed, which limit the rush that would otherwise lift bottom through the 1.25 pF capacitor.

Sleep acts on the switch only through the gate-low interlock, as a hold edge does. start and the bottom-plate clamp take sleep together with gate_low (two o21a cells), and charge_on is a nand of sleep and gate_low. A sleep that begins in the middle of a track phase therefore first discharges the gate, then clamps the bottom plate, and only then lets charge_supply fall.

## Wells

The four isolated p-wells share one deep n-well on vdd. Magic's sky130 rules extract no p-well to deep n-well diode, so the extracted switch carries no junction for them. Each well is therefore a port, and the level above (switch_wells in cells/isahold.spice) loads it with a cap_mim_m3_1 sized to the kit's pw2dn diode at the drawn well's area and perimeter and 0.9 V of reverse bias. The switch_wells bench compares each estimate with that diode at every corner (row switch_well_estimates, at most 20%). The estimates carry the junctions' charge but no forward current, so a forward-biased well shows only in the stress bench's junction_fwd_v. The kit's diode itself is not used in the transient benches, because its near-zero series resistance stalls the time step (Kit well diode stalls the transient).

The areas and perimeters are those of the p-well boxes that layout/sampling_switch.py draws, and a test in `make test` (tests/test_switch_well_geometry.py) holds the bench's typed-in figures to the drawn GDS within 1%; the diode column is the switch_wells bench at tt in one whole `signoff run signoff/isahold.toml`.

| well | drawn area (um2) | perimeter (um) | pw2dn at 0.9 V reverse, tt (fF) |
|---|---|---|---|
| well | 145.8 | 51.1 | 55.9 |
| bottom | 81.1 | 36.2 | 33.4 |
| discharge | 21.4 | 18.6 | 11.5 |
| start_stack | 11.1 | 13.8 | 7.2 |

## Review cases

| failing case | fix | shown by |
|---|---|---|
| the DAC switch closes while the sampling switch still conducts, so the previous DAC sample kicks hold through the buffer input | strobe rises only after gate_sense shows the gate below about 0.5 V | strobe_margin_ns above 0 at every corner |
| the well pair turns off while vin and hold fall together, so the well is stranded above both | xweak keeps the well on vin while the gate is boosted | junction_fwd_v over the falling 2.5 MHz tone |
| a threshold-drop charger leaks the boost capacitor to vdd in sleep, so the first boost after wake reaches vin + vdd | the capacitor is emptied through xpass while bias_en is low and the charger leaks towards vss, then top is refilled in the first hold phase | first_boost_v no higher than boost_v after a wake from the sleep state |
| at ff a cascode with its gate on vdd sees more than 1.89 V to a node kicked below vss | cascode gates on cascode_gate, charger on charge_supply | max_pair_v at ff |
| the release edge slams the gate and bottom plate to vss faster than start_stack can follow, forward-biasing the starter cascode's well | weak xdis_low, strong clamps one delay later | junction_fwd_v at ff |
| the pedestal exceeds its 3 mV budget and grows with the level | charge return from xpedestal and xpedestal_cap | pedestal_0p3_mv, pedestal_0p9_mv and pedestal_1p5_mv of the offset bench |
| sleep entered during track pulls the bottom plate to vss under a boosted gate, and drops charge_supply under the bottom-plate well | sleep acts only through gate_low, charge_on waits for gate_low, xcharge_clamp holds charge_supply in sleep | sleep_pair_v and junction_fwd_v over a 2 ns en runt mid-track at 1.6 V through the sequencer |
| fast transistors with high resistors and capacitors leave the starter cascode's well 0.32 V above pass_gate at the first hold edge after wake | xstart_cas 2 um | junction_fwd_v at ff_rc_high (crossings) |
| once drawn, the bottom plate lags the gate at the hold edge at ss | xpass_off 1.26 um | junction_fwd_v on the extracted switch |
| once drawn, the wiring takes boost from the gate and the on-resistance reaches 365 ohm at ss | switch 12 um, boost units 17.5 um square, pedestal capacitor 1.7 um square | switch_on_resistance on the extracted switch |

## Results

Every figure in this section is from the drawn switch and hold capacitor, extracted (capacitance only), with the wells on switch_wells, unless a table says otherwise.

The stress bench (benches/stress.spice) runs the switch with hold_cap, 0.3 pF for the estimated buffer input and a kit inv_2 on strobe. The input passes 200 ohm with 100 ps edges, and clk passes a kit buf_2. bias_en comes from the sequencer in d_cosim, driven by en. The run starts from the operating point in sleep, with the boost capacitor emptied, wakes into samples at 1.6 V, alternates 0.2 and 1.6 V with the steps in mid-hold, passes a 2.5 MHz full-scale tone that falls from 1.4 to 0.4 V within one track phase, and at 2250 ns takes a 2 ns en runt that sends the macro to sleep in the middle of a track phase at 1.6 V and wakes it again. It runs for 2.8 us.

max_pair_v covers every terminal pair of the 13 devices with a terminal on gate, top or pass_gate, and of the boost capacitor, taken from a table of each device's terminals in the deck. The gate terminal of the three cascodes is cascode_gate and that of the charger is charge_supply, the nets those devices are on. junction_fwd_v covers the n+ diffusions of those devices against their wells, the p+ diffusions against the n-well on top, the wells against the deep n-well and the substrate diffusions of xwell_off, xbottom_off, xdis and xstart_on, 24 junctions in all. sleep_pair_v is the largest pair over the sleep entry, rewake_boost_v the boost at the first track after the second wake. strobe_margin_ns is the time from the gate crossing hold + 0.3 V to strobe crossing vdd/2, the smaller of a 1.6 V and a 0.2 V sample.

From `signoff sim signoff/isahold.toml stress --corner CORNER` at each corner, except the switch_wells row, which is from one whole `signoff run signoff/isahold.toml` before the shield track was added (the well boxes did not change):

| figure | tt | ss | ff |
|---|---|---|---|
| max_pair_v (V) | 1.769 | 1.693 | 1.845 |
| sleep_pair_v (V) | 1.711 | 1.661 | 1.755 |
| gate_hold_v (V) | 1.066 | 1.004 | 1.210 |
| gate_body_v (V) | 1.604 | 1.451 | 1.691 |
| junction_fwd_v (V) | 0.211 | 0.268 | 0.213 |
| boost_v (V) | 2.592 | 2.518 | 2.681 |
| first_boost_v (V) | 2.586 | 2.513 | 2.673 |
| rewake_boost_v (V) | 2.402 | 2.406 | 2.386 |
| strobe_margin_ns (ns) | 1.90 | 3.34 | 0.94 |
| switch_wells, worst error of the well estimates (%) | 0.3 | 3.4 | 6.4 |

From `signoff run signoff/sampling_switch.toml` (switch_ron bench: the change of vin minus hold when 100 uA is drawn from hold in mid-track):

| figure | tt | ss | ff |
|---|---|---|---|
| on-resistance at 0.2, 0.9, 1.6 V (ohm) | 143, 165, 174 | 201, 250, 271 | 115, 147, 154 |

The drawn switch is 4255 um2 with 436 fF of extracted wiring capacitance. The crossings (Crossings of the ranges) give at most 1.859 V across a pair and 0.263 V of junction forward bias. On the switch as now drawn, `signoff sim signoff/crossings.toml stress` gives 1.859 V and 0.258 V at ss_1v89_0c and 1.843 V and 0.234 V at ff_rc_high.

The offset bench without mismatch (`signoff sim signoff/isahold.toml offset --corner CORNER --samples 0`) gives the pedestal, the held error and the feedthrough of the whole macro:

| figure | tt | ss | ff |
|---|---|---|---|
| pedestal_0p3_mv, pedestal_0p9_mv, pedestal_1p5_mv (mV) | -0.62, -1.51, -2.10 | 0.17, -0.53, -0.82 | -2.02, -2.97, -2.96 |
| at_0p3_mv, at_0p9_mv, at_1p5_mv (mV) | -0.38, -0.89, 0.28 | 0.63, 0.26, 2.10 | -0.88, -2.17, 0.62 |
| feedthrough_mv, 1.2 V input step in hold (mV) | 1.12 | 1.00 | 1.13 |

The bench takes the hold node's leakage droop, read after the step, out of the feedthrough. Before it did, the droop of about 2 to 4 uV/ns at ff hid about 0.14 mV of the coupling there (1.00 mV read, 1.13 mV without the droop). The feedthrough comes from 2.06 fF between vin and hold in the extracted switch, of which 1.84 fF is the switch device's own diffusion strips, which face each other across each gate, in an extraction of the device alone (Hold-mode feedthrough of the drawn switch).

In the whole sign-off run (drawn core extracted, bias schematic) the sleep bench gives 1.45, 1.69 and 2.73 uA for the whole macro at tt, ss and ff with the routed sequencer's kit cells (0.39, 0.71 and 1.42 uA with the sequencer in d_cosim, which draws nothing), of which the cascode bias draws 0.16 to 0.5 uA.

A scratch transient of the first build's 9 um schematic switch gave a gate rise of 0.82 / 0.40 / 1.39 V/ns and acquisition to 0.1 mV in 13.2 / 22.2 / 9.5 ns. It was not repeated on the 12 um drawn switch.

The aperture bench (benches/aperture.spice) passes 0.2, 0.55, 0.9, 1.25 and 1.6 V by rising and falling 5 mV/ns ramps at the hold edge and holds the same levels still. The effective sampling instant at each level and direction is the held value minus the still held value over the slope, against the falling clock edge at the macro, so it holds the turn-off and the tracking lag together. Its spread is the project row aperture_spread (at most 0.1 ns), which is missed (Sampling instant moves with the input level).

## Open items

- The sampling instant moves with level by 0.69 / 0.63 / 1.13 ns at tt / ss / ff. The switch's own part comes from the triode gate discharge, which falls more slowly at low levels near turn-off. A discharge mirrored from the cascode bias levels it, but forward-biased a switch junction by 0.341 V at ss, 1.89 V and 0 C and was not kept. The larger part is the buffer's P-pair gate charge on hold.
- A 1.2 V input step during hold moves the held node by 1.12 mV at tt on the extracted switch (`signoff sim signoff/isahold.toml offset --corner tt --samples 0`), against 0.05 mV on the schematic and the 0.25 mV of the architecture. A vss track now separates the vin and hold tracks, and the rest is the switch's own strips, which no routing removes. The budget needs a switch circuit that keeps its facing strips off hold. A series-shunt switch with its middle node tied to the well in hold was designed on the schematic and not drawn, because its larger gate area moved the pedestal and the aperture (Series-shunt sampling switch).

- In the stress bench at ff the well is kicked below vss. A scratch rerun of that bench's deck (`signoff sim signoff/isahold.toml stress --corner ff`, extracted switch) with the well and release saved gave -87 mV at 955 ns, so xwell_off sees 1.97 V from release to the well, above the 1.89 V supply. switch_stress holds only the devices with a terminal on gate, top or pass_gate, so no row holds this, and the cause of the kick was not traced.
- The gate rise was not measured again on the drawn switch. gate_hold_v stays below the 1.5 V budget.
- At ff the largest pair is 45 mV below the limit on the drawn switch, and 5 mV below it on the schematic at ff with high resistors and capacitors.
- The pedestal return is sized at tt. Its lvt threshold and the capacitor's kick move with the corner and the level, which leaves the pedestal at -2.97 mV at 0.9 V and -2.96 mV at 1.5 V at ff in the macro, at the edge of the 3 mV budgeted for it. The offset rows still hold with mismatch, whose mean plus and minus three sigma over 30 samples at tt lies within -9.2 and 9.5 mV against 15 mV (`signoff sim signoff/isahold.toml offset --corner tt`).
- The p-well junctions are carried as estimated capacitance to vdd, not as kit diodes, so a forward-biased well shows in junction_fwd_v but draws no current.
