# Sequencer and its co-simulation

The sequencer (rtl/sequencer.sv) brings the macro out of sleep. A two-flop synchroniser releases bias_en on the second rising clk edge after en rises, and a counter of bias-settling clocks raises ready SETTLE_CYCLES = 6 edges after bias_en. En low clears the synchroniser, the counter and its done flag at once, so bias_en and ready fall together without waiting for a clock.

| port | direction | function |
|---|---|---|
| clk | in | 5 MHz sample clock, high for track |
| en | in | asynchronous enable, low for sleep |
| bias_en | out | releases the bias, buffer and switch phases |
| ready | out | bias_en and count done |

| register | bits | function |
|---|---|---|
| sync | 2 | synchroniser on the release of en, sync[1] is bias_en |
| count | 3 | bias-settling clocks, cleared synchronously while bias_en is low |
| count_done | 1 | set on the sixth edge after bias_en, held until en or bias_en falls |

Every flop takes the rising clk edge. That edge ends a hold phase and opens the DAC switch, so ready rises while the DAC holds a sample that has had a whole hold phase to settle. From en to ready takes 8 clock periods at most, which is 1.6 us at 5 MHz.

Ready is the AND of two flop outputs. Count_done has a flop of its own, because a decode of count can glitch while several of its bits change at once (3 to 4 can pass through 6).

## Co-simulation wrapper

In ngspice the sequencer runs in the d_cosim code model under Icarus, wrapped as

    .subckt sequencer_cosim clk en bias_en ready vdd vss

| stage | element | setting |
|---|---|---|
| inputs | adc_bridge | one threshold at vdd/2, 10 ps delay |
| logic | d_cosim, ivlng | build/sequencer.vvp, 300 ps output delay, about a kit flop's clock-to-q |
| outputs | dac_bridge | 0 to vdd, 100 ps edges |
| drivers | sky130_fd_sc_hd__buf_2 | bias_en and ready are the buffer outputs |

The input bridge has a single threshold (in_low equal to in_high). A level between two thresholds reaches Icarus as x, and a clk that goes 0, x, 1 counts as two rising edges.

The bridge levels come from the parameter vdd that signoff sets for each corner, not from the vdd node, and the bridges are referenced to ground, so vss must be the ground node. The kit buffers run from the vdd node, so their outputs follow a ramping supply.

The Verilog is compiled with

    iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv

and the model names the result $ROOT/build/sequencer.vvp. Signoff replaces $ROOT and links the file into each run folder, because ngspice lowers the case of the path. A deck that includes the wrapper must therefore run through signoff. The models and the d_cosim instance sit inside the .subckt, and this works when the file is included by a deck.

Note that ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, so a bench with the wrapper takes smaller time steps than the same bench without it. Its CPU time must be measured with the wrapper in place.

Only one instance of the wrapper can be placed in a deck. Icarus runs as a library that cannot be loaded twice in one ngspice process, and a second instance reports "This VVP simulation has already run and can not be reused" and is left with no ports. Two channels must share one sequencer instance.

En must be low at time zero in every bench, as it must be while vdd ramps in silicon. The asynchronous clear then sets every flop at the start, and both outputs are low from the operating point on. Started with en high, the flops have no defined state, and count_done stays unknown in Icarus.

## Results

These figures come from a one-off (scratch) deck at tt, ss and ff, not one of the project's benches, with the kit cells from their SPICE netlists (schematic). The wrapper was included by a deck that drove clk and en through 200 ohm and a kit buffer with 100 ps edges, with 20 fF on each output. En rose at 330 ns, fell at 2.3 us, rose again at 2.4 us and made a 2 ns low runt at 4.1 us. Clk rose at 50 ns and every 200 ns after.

| figure | tt | ss | ff |
|---|---|---|---|
| bias_en after the second clk edge (ns) | 0.52 | 0.58 | 0.48 |
| ready after bias_en (clk edges) | 6 | 6 | 6 |
| en low to bias_en and ready low (ns) | 0.54 | 0.56 | 0.49 |
| highest ready level from the runt to its next rise (V) | 0.00 | 0.00 | 0.00 |
| ready after bias_en returns from the runt (clk edges) | 6 | 6 | 6 |
