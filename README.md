# Isahold

Isahold is a 5 MS/s track-and-hold hard macro for SKY130 that drives the SAR ADC of a low-IF receiver. A bootstrapped NMOS switch samples the input onto a 2 pF MIM hold capacitor, and a unity-gain buffer with a constant-gm rail-to-rail input and a class-AB output drives the ADC's DAC through the DAC's own input switch. The N-pair tail of the buffer is set by a Duque-Carrillo replica loop, so the transconductance and with it the settling time stay flat over the 0.2 to 1.6 V signal range. A constant-gm beta multiplier sets every current and the reference gm. A SystemVerilog sequencer takes the macro out of sleep and raises ready once the bias and the output have settled.

Every block is transistor-level SPICE on the SKY130 kit. The core is drawn: the sampling switch, the hold capacitor and the buffer each have a gdstk layout that is DRC clean and LVS matched, and the benches of the macro simulate those three blocks extracted, with the bias and the sequencer's wrapper from their sources. The bias, the top level and the sequencer are not drawn yet.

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

Unless a row says otherwise, each figure comes from one whole `signoff run signoff/isahold.toml` at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.71 V, 0 C, high R and C) and ff (1.89 V, 85 C, low R and C). In that run the sampling switch, the hold capacitor and the buffer are extracted from their layouts (capacitance only) and the bias is simulated from its schematic; signoff's table calls such a row "met on the schematic", because the bias has no layout yet. Offset is a 30-seed mismatch run at tt. No figure comes from the behavioural model, which is not written yet.

| row | limit | tt | ss | ff | bench | netlist |
|---|---|---|---|---|---|---|
| held error over a 0.2 to 1.6 V staircase after ready (mV) | 15 | 1.45 | 3.22 | 2.12 | function | drawn core extracted |
| settling to 0.5 mV after a 1.2 V DAC kick (ns) | 80 | 58.8 | 42.7 | 35.4 | settle | drawn core extracted |
| unity-gain bandwidth spread, 0.2 to 1.6 V (%) | 15 tt, 20 | 3.3 | 5.8 | 11.8 | gm | buffer and hold capacitor extracted |
| held ripple, 50 mVpp at 10 MHz on vdd (mVpp) | 10 | 2.93 | 3.37 | 3.60 | psr | drawn core extracted |
| offset with pedestal, mean plus and minus three sigma at 0.3 / 0.9 / 1.5 V (mV) | 15 | 6.6 / 7.2 / 9.4 | | | offset | drawn core extracted |
| en to ready (ns) | 2000 | 1571 | 1571 | 1570 | wake | drawn core extracted |
| held output at ready against its settled value (mV) | 0.5 | 0.001 | 0.004 | 0.005 | wake | drawn core extracted |
| sleep current, clock running (uA) | 5 | 0.39 | 0.71 | 1.42 | sleep | drawn core extracted, sequencer in d_cosim |
| active power (mW) | 1.8 | 0.87 | | | power | drawn core extracted |
| largest voltage on a boosted device (V) | 1.89 | 1.77 | 1.69 | 1.84 | stress | switch and hold capacitor extracted |
| buffer phase margin, DAC switch open and closed (deg) | 60 | 78.3 | 80.6 | 73.3 | stability | buffer extracted |
| gm-loop phase margin (deg) | 45 | 56.3 | 59.3 | 54.3 | stability | buffer extracted |
| bias start-up to 1% (ns) | 1000 | 268 | 364 | 216 | startup | buffer extracted |
| held noise with kT/C, a .noise estimate (uV rms, stretch) | 200 | 264 | 187 | 351 | noise | drawn core extracted |

The project's own rows, in the same run:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| ugb spread in each of 30 mismatch samples at tt (%) | 15 | at most 9.1 | | |
| two 0.9 V samples after 0.3 and 1.5 V on the DAC, difference at the output (mV) | 0.5 | 0.45 | 0.08 | 0.38 |
| array against output at the end of hold for those samples (mV) | 0.5 | 0.007 | 0.028 | 0.002 |
| largest forward bias of a switch junction (V) | 0.3 | 0.210 | 0.268 | 0.215 |
| switch well estimates against the kit's pw2dn diode (%) | 20 | 0.3 | 3.4 | 6.4 |
| at 1.71 and 1.89 V and 0 and 85 C: bias start-up (ns), settling (ns), buffer and gm-loop margins (deg), bias loop gain below unity (dB) | 1000, 80, 60, 45, 3 | 364, 65.8, 72.9, 53.7, 4.9 at worst over the three corners | | |

Each drawn block also has a configuration of its own, judged by `signoff run` on its layout: the hold capacitor 2.14 / 2.40 / 1.89 pF against 1.7 to 2.6 pF (signoff/hold_cap.toml), the switch's on-resistance 174 / 270 / 154 ohm against 300 ohm (signoff/sampling_switch.toml), and the buffer's ugb spread 3.3 / 5.8 / 11.8% against 20% (signoff/buffer.toml). signoff/crossings.toml holds the rows of the crossings that failed in the first build, at ff with high resistors and capacitors on the drawn core: 2.88 mVpp of held ripple, 0.235 V of junction forward bias and 1.843 V across a pair. doc/crossings.md gives every block's shortest bench at five crossings of the ranges.

The noise stretch row is missed at tt and ff, because the fold sources and the top mirror dominate the buffer's noise. The unity-gain bandwidth at 0.9 V is 27 / 22 / 36 MHz, below the 40 MHz planned for tt, and the settling time still meets its row. The difference between two 0.9 V samples after different DAC levels (0.45 mV at tt) has the least room of the project's rows.

