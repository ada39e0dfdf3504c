# Isahold datasheet

Isahold is a 5 MS/s track-and-hold hard macro for SKY130 that drives the capacitive DAC of a SAR ADC in the baseband of a low-IF receiver. A bootstrapped NMOS switch in an isolated p-well samples the input onto a 2 pF MIM hold capacitor. A unity-gain buffer with complementary low-threshold input pairs, held at constant transconductance by a replica loop so that its bandwidth stays flat over the signal range, and a class-AB output drives the DAC through the converter's own input switch. A constant-gm bias sets every current, and a sequencer takes the macro out of sleep and raises ready once the bias and the held output have settled.

## Ports

| port | direction | range | function |
|---|---|---|---|
| vin | analog in | 0.2 to 1.6 V | input, from a source of 200 ohm or less |
| vout | analog out | 0.2 to 1.6 V | held output to the DAC's input switch; floating while en is low |
| strobe | digital out | 0 / vdd | high once the sampling switch is off, low from the rising clk edge; closes the DAC's input switch |
| clk | digital in | 0 / vdd | 5 MHz sample clock, high for track; the falling edge is the hold edge |
| en | digital in | 0 / vdd | asynchronous enable, low for sleep; low while vdd ramps, low pulses of 2 ns or more |
| ready | digital out | 0 / vdd | high once the bias and the held output have settled |
| vdd, vss | supply | 1.71 to 1.89 V | one supply |

The macro is `.subckt isahold vin vout clk en ready strobe vdd vss` in cells/isahold.spice.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | 0 to 85 C |
| sample rate | 5 MS/s, 100 ns track and 100 ns hold |
| input range | 0.2 to 1.6 V, through 200 ohm |
| load | 1 pF DAC array behind the converter's transmission gate, which holds the previous sample when it closes |
| corners signed off | tt (1.8 V, 27 C), ss (1.71 V, 0 C, high R and C), ff (1.89 V, 85 C, low R and C) |

## Specification

Every figure below comes from the `signoff run signoff/isahold.toml` of one `.ci/run` of a clean clone at tt, ss and ff (17 min 3 s of wall time and 99 CPU minutes for the whole `.ci/run` on 8 cores). In that run the sampling switch, the hold capacitor and the buffer are extracted from their layouts (capacitance only) and the bias and the top-level wiring are simulated from their schematics. signoff's own table calls such a row "met on the schematic", because the bias is not drawn. Offset is a run of 30 fixed mismatch seeds at tt. A row marked model comes from the behavioural model fitted at that corner (doc/model.md).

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

The rows that are missed are listed in signoff/pending with their reasons, which CI prints. Linearity near Nyquist is set by the sampling instant, which moves by 0.63 to 1.13 ns over the input range against the 0.15 ns of the architecture's budget. Most of it is the buffer's: the P pair's gate charge on the hold node returns after the hold edge at the levels the P pair carries (Sampling instant moves with the input level). With the sampling instant held fixed, the model gives 57.2 dB at tt. The buffer's output then bends where the pairs hand over, by 0.63 mV at tt and 2.02 mV at ff, and from die to die by a random step between the two pairs' offsets, so the tone through that bend alone spreads from 56.0 to 88.8 dB over the 30 mismatch samples, where the nominal buffer gives 63.6 / 64.0 / 55.4 dB at tt / ss / ff (Buffer static bend from mismatch). Most of the feedthrough is the switch device's own facing strips, 1.84 fF of the 2.06 fF from vin to hold (Hold-mode feedthrough of the drawn switch). The noise estimate is worst at 0.3 V and is set by the summing stage of the buffer (Held noise above the stretch row). The difference between the two 0.9 V samples of the row's sequence is 0.45 mV at tt. With the array at the previous sample, 0.9 V after 0.3 V and after 1.5 V differ by more than 0.5 mV, which misses the row: 1.44 mV at tt and 0.62 mV at ss in a scratch copy of the settle deck on the extracted core (DAC history with the array at the previous sample). The unity-gain bandwidth at 0.9 V is 27 / 22 / 36 MHz, below the 40 MHz planned for tt, and settling still meets its row.

## Curves

Each curve is drawn by scripts/datasheet_curves.py (`make curves`) from one run of a bench at tt, made by `signoff sim signoff/isahold.toml BENCH --corner tt` on the drawn core extracted, with the bias from its schematic.

Settling after the DAC kick (settle bench). The error against the value 99.5 ns after the hold edge, at the array and at vout, for a 0.3 V sample on an array left at 1.5 V and the reverse. The slow part after 30 ns is the buffer's own recovery from the kick: the kick moves the gm loop's control by about 19 mV and the cascode gate lines by a few mV, and they return with 30 to 35 ns (design note "Slow tail after the DAC kick").

![settling](curve_settling.png)

Unity-gain bandwidth against common mode (gm and gm_held_tail benches). With the constant-gm loop acting the spread is 3.3%. With the N-tail control held at the value that the loop sets at 0.9 V, the N pair stays nearly off (the loop holds the N tail just below threshold there) and the buffer loses its bandwidth above 1 V, a spread of 92.9%. Held at the loop's value for 1.6 V, where the N tail carries all of its current, the buffer is an ordinary complementary pair and its bandwidth rises to 57.4 MHz at mid-range, a spread of 51%.

