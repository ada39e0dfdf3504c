# Isahold

Isahold is a 5 MS/s track-and-hold hard macro for SKY130 that drives the SAR ADC of a low-IF receiver. A bootstrapped NMOS switch samples the input onto a 2 pF MIM hold capacitor, and a unity-gain buffer with a constant-gm rail-to-rail input and a class-AB output drives the ADC's DAC through the DAC's own input switch. The N-pair tail of the buffer is set by a Duque-Carrillo replica loop, so the transconductance stays flat over the 0.2 to 1.6 V signal range. A constant-gm beta multiplier sets every current and the reference gm. A SystemVerilog sequencer takes the macro out of sleep and raises ready once the bias and the output have settled.

Every block is transistor-level SPICE on the SKY130 kit. The core is drawn: the sampling switch, the hold capacitor and the buffer each have a gdstk layout that is DRC clean and LVS matched, and the benches of the macro simulate those three blocks extracted, with the bias and the sequencer's wrapper from their sources. The bias and the top level are not drawn yet, and the sequencer is taken to a routed block of kit cells by the stock OpenROAD flow (doc/flow.md).

```
              +-----------------+  hold   +---------------------------------+
 vin -------->| sampling_switch |----+--->| input_stage -> output_stage     |---> vout --[DAC switch]--> 1 pF DAC
 (200 ohm)    |  boost, p-wells |    |    | constant-gm loop, class-AB out  |<--+          ^
 clk --buf--->|                 |--strobe-------------------------------------------------+
              +-----------------+    |    +---------------------------------+   |
                    ^            hold_cap 2 pF          ^ pbias, nbias    inn = vout
 en -----> sequencer (bias_en) ------+------------------+------ bias
 clk ----> sequencer ----> ready
```

## Ports

| port | direction | range | function |
|---|---|---|---|
| vin | analog in | 0.2 to 1.6 V | input, driven through 200 ohm |
| vout | analog out | 0.2 to 1.6 V | buffer output to the DAC switch, floating while en is low |
| strobe | out | 0 / vdd | closes the DAC switch once the sampling switch is off, opens it at the rising clk edge |
| clk | in | 0 / vdd | 5 MHz sample clock, high for track, the falling edge is the hold edge |
| en | in | 0 / vdd | asynchronous enable, low for sleep, low while vdd ramps, low pulses of 2 ns or more |
| ready | out | 0 / vdd | high once the bias and the held output have settled |
| vdd, vss | supply | 1.71 to 1.89 V | one supply, 0 to 85 C |

The top level is `.subckt isahold vin vout clk en ready strobe vdd vss` in cells/isahold.spice. The DAC input switch belongs to the converter and is closed by strobe. Settling is timed from the falling clk edge.

## Results

The tables are those of the datasheet (doc/datasheet.md). Every figure below comes from the `signoff run signoff/isahold.toml` of one `.ci/run` of a clean clone at tt, ss and ff (17 min 3 s of wall time and 99 CPU minutes for the whole `.ci/run` on 8 cores). In that run the sampling switch, the hold capacitor and the buffer are extracted from their layouts (capacitance only) and the bias and the top-level wiring are simulated from their schematics. signoff's own table calls such a row "met on the schematic", because the bias is not drawn. Offset is a run of 30 fixed mismatch seeds at tt. A row marked model comes from the behavioural model fitted at that corner (doc/model.md).

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| settling to 0.5 mV after a 1.2 V DAC kick, 1.5 and 0.3 V alternating, the array at the previous sample (ns) | 80 | 58.9 | 42.5 | 35.2 | extracted core |
| unity-gain bandwidth spread, 0.2 to 1.6 V (%) | 15 at tt, 20 | 3.3 | 5.8 | 11.8 | extracted buffer |
| held ripple, 50 mVpp at 10 MHz on vdd (mVpp) | 10 | 2.93 | 3.37 | 3.61 | extracted core |
| offset with pedestal, mean and three sigma at 0.3 / 0.9 / 1.5 V (mV) | 15 | 7.0 / 7.8 / 9.5 | | | extracted core, 30 seeds |
| en to ready (ns) | 2000 | 1571 | 1571 | 1570 | extracted core, sequencer in d_cosim |
| held output at ready against its settled value (mV) | 0.5 | 0.007 | 0.004 | 0.006 | extracted core, sequencer in d_cosim |
| sleep current, clock running (uA) | 5 | 1.45 | 1.69 | 2.73 | extracted core, routed sequencer's kit cells |
| active power (mW) | 1.8 | 0.87 | | | extracted core |
| held error over a 0.2 to 1.6 V staircase after ready (mV) | 15 | 1.45 | 3.22 | 2.06 | extracted core, sequencer in d_cosim |
| largest voltage on a boosted device (V) | 1.89 | 1.77 | 1.69 | 1.85 | extracted switch |
| buffer phase margin, DAC switch open and closed (deg) | 60 | 78.3 | 80.6 | 73.3 | extracted buffer |
| gm-loop phase margin (deg) | 45 | 56.3 | 59.3 | 54.3 | extracted buffer |
| bias start-up to 1% (ns) | 1000 | 268 | 364 | 216 | extracted buffer as the bias load |
| model's settling against the transistors' (%) | 10 | 4.0 | 5.3 | 1.8 | model beside extracted core |
| SFDR, 31 cycles in 64 samples, full scale (dB, stretch) | 62 | 48.8 | 49.1 | 46.6 | model |
| held noise with kT/C at 0.3, 0.9 and 1.5 V, the worst, a .noise estimate (uV rms, stretch) | 200 | 307 | 275 | 356 | extracted core |
| sequencer testbench mismatches | 0 | 0 | | | RTL in Icarus, 640 scenarios |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus, 400 trials |
| violations after detailed routing | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| worst setup slack, slow and fast, 5% derate (ns) | 0 | 9.771 | | | routed sequencer |
| worst hold slack, slow and fast, 5% derate (ns) | 0 | 0.156 | | | routed sequencer |

