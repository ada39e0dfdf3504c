# DAC history with the array at the previous sample

The dac_history row of the settle bench compares 0.9 V after 1.5 V with the array at 0.3 V against 0.9 V after 0.9 V with the array at 1.5 V, and gives 0.45 / 0.08 / 0.39 mV at tt / ss / ff against 0.5 mV in the signoff run of a .ci/run of a clean clone (extracted core). The converter's load holds the previous sample when its switch closes, and in that case the row is missed.

A scratch copy of the settle deck (drawn core extracted, bias schematic, input through 200 ohm and stepped 20 ns into each hold phase) sampled 1.5, 0.3, 0.9, 1.5, 0.9 V with the array at each previous sample. At the end of hold, 0.9 V after 0.3 V and 0.9 V after 1.5 V differ at the output by 1.44 mV at tt and 0.62 mV at ss. ff was not run.

## Cause

In the same copy at tt, the hold node moves during hold by -0.19 mV after the 0.3 V sample and by -1.47 mV after the 1.5 V sample, so 1.29 mV of the 1.44 mV is already on the hold node at the end of hold. At the two hold edges the gm loop's control (gmctl) is 12.9 mV apart. This matches the mechanism in the buffer's description: the control returns slowly to its clamp after a track step, and its drift during hold moves the N pair's gate charge on the hold node. The array's level alone was not varied in this copy.

## Status

Not mended. The 0.5 mV limit is the project's own. The row keeps the bench's sequence, and the documents name that sequence and say that the converter's case misses it. A faster return of gmctl to its clamp would shrink both figures, but it costs the gm loop's phase margin (Slow tail after the DAC kick). It is listed under review:c9.
