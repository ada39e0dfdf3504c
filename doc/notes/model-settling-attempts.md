# Model settling against the transistors

The model_agreement row holds the model's settling time within 10% of the extracted core's. At tt the core settles in 58.8 ns, set by the edge where the output goes from 0.3 to 1.5 V. The error there enters the 0.5 mV band on a slow tail that falls only 0.02 mV/ns, so 0.1 mV of error in the modelled tail moves the figure by 5 ns (8.5%).

Each attempt below was fitted at tt to one set of scratch runs of the model's block decks (extracted switch, hold capacitor and buffer, schematic bias, with signoff's tt header and netlist), and compared with a scratch run of the settle bench at tt on the same netlist. Attempt 4 was then confirmed by the model bench in a whole `signoff run signoff/isahold.toml`, which gave the same 3.3% at tt.

| attempt | form | model (ns) | transistors (ns) | difference |
|---|---|---|---|---|
| 1 | kick on the buffer alone with its input still, plus one exponential fitted to the array after an unkicked hold edge | 49.2 | 58.8 | 16% |
| 2 | as 1, with the relaxation and the input's feedthrough fitted together on the array with one time constant | 26.5 | 58.8 | 55% |
| 3 | relaxation and feedthrough fitted on the hold node, the output's lag behind the hold node, the kick and the buffer's recovery from a run whose input moved 100 ns before | 52.7 | 58.8 | 10.4% |
| 4 | as 3, with the recovery fitted from 25 ns after the strobe rather than 10, so that the strobe's own step stays out of it, and the kick's first time step taken from the strobe | 56.9 | 58.8 | 3.3% |

Cause. The slow tail has three sources, found by taking the waveforms apart: the hold node still relaxes for tens of nanoseconds after the switch opens, the settle bench moves the input 20 ns into each hold and about 1.1e-3 of that move feeds through the open switch, and the buffer is still recovering from its input's 1.2 V move at the start of the track phase. The kick itself is over in about 25 ns and superposes cleanly (kicked minus unkicked run). Attempt 1 had none of the three, and attempt 2 let the fit trade the relaxation for the feedthrough.

Fix. Attempt 4 is the form in model/. In attempt 3 the recovery's fit window began inside the strobe's own 2 mV step, so it returned a time constant of 2 us (the top of its grid) in place of about 100 ns, and the kick's first time step was measured from the last sample of the run. The figure of each corner in the sign-off run is in the datasheet.
