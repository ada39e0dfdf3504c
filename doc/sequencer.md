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

In co-simulation the clear acts only on a fall of en or on a rising clk edge while en is low, so en must stay low through at least one rising clk edge after time zero. If en rises before the first rising clk edge, count_done stays unknown and ready never rises, although the routed cells clear on the level.

## Results

These figures come from a one-off (scratch) deck at tt, ss and ff, not one of the project's benches, with the kit cells from their SPICE netlists (schematic). The wrapper was included by a deck that drove clk and en through 200 ohm and a kit buffer with 100 ps edges, with 20 fF on each output. En rose at 330 ns, fell at 2.3 us, rose again at 2.4 us and made a 2 ns low runt at 4.1 us. Clk rose at 50 ns and every 200 ns after.

| figure | tt | ss | ff |
|---|---|---|---|
| bias_en after the second clk edge (ns) | 0.52 | 0.58 | 0.48 |
| ready after bias_en (clk edges) | 6 | 6 | 6 |
| en low to bias_en and ready low (ns) | 0.54 | 0.56 | 0.49 |
| highest ready level from the runt to its next rise (V) | 0.00 | 0.00 | 0.00 |
| ready after bias_en returns from the runt (clk edges) | 6 | 6 | 6 |

## Testbench

The self-checking testbench (rtl/tb/sequencer_tb.sv) runs the sequencer in Icarus beside an event-level model of the analog core (rtl/tb/core_model.sv). The model follows bias_en and clk and reports when the bias and the held output have settled.

| part | model | parameter |
|---|---|---|
| bias | settled a fixed time after bias_en rises, off at once when bias_en falls, and started from the beginning after any fall, a 2 ns runt included | BIAS_SETTLE_NS = 1000 |
| held output | settled a fixed time after a hold edge (falling clk) if the bias was settled for the acquisition time of the track phase before that edge, unsettled at every hold edge and whenever the bias is off | HOLD_SETTLE_NS = 80, ACQUIRE_NS = 30 |

The bias start-up was measured at 216 to 364 ns over the three corners (Bias, Results). The model takes the 1 us that the bias_startup_supply row allows, so the slowest corner is covered with room to spare. The clock runs at 5 MHz. A stop holds clk at its present level, and a restart toggles it at once.

Each scenario starts with en low and the clock running. The kinds take turns, 80 scenarios of each, 640 in all, from the fixed seed 1.

| scenario | stimulus |
|---|---|
| wake | en rises at a random clock phase and stays high for 1.7 to 3 us |
| low runt | one low runt of 2 to 400 ns before bias_en, during the count or after ready (half of them from a fixed list of widths starting at 2 ns) |
| runt burst | two to five low runts of 2 to 20 ns, 2 to 300 ns apart |
| high pulse | en high for 2 ns to 1.6 us, low for up to 400 ns, then high for up to 600 ns |
| clock stop, en high | clk held high or low for up to 5 us, during which en falls, makes a runt or stays high |
| clock stop, en low | en rises while clk is held, with a runt in half of them, and the clock restarts and stops once more |
| en at a clk edge | en rises and later falls at -500 to +500 ps from a rising clk edge |
| runt at a clk edge | a 2 ns runt ends at -500 to +500 ps from a rising clk edge |

The checker holds the outputs to what an analog designer integrating the macro expects.

| check | expected |
|---|---|
| bias_en | low within 1 ns of en falling, high from the second rising clk edge after en rises and low before it |
| ready | low within 1 ns of en falling, high from the eighth rising clk edge after en rises (SETTLE_CYCLES = 6 after bias_en) and low before it |
| ready rise | en has been high since the count began, and the bias and the held output of the model have settled |
| wake-up | ready within 2 us of en while the clock runs at 5 MHz |
| clock stopped | no output changes without an edge of en |

