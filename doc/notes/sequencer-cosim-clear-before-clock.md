# Sequencer view without a clear before the first clock edge

A scratch deck at tt held the sequencer's co-simulation wrapper alone, with its kit buffers and 20 fF on each output. Clk ran at 5 MHz with 0.3 ns edges, and en was low from time zero and rose at 50 ns. With the first rising clk edge at 100 ns, bias_en rose at 300.7 ns and ready stayed low through 2.6 us. With the first rising clk edge at 0 ns, ready rose at 1600.7 ns.

## Cause

The RTL clears its flops on a fall of en or on a rising clk edge while en is low. An en held low from time zero gives Icarus no edge, so when en rises before the first rising clk edge every flop still holds an unknown value. The synchroniser shifts in ones and so reaches a known state, and bias_en rises. The counter's branches test bias_en and count_done, both unknown at first, so none of them assigns, and count and count_done stay unknown. Ready, which is bias_en and count_done, never rises. The routed kit cells clear on the level, so silicon that holds en low while vdd ramps wakes in time.

## Status

The logic and the wrapper are unchanged. The sequencer's description and the datasheet's Integration section state that in the ngspice view en must stay low through one rising clk edge after time zero. Every bench of the project starts clk with a rising edge at time zero while en is low, and the reset test does not run trials in which en rises before any clk edge, so no bench holds this case.