Other input histories can take longer to settle than the settling row's sequence: in a scratch copy of the settle deck at ss on the extracted core, 0.9 V with the array at 1.5 V after a 1.5 V sample took 64.9 ns, within the 80 ns of the row. The model's settling time is 56.5 / 40.2 / 35.8 ns against the transistors' 58.9 / 42.5 / 35.2 ns. The flow rows are judged once, and the script times the slow (1.60 V, 100 C) and fast (1.95 V, -40 C) Liberty corners itself. The logic rows have no corner.

The project's own rows, in the same run:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| ugb spread in each of 30 mismatch samples at tt (%) | 15 | at most 9.1 | | |
| two 0.9 V samples, 0.9 V after 1.5 V with the array at 0.3 V, against 0.9 V after 0.9 V with the array at 1.5 V, difference at the output (mV) | 0.5 | 0.45 | 0.08 | 0.39 |
| array against output at the end of hold for those samples (mV) | 0.5 | 0.007 | 0.028 | 0.002 |
| largest forward bias of a switch junction (V) | 0.3 | 0.211 | 0.268 | 0.213 |
| switch well estimates against the kit's pw2dn diode (%) | 20 | 0.3 | 3.4 | 6.4 |
| bias start-up at 1.71 and 1.89 V and 0 and 85 C (ns) | 1000 | 288 | 364 | 236 |
| settling at 1.71 and 1.89 V and 0 and 85 C (ns) | 80 | 62.0 | 65.7 | 50.8 |
| buffer phase margin at 1.71 and 1.89 V and 0 and 85 C (deg) | 60 | 77.7 | 80.6 | 72.9 |
| gm-loop phase margin at 1.71 and 1.89 V and 0 and 85 C (deg) | 45 | 55.4 | 57.6 | 53.8 |
| bias loop gain below unity at 1.71 and 1.89 V and 0 and 85 C (dB) | 3 | 5.11 | 5.29 | 4.95 |
| spread of the sampling instant over 0.2 to 1.6 V, rising and falling ramps (ns) | 0.1 | 0.691 | 0.627 | 1.130 |
| buffer output minus input off its best line, 0.2 to 1.6 V (mV) | 0.2 | 0.63 | 0.71 | 2.02 |
| held output's move for a 1.2 V input step in hold, the hold node's droop taken out (mV) | 0.25 | 1.12 | 1.00 | 1.13 |
| transistors' SFDR, 15 cycles in 32 samples, full scale (dB) | 62 | 49.2 | | |
| model's SFDR for the same tone against the transistors' (dB) | 3 | 0.16 | | |
| tone through the buffer's static error, mean minus three sigma over 30 mismatch samples at tt (dB, stretch) | 62 | 39.3 | | |

