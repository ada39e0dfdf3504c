# DAC input switch stalls at mid-scale at ss

The settle bench samples 0.9 V twice, first with the array left at 0.3 V and then at 1.5 V. At ss (1.71 V, 0 C) the array ended the hold 23.3 mV away from the buffer output, while the output itself had settled within 0.2 mV. The first DAC load used nfet_01v8 2/0.15 and pfet_01v8 4/0.15 for the array's input switch. At 0.9 V and ss the body effect lifts both thresholds to about the 0.81 V of gate drive that each device gets, so the array followed the output with a time constant of about 30 ns.

The load's switch is now nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 2/0.35, about 2 kohm at mid-scale at ss. The gap between the array and the output at the end of hold (settle.array_gap_mv) became 0.007 / 0.022 / 0.002 mV at tt / ss / ff (scratch runs of the settle bench). A four times wider lvt switch closed the gap as well, but raised the .noise estimate at tt from 266 to 372 uV, because the array then sees the buffer's output noise up to a few hundred MHz.
