# Sleep entered during track

En is asynchronous, so bias_en can fall in the middle of a track phase. The stress bench now drives bias_en from the sequencer and gives en a 2 ns runt at 2250 ns, in a track phase at 1.6 V. With sleep on the OR inputs of the start and bottom-clamp gates, the bottom plate was pulled to vss while the gate was still boosted: 2.016 V across a boosted device and 0.76 V of junction forward bias at ff (scratch run of the new stress bench on the old switch).

Start and the bottom clamp now take sleep only together with gate_low (two o21a cells), so a sleep first discharges the gate as a hold edge does. That left one junction forward-biased by 0.45 V at ff. The charger's drain sits in the bottom-plate well, and charge_supply followed the awake inverter to vss at once, while the bottom plate was still at 1.6 V. After the gate fell, top's discharge also pulled the floating charge_supply 0.19 to 0.23 V below vss.

The charger feed now comes from a nand of sleep and gate_low, so charge_supply stays up until the gate is low, and a small nfet holds charge_supply at vss in sleep. The stress bench then gives 1.776 / 1.743 / 1.854 V across the worst pair and 0.21 / 0.27 / 0.27 V of junction forward bias at tt / ss / ff, and 1.743 / 1.736 / 1.759 V over the sleep entry itself.