The rows that are missed are listed in signoff/pending with their reasons, which CI prints. Linearity near Nyquist is set by the sampling instant, which moves by 0.63 to 1.13 ns over the input range against the 0.15 ns of the architecture's budget. Most of it is the buffer's: the P pair's gate charge on the hold node returns after the hold edge at the levels the P pair carries (design note "Sampling instant moves with the input level"). With the sampling instant held fixed, the model gives 57.2 dB at tt. The buffer's output then bends where the pairs hand over, by 0.63 mV at tt and 2.02 mV at ff, and from die to die by a random step between the two pairs' offsets, so the tone through that bend alone spreads from 56.0 to 88.8 dB over the 30 mismatch samples, where the nominal buffer gives 63.6 / 64.0 / 55.4 dB at tt / ss / ff (design note "Buffer static bend from mismatch"). Most of the feedthrough is the switch device's own facing strips, 1.84 fF of the 2.06 fF from vin to hold (design note "Hold-mode feedthrough of the drawn switch"). The noise estimate is worst at 0.3 V and is set by the summing stage of the buffer (design note "Held noise above the stretch row"). The difference between the two 0.9 V samples of the row's sequence is 0.45 mV at tt. With the array at the previous sample, 0.9 V after 0.3 V and after 1.5 V differ by more than 0.5 mV, which misses the row: 1.44 mV at tt and 0.62 mV at ss in a scratch copy of the settle deck on the extracted core (design note "DAC history with the array at the previous sample"). The unity-gain bandwidth at 0.9 V is 27 / 22 / 36 MHz, below the 40 MHz planned for tt, and settling still meets its row.

Each drawn block also has a configuration of its own, judged by `signoff run` on its layout: the hold capacitor 2.14 / 2.40 / 1.89 pF against 1.7 to 2.6 pF (signoff/hold_cap.toml), the switch's on-resistance 174 / 271 / 154 ohm against 300 ohm (signoff/sampling_switch.toml), and the buffer's ugb spread 3.3 / 5.8 / 11.8% against 20% (signoff/buffer.toml). signoff/crossings.toml holds the rows of the crossings that failed in the first build, at ff with high resistors and capacitors on the drawn core: 2.89 mVpp of held ripple, 0.234 V of junction forward bias and 1.843 V across a pair. doc/crossings.md gives every block's shortest bench at five crossings of the ranges.

Three planted faults are caught in `signoff run signoff/isahold.toml`: the DAC strobe taken from the clock phase (tests/cases/strobe_from_clock.patch, caught by dac_history), the beta multiplier's resistor entered at twice its length (tests/cases/bias_resistor_doubled.patch, caught by settling; in a scratch run of the model's loop deck at tt on the extracted buffer it moves the unity-gain frequency from 27.4 to 15.4 MHz) and ready taken from count_done alone (tests/cases/ready_without_bias_en.patch, caught by logic_reset). The layout fault is caught in signoff/hold_cap.toml (Layout, below).

signoff/pending holds no row of the specification. It lists the missed project rows (aperture_spread, static_error, feedthrough and transistor_tone), the three missed stretch rows under keys of the project's own, the review's three open items (C7, C8 and C9) and the switch well's undershoot at ff, so that CI prints them.

## Layout

| block | layout | area (um2) | extracted wiring (fF) |
|---|---|---|---|
| sampling switch | ![sampling switch](doc/layout_sampling_switch.png) | 4255 | 436 |
| hold capacitor | ![hold capacitor](doc/layout_hold_cap.png) | 1293 | 131 |
| buffer | ![buffer](doc/layout_buffer.png) | 15060 | 1806 |

Each block is drawn by a script in layout/ (`make layout`), and `make plots` draws the pictures with layout/plot.py. signoff checks each block in the kit's KLayout DRC deck and in Magic's full rules, matches it against its schematic with Magic and Netgen, and extracts its capacitance. Layout of the core (doc/layout.md) describes the matching: common-centroid pairs and replicas with dummies, interdigitated fold sources and mirrors, the hold capacitor's 2 x 2 common centroid, and the switch's isolated p-wells in one deep n-well. A planted layout fault (tests/cases/hold_cap_unit_unturned.patch) is caught by LVS in `signoff run signoff/hold_cap.toml`.

## Required tools

The sign-off command `signoff` must be installed. It runs DRC, LVS and extraction of the drawn blocks and every bench of each configuration in signoff/, holds each figure to the locked limits in signoff/isahold.limits.toml and to the project's own rows, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

