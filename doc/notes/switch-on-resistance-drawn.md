# Switch on-resistance once drawn

The switch_ron bench gave 262 to 272 ohm at ss on the schematic of the 9 um switch, and 365 ohm on the extracted layout, against the 300 ohm of the track-acquisition budget. With the gate boosted about 0.98 V above the input at ss, the switch has only about 0.33 V of overdrive, so Ron follows every loss of boost. Taking the extracted netlist apart at ss showed the parts: drawn as two fingers the device reads about 274 ohm, the layout without its wiring 280 ohm, and the wiring capacitance on gate (23 fF), top, discharge and gate_sense the rest, each by pulling charge from the boost capacitor. Even with a third of the extracted wiring the figure stayed above 300 ohm, so no layout of the 9 um switch meets the budget.

The switch is now 12 um in two fingers, with hold on the shared middle diffusion. On the extracted layout it reads 177 / 275 / 156 ohm at tt / ss / ff. The larger channel charge moved the pedestal by about -1.6 mV at every level, so the fixed-charge return xpedestal_cap grew from 1.4 to 1.7 um square, which brought the pedestal back to -1.1 / -1.0 / -0.9 mV at 0.3 / 0.9 / 1.5 V at tt (offset bench, schematic).