The model row, the sequencer's testbench, reset test and flow rows, the sleep run with the sequencer's cells, two planted faults and the datasheet are not built yet. signoff/pending lists them, so the verdict of `signoff run signoff/isahold.toml` is SIGNOFF OPEN rather than SIGNOFF PASS. The other configurations (buffer, crossings, hold_cap, sampling_switch) end in SIGNOFF PASS.

## Layout

| block | layout | area (um2) | extracted wiring (fF) |
|---|---|---|---|
| sampling switch | ![sampling switch](doc/layout_sampling_switch.png) | 4224 | 433 |
| hold capacitor | ![hold capacitor](doc/layout_hold_cap.png) | 1293 | 131 |
| buffer | ![buffer](doc/layout_buffer.png) | 15060 | 1806 |

Each block is drawn by a script in layout/ (`make layout`), and `make plots` draws the pictures with layout/plot.py. signoff checks each block in the kit's KLayout DRC deck and in Magic's full rules, matches it against its schematic with Magic and Netgen, and extracts its capacitance. Layout of the core (doc/layout.md) describes the matching: common-centroid pairs and replicas with dummies, interdigitated fold sources and mirrors, the hold capacitor's 2 x 2 common centroid, and the switch's isolated p-wells in one deep n-well. A planted layout fault (tests/cases/hold_cap_unit_unturned.patch) is caught by LVS in `signoff run signoff/hold_cap.toml`.

## Required tools

The sign-off command `signoff` must be installed. It runs DRC, LVS and extraction of the drawn blocks and every bench of each configuration in signoff/, holds each figure to the locked limits in signoff/isahold.limits.toml and to the project's own rows, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

The benches also need ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 kit under $PDK_ROOT. `make test` builds its own Python environment (build/venv, from requirements.txt) for pytest, numpy, gdstk and matplotlib, and .ci/run installs the system tools and calls it.

## Use

    make              # the function bench of the whole macro at tt, with its figures
    make test         # the layouts, the tests, then signoff run on every configuration in signoff/
    make layout       # the GDS of the drawn blocks, in build/gds/
    make plots        # the layout pictures in doc/
    make crossings    # each block's shortest bench at five crossings of the ranges, in build/crossings/

`make bench BENCH=settle CORNER=ss` runs one bench at one corner, and `make tables` builds the gm/ID and delay tables of scripts/gmid.py under build/gmid/.

## CPU time

One whole sign-off run of every configuration in signoff/, as `make test` runs it, took about 70 CPU minutes on 8 cores: 65.5 for signoff/isahold.toml (3932 s of user and system time, 9 min 50 s of wall time at `-j 8`), 3.3 for signoff/crossings.toml, 0.8 for signoff/buffer.toml, 0.4 for signoff/sampling_switch.toml and 0.1 for signoff/hold_cap.toml. The three block configurations run DRC in both decks, LVS and extraction of their drawn blocks, which take seconds each; signoff/isahold.toml and signoff/crossings.toml extract the three drawn blocks for their benches. Each configuration was timed with /usr/bin/time on a run of its own.

The time of each ngspice run of signoff/isahold.toml was read from its run folder in build/signoff/isahold/spec (the deck's write to the log's last write). Each run is one single-threaded ngspice process, so its wall time is close to its CPU time; other runs shared the machine, so these are upper bounds. The budget a run is that of the design review (R10): a mismatch sample 60 s, a whole-macro transient 180 s, any other run 120 s.

| bench | runs | seconds a run | budget a run |
|---|---|---|---|
| function | 3 | 54 to 66 | 180 |
| settle | 3 + 12 at supply and temperature ends | 22 to 30 | 120 |
| gm | 3 + 30 samples | 10 to 12 | 120, 60 |
| stability | 3 + 12 at supply and temperature ends | 76 to 100 | 120 |
| psr | 3 | 134 to 155 | 180 |
| offset | 30 samples | 16 to 30 | 60 |
| wake | 3 | 112 to 120 | 180 |
| sleep | 3 | 11 to 13 | 180 |
| power | 1 | 48 | 180 |
| startup | 3 + 12 at supply and temperature ends | 5 to 8 | 120 |
| stress | 3 | 73 to 75 | 120 |
| noise | 3 | 2 to 4 | 120 |
| switch_wells | 3 | under 1 | 120 |

The 130 runs add up to about 69 minutes. The psr bench runs eight 600 ns transients of the whole core, one for each ripple phase, so it is budgeted as a whole-macro transient; an earlier table gave it 120 s, which it now exceeds. The planted fault reruns the settle bench at three corners.

The times above were measured on one machine. A later `.ci/run` of a clean clone with an empty HOME, on 2026-12-25 on another machine of the same 8-core kind, passed with the same six rows open and took 39 min 29 s of wall time, against the 30 minutes aimed at: there every ngspice run took about three times as long as in the table (psr 476 to 496 s, wake 459 to 510 s, stability 245 to 337 s, startup about 25 s), so on that machine the runs exceed the budgets above. Run there on their own with the machine otherwise idle (`make bench BENCH=startup CORNER=tt`), the five startup runs still took 24 to 27 s each, so the slowdown comes from the machine rather than from runs sharing it.

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: sampling_switch, hold_cap, input_stage, output_stage, bias, and the levels above (buffer, isahold) |
| layout/ | one gdstk script for each drawn block, their shared drawing code in layout/common/, and the picture script |
| rtl/ | the sequencer and its d_cosim wrapper for ngspice |
| benches/ | one ngspice deck a bench, and the DAC load |
| scripts/ | gm/ID and delay tables |
| tests/ | pytest tests of the tables and of every bench's measurement, on synthetic waveforms, and the planted faults in tests/cases/ |
| doc/ | the block descriptions, the layout, the crossings, the design review, the design notes and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the open items |