![bandwidth](curve_bandwidth.png)

Held ripple against ripple phase (psr bench). 50 mVpp of 10 MHz on vdd, eight phases against the hold edge, at 0.3, 0.9 and 1.5 V, with the fitted first harmonic. The largest peak-to-peak (2.93 mVpp at 1.5 V) is the figure of the supply_rejection row.

![ripple](curve_ripple.png)

Offset with pedestal over the 30 fixed mismatch seeds at tt (offset bench), at 0.3, 0.9 and 1.5 V.

![offset](curve_offset.png)

Wake-up (wake bench). En, ready, the bias line (nbias) and the held output from a cold wake into 0.9 V samples and from a second wake, after an active burst, into 0.3 V samples.

![wake-up](curve_wake.png)

The three curves below are drawn by scripts/linearity_curves.py (`make linearity-curves`) from the run folders of the whole `signoff run signoff/isahold.toml` above.

Spectrum of the transistors' tone (model bench at tt). A full-scale tone of 15 cycles in 32 samples at 5 MS/s, read from the DAC array at the end of each hold, on the extracted core. The second harmonic, folded to 0.31 MHz, sets the 49.2 dB SFDR, and the model gives 49.1 dB for the same tone.

![tone](curve_tone.png)

Sampling instant against level (aperture bench at tt, ss and ff). The instant after the falling clock edge at which the held value equals the input, on rising and falling 5 mV/ns ramps, from the held value against the same level held still, so it holds the switch's turn-off and the tracking lag together. The instant is later by about 0.5 ns at the levels where the P pair carries the buffer's loop, because the pair's gate charge returns to the hold node as the output catches up after the edge.

![aperture](curve_aperture.png)

The buffer's static error over mismatch (static bench, 30 fixed mismatch samples at tt). Left, each sample's output minus input off its best line at 0.2, 0.6, 1.0, 1.2, 1.35, 1.5 and 1.6 V, through the hand-over of the pairs. Right, the SFDR of a full-scale 31-in-64 tone through each sample's static error alone, against the nominal 63.6 dB. A die's figure depends on whether its random step between the pairs adds to the nominal bend or cancels it. The figure holds each sample's static error alone. On every die the sampling instant's second harmonic adds to it, and at tt that alone allows about 49 dB.

![static error over mismatch](curve_static_mismatch.png)

## Layout

The sampling switch, the hold capacitor and the buffer are drawn by gdstk scripts in layout/ and are DRC clean and LVS matched in `signoff run` on their own configurations. The areas and the extracted wiring capacitance below come from those runs (signoff/sampling_switch.toml, hold_cap.toml and buffer.toml, capacitance-only extraction). The bias and the top level are not drawn yet, and the hold-node wire between the drawn blocks is an estimate.

| block | area (um2) | extracted wiring (fF) | picture |
|---|---|---|---|
| sampling switch | 4255 | 436 | ![sampling switch](layout_sampling_switch.png) |
| hold capacitor | 1293 | 131 | ![hold capacitor](layout_hold_cap.png) |
| buffer | 15060 | 1806 | ![buffer](layout_buffer.png) |

The sequencer is routed by the stock OpenROAD flow on sky130hd in a 60 x 60 um block of 28 cells (scripts/flow.py, doc/flow.md).

## Integration

The converter's input switch must be a transmission gate closed by strobe (high) and opened by the rising clk edge, with its own kit inverters, as in benches/dac_load.spice. It must close only once strobe is high, because strobe waits for the sampling switch to be off, and a DAC switch closed at the clock edge itself kicks the hold node while it still tracks (the planted fault tests/cases/strobe_from_clock.patch). The array may hold any level from the last conversion when it closes. The held output is settled within 80 ns of the hold edge, so the converter may start its first comparison 80 ns after the falling clk edge and must open the input switch by the next rising edge. Ready rises on a rising clk edge, so the first conversion after a wake takes the sample of the hold phase that follows.

En is asynchronous and may fall at any time, track included. It must be low while vdd ramps. In the ngspice view, en must stay low through one rising clk edge after time zero, or ready never rises. Ready falls within about 1 ns of en, and bias_en with it, so the converter must stop at once. Ready does not rise again until six clock periods after the synchroniser has released the bias.

A second channel for I/Q matching is placed beside this one as a mirror image, so the two hold capacitors and the two switches sit side by side, the same distance from the clock buffer. Both channels must take clk from one buffer through wires of equal length, because a skew of 10 ps between the channels is a phase error of about 0.01 degree at 2.5 MHz, while the sampling instant itself moves by 0.69 ns over the input range at tt (aperture bench), the same in both channels. The bias can feed both channels: pbias and nbias are gate lines that draw no current, and each channel's buffer copies them with its own mirrors. The hold capacitors are built from 0.5 pF units in a 2 x 2 common centroid, so the second channel's array is drawn with the same unit, orientation and met4 ring, and the two arrays face each other across the axis of symmetry. Only one sequencer is needed: d_cosim can hold only one instance in a deck, and one sequencer's bias_en and ready serve both channels.