Every input edge is checked 1 ns after it and every output change 1 ps after it, so a glitch on an output is a mismatch as well. An en edge within 200 ps of a rising clk edge may or may not be seen by the synchroniser, and the checker accepts either count for that edge. Icarus does count an edge that coincides with the rise of en, and without this allowance the scenarios at a clk edge fail. Each mismatch is printed with its time, scenario, expected value and seen value, and the testbench ends with its count.

The testbench run gave 0 mismatches in 640 scenarios, with 647 rises of ready, 521 en runts, 240 clock stops and 240 en edges near a clk edge. The timing margin was found by rerunning it with other model values. It still passed with a bias start-up of 1070 ns and failed above that, because the bias must be settled 30 ns before the last hold edge ahead of ready, which comes 1.1 us after bias_en. The held output may take up to the whole 100 ns hold phase.

## Reset test

The reset test (rtl/tb/sequencer_reset_tb.sv) runs 400 trials from the fixed seed 1. Each trial powers up with en low and the clock running or held, and forces every flop (sync, count and count_done) into a state. The states take turns: all unknown, random, random with unknown bits and all ones. The trial then takes three to six random steps among a wake-up, a short runt, a clock stop (with or without an edge of en), a sleep and a short high pulse of en.

Icarus applies the asynchronous clear on an edge of en only, so the reset point of a trial is its first rising clk edge with en low or its first fall of en, whichever comes first. From that point every input edge is checked 1 ns after it and every output change 1 ps after it. Before it the forced state reached an output in 315 of the 400 trials, which were not counted. A trial in which en rises before any clk edge has no reset point in Icarus and was not run. En must be low while vdd ramps, and the flops are then cleared in silicon before en rises.

A short runt forces the counter's flops just after en falls, as though the runt ended before their clear took effect (review R9). They receive their state from before the runt, unknown bits, random bits or all ones, following the trial's state, while the synchroniser is cleared as usual.

| counted after the reset point | cause |
|---|---|
| bias_en or ready unknown (x or z) | a flop that the reset did not set |
| bias_en or ready high while en is low | an incomplete clear |
| ready high before bias_en has been high for SETTLE_CYCLES rising clk edges | a counter that kept its count through a runt |

The logic_reset row holds the sum of all three to zero. The reset test run gave 0 unknown and 0 uncleared outputs in 400 trials, over 25391 checks and 354 short runts.

## Running the logic benches

scripts/logic_bench.py compiles the testbench and the reset test with `iverilog -g2012`, runs them with vvp in $SIGNOFF_DIR (or in the folder named on the command line when SIGNOFF_DIR is unset) and prints `failures` (the testbench's mismatches) and `unknown_outputs` (the reset test's count). It exits non-zero when a tool is missing or fails, when a summary line is missing or garbled, when a run ends before its last scenario or trial, or when the listed failures do not match the count. The run took about 1 s.

It was run from the project root with Icarus 13.0 and with Icarus 12.0, with the same figures, and as a command bench through `signoff sim` at tt, which gave failures = 0 and unknown_outputs = 0.

## Slips tried on the sequencer

These slips were each applied to a scratch copy of rtl/sequencer.sv and run through both benches. The first is kept as the planted logic fault (tests/cases/ready_without_bias_en.patch), and signoff's fault run reported logic_reset at 1193 with it.

| slip | testbench mismatches | reset test count |
|---|---|---|
| ready from count_done alone, without bias_en | 0 | 1193 |
| synchronous clear while bias_en is low removed | 6102 | 5067 |
| synchroniser one flop short (bias_en from sync[0]) | 5101 | 0 |
| synchroniser without negedge en | 4082 | 4780 |
| synchroniser on the falling clk edge | 2770 | 310 |
| count_done one count early (decoded or compared) | 2512 | 1274 |
| count_done one count late | 1139 | 0 |
| counter kept counting after count_done | 6053 | 0 |
| counter without negedge en | 0 | 0 |

Without negedge en the counter is still cleared in time, because ready also needs bias_en, which falls at once, and the counter is cleared at the next rising clk edge while bias_en is low. The asynchronous clear of the counter is therefore redundant, and neither bench can see it removed.
