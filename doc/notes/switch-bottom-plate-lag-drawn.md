# Bottom plate lags the gate once drawn

On the extracted switch the stress bench gave 0.324 V of junction forward bias at ss against 0.3 V, between the bottom-plate well and the n+ drain of xtie on gate, at the hold edge after the wake that follows a sleep entered mid-track. The gate fell from 2.4 to 1.0 V in about 2 ns, while the bottom plate stayed near 1.3 V, because xtie only drags the bottom plate down once xpass_off has lifted pass_gate to top, and the extracted wiring on pass_gate and top slowed that hand-over. A wider xtie (3 and 4 um) moved the figure only to 0.315 and 0.312 V.

xpass_off is now 1.26 um wide instead of 0.84 um, which lifts pass_gate early enough: 0.268 / 0.210 / 0.215 V at ss / tt / ff on the extracted switch, and at most 0.257 V at the crossings. Its extra gate capacitance took about 24 ohm of boost from the switch (294 ohm at ss), so the two boost units grew from 15.8 to 17.5 um square, which brought the on-resistance back to 270 ohm at ss.
