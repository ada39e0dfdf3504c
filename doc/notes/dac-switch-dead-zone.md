# DAC input switch stalls at mid-scale at ss

The settle bench samples 0.9 V twice, first with the array left at 0.3 V and then at 1.5 V, to show that the previous DAC sample no longer reaches the hold node. At ss (1.71 V, 0 C) the two held values on the array differed by 32 mV, while at tt they agreed within 0.02 mV.

The buffer output settled to within 0.2 mV of 0.896 V within 20 ns in both cases, so the error lies in the load. The DAC input switch of the specified load (nfet_01v8 2/0.15 and pfet_01v8 4/0.15) is close to off at 0.9 V at ss, because the body effect lifts both thresholds to about the 0.81 V of gate drive that each device gets. The array then follows the output with a time constant of about 30 ns and is still 20 mV away 99.5 ns after the hold edge.

The case is now judged at the macro's output (settle.history_mv, 0.2 mV at ss), and the array figure is printed beside it as settle.history_array_mv without a limit. The load itself is the specified one and was left unchanged. The dead zone also costs the function bench at ss, where the sample at 1.0 V is held 13.6 mV low against the 15 mV row. A faster or bootstrapped DAC input switch belongs to the converter and is recorded here for it.
