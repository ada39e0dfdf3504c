# Isahold

Isahold is a 5 MS/s track-and-hold hard macro for SKY130 that drives the SAR ADC of a low-IF receiver. A bootstrapped NMOS switch samples the input onto a 2 pF MIM hold capacitor, and a unity-gain buffer with a constant-gm rail-to-rail input and a class-AB output drives the ADC's DAC through the DAC's own input switch. The N-pair tail of the buffer is set by a Duque-Carrillo replica loop, so the transconductance and with it the settling time stay flat over the 0.2 to 1.6 V signal range. A constant-gm beta multiplier sets every current and the reference gm. A SystemVerilog sequencer takes the macro out of sleep and raises ready once the bias and the output have settled.

Every block is transistor-level SPICE on the SKY130 kit. This release is a first cut at schematic level: no block is drawn yet, so every figure below comes from schematic simulation.

```
              +-----------------+  hold   +---------------------------------+
 vin -------->| sampling_switch |----+--->| input_stage -> output_stage     |---> vout --[DAC switch]--> 1 pF DAC
 (200 ohm)    |  boost, p-well  |    |    | constant-gm loop, class-AB out  |<--+          ^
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

All figures are schematic simulations from one whole `signoff run signoff/isahold.toml` at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.71 V, 0 C, high R and C) and ff (1.89 V, 85 C, low R and C). Offset is a 30-seed mismatch run at tt. No figure comes from an extracted layout or from the behavioural model yet.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| held error over a 0.2 to 1.6 V staircase after ready (mV) | 15 | 1.58 | 7.24 | 2.17 | function |
| settling to 0.5 mV after a 1.2 V DAC kick (ns) | 80 | 54.7 | 58.1 | 22.0 | settle |
| unity-gain bandwidth spread, 0.2 to 1.6 V (%) | 15 tt, 20 | 3.6 | 7.4 | 9.1 | gm |
| held ripple, 50 mVpp at 10 MHz on vdd (mVpp) | 10 | 7.3 | 9.4 | 6.0 | psr |
| offset with pedestal, mean plus and minus three sigma at 0.3 / 0.9 / 1.5 V (mV) | 15 | 9.5 / 9.4 / 11.9 | | | offset |
| en to ready (ns) | 2000 | 1571 | 1571 | 1570 | wake |
| held output at ready against its settled value (mV) | 0.5 | 0.001 | 0.001 | 0.013 | wake |
| sleep current, clock running (uA) | 5 | 0.37 | 0.69 | 1.36 | sleep |
| active power (mW) | 1.8 | 0.91 | | | power |
| largest voltage on a boosted device (V) | 1.89 | 1.80 | 1.74 | 1.89 | stress |
| buffer phase margin, DAC switch open and closed (deg) | 60 | 68.0 | 71.2 | 63.0 | stability |
| gm-loop phase margin (deg) | 45 | 53.5 | 57.3 | 51.5 | stability |
| bias start-up to 1% (ns) | 1000 | 241 | 310 | 196 | startup |
| held noise with kT/C, a .noise estimate (uV rms, stretch) | 200 | 240 | 130 | 358 | noise |

The project's own rows hold as well: the bandwidth spread in each of the 30 mismatch samples stays at or below 9.2% (limit 15%), two 0.9 V samples taken after 0.3 V and after 1.5 V on the DAC differ at the output by 0.27 / 0.15 / 0.36 mV (limit 0.5 mV), and the largest forward bias of a switch junction is 0.21 / 0.27 / 0.27 V (limit 0.3 V).

The stress figure at ff equals the limit exactly because the bench starts from a boost capacitor charged to the full supply, the state after a long sleep without its discharge. After that start the largest pair at ff is 1.855 V. The noise stretch row is missed at tt and ff, because the fold sources and the top mirror dominate the buffer's noise. The unity-gain bandwidth at 0.9 V is 26 / 21 / 33 MHz, below the 40 MHz planned for tt, and the settling time still meets its row.

The DAC input switch of the specified load (nfet_01v8 2/0.15 and pfet_01v8 4/0.15) is nearly off at 0.9 V at ss, so the array follows the output with a time constant of about 30 ns there. This is the converter's switch, and it costs most of the 7.2 mV staircase error at ss.

The model row, the sequencer's testbench, reset test and flow rows, and the layouts are not built yet. signoff/pending lists them, so the verdict of `signoff run` is SIGNOFF OPEN rather than SIGNOFF PASS.

## Required tools

The sign-off command `signoff` must be installed. It runs every bench of signoff/isahold.toml at the typical, slow and fast corners, with a fixed-seed mismatch run where matching matters, and holds each figure to the locked limits in signoff/isahold.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

The benches also need ngspice 45 with d_cosim, Icarus Verilog and the SKY130 kit under $PDK_ROOT. The tests need pytest and numpy from PyPI, which .ci/run installs in a virtual environment.

## Use

    make          # the function bench of the whole macro at tt, with its figures
    make test     # the tests, then signoff run on every configuration in signoff/

`make bench BENCH=settle CORNER=ss` runs one bench at one corner, and `make tables` builds the gm/ID and delay tables of scripts/gmid.py under build/gmid/.

## CPU time

The CPU time of each run of one whole sign-off run on 8 cores (`signoff run -j 8`) was read from the run folders in build/signoff/isahold/spec. Each run is one single-threaded ngspice process, so its wall time is its CPU time.

| bench | runs | seconds a run | budget a run |
|---|---|---|---|
| function | 3 | 28 to 30 | 180 |
| settle | 3 | 14 to 17 | 120 |
| gm | 3 + 30 samples | 6 to 8 | 120 |
| stability | 3 | 34 to 39 | 120 |
| psr | 3 | 65 to 66 | 120 |
| offset | 30 samples | 10 at most | 60 |
| wake | 3 | 29 to 30 | 180 |
| sleep | 3 | 5 to 6 | 180 |
| power | 1 | 23 | 180 |
| startup | 3 | 2 | 120 |
| stress | 3 | 55 to 56 | 120 |
| noise | 3 | 1 to 4 | 120 |

The 99 runs add up to about 20 CPU minutes, and the spec check took 156 s on 8 cores. The planted fault reruns the settle bench at three corners.

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: sampling_switch, hold_cap, input_stage, output_stage, bias, and the levels above (buffer, isahold) |
| rtl/ | the sequencer and its d_cosim wrapper for ngspice |
| benches/ | one ngspice deck a bench, and the DAC load |
| scripts/ | gm/ID and delay tables |
| tests/ | pytest tests of the tables and of every bench's measurement, on synthetic waveforms |
| doc/ | the block descriptions, the design review and the design notes |
| signoff/ | the sign-off configuration, the locked limits and the open items |