The benches also need ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 kit under $PDK_ROOT, and the sequencer's flow needs OpenROAD, Yosys and OpenROAD-flow-scripts in $FLOW_HOME. `make test` builds its own Python environment (build/venv, from requirements.txt) for pytest, numpy, gdstk and matplotlib, and .ci/run installs the system tools and calls it.

## Use

    make              # the function bench of the whole macro at tt, with its figures
    make test         # the layouts, the tests, then signoff run on every configuration in signoff/
    make layout       # the GDS of the drawn blocks, in build/gds/
    make plots        # the layout pictures in doc/
    make crossings    # each block's shortest bench at five crossings of the ranges, in build/crossings/
    make logic        # the sequencer's testbench and reset test in Icarus
    make flow         # the sequencer through the stock OpenROAD flow, and its kit cells for the sleep bench
    make curves       # the datasheet's curves, from one run of each bench at tt
    make linearity-curves  # the tone, aperture and mismatch curves, from the folders of make test's run

`make bench BENCH=settle CORNER=ss` runs one bench at one corner, and `make tables` builds the gm/ID and delay tables of scripts/gmid.py under build/gmid/.

## CPU time

A `.ci/run` of a clean clone with an empty HOME, timed with /usr/bin/time on an 8-core machine with nothing else running, took 17 min 3 s of wall time and 5930 s of user and system time (99 CPU minutes), every configuration ending in SIGNOFF PASS or, for signoff/isahold.toml, SIGNOFF OPEN with every failure on the pending list. A `.ci/run` of the build before the linearity rows were added (fe893c1), on the same machine right after it, took 19 min 49 s and 6760 s (113 CPU minutes), so the present build takes 88% of that CPU time. Two more `.ci/run`s of the present build on the same machine took 6272 and 6606 s (the last on its final commit, 19 min 17 s of wall time), so one pair of runs compares to within about 10%, and the present build takes 88 to 98% of fe893c1's CPU time.

The time of each ngspice run of signoff/isahold.toml in that run was read from its run folder in build/signoff/isahold/spec, from the command file's write to the last write in the folder. Each run is one single-threaded ngspice process, and up to eight ran at once.

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| function | 3 | 44 to 46 | 135 |
| settle | 3 + 12 at supply and temperature ends | 30 to 40 | 486 |
| gm | 3 + 30 samples | 7 to 9 | 239 |
| stability | 3 + 12 at supply and temperature ends | 35 to 45 | 599 |
| psr | 3 | 57 to 73 | 197 |
| offset | 3 + 30 samples | 26 to 38 | 984 |
| wake | 3 | 76 to 82 | 238 |
| sleep | 3 | 40 to 46 | 130 |
| power | 1 | 57 | 57 |
| startup | 3 + 12 at supply and temperature ends | 7 to 9 | 119 |
| stress | 3 | 92 to 95 | 280 |
| noise | 3 | 6 to 9 | 22 |
| static | 3 + 30 samples | 20 to 23 | 719 |
| aperture | 3 | 112 to 114 | 339 |
| switch_wells | 3 | under 1 | 0 |
| model | 3 | 197 to 416 | 816 |

The runs add up to about 89 minutes of a core, and signoff/isahold.toml took 709 s of wall time for them. The model bench takes 416 s at tt, where it also runs the 6.7 us transistor tone. The logic bench took 1 s and the flow bench 5 s, because `make test` runs the flow (about 2 minutes) before the sign-off runs and the bench then times the routed block again.

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: sampling_switch, hold_cap, input_stage, output_stage, bias, and the levels above (buffer, isahold) |
| layout/ | one gdstk script for each drawn block, their shared drawing code in layout/common/, and the picture script |
| rtl/ | the sequencer, its d_cosim wrapper for ngspice, and its testbench, event-level core model and reset test in rtl/tb/ |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer |
| model/ | the behavioural model, its fits, its block decks and its command bench |
| benches/ | one ngspice deck a bench, and the DAC load |
| scripts/ | gm/ID and delay tables, the logic benches, the flow, the kit-cell netlist writer and the datasheet curves |
| tests/ | pytest tests of the tables and of every bench's measurement, on synthetic waveforms, and the planted faults in tests/cases/ |
| doc/ | the datasheet and its curves, the block descriptions, the model, the flow, the layout, the crossings, the design review, the design notes and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the open items |
