# Buffer static bend from mismatch

The stretch row static_sfdr_mismatch takes the tone through the buffer's static error (static_sfdr_db of the static bench) in 30 fixed mismatch samples at tt and judges its mean minus three sigma against 62 dB. On the schematic, `signoff sim signoff/isahold.toml static --corner tt --schematic` gives 55.9 to 91.5 dB over the 30 samples, a mean of 66.9 dB, a sigma of 7.4 dB and 44.7 dB as mean minus three sigma. The same bench with `--samples 0` gives a residual of 0.39 mV and 67.8 dB. The extracted buffer gives 39.3 dB (Buffer output bends where the pairs hand over).

## Cause

In the continuous sky130 models that the benches use, mismatch moves only the threshold, by A/sqrt(WL) in each device. A is 3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt, 5.856 for pfet_01v8 and 10.89 for pfet_01v8_lvt. A threshold shift acts as a source in series with the gate. The deck and netlist written by the nominal schematic run above were therefore copied once for each device of the input and output stages, with a 1 mV source in series with that device's gate, and run with ngspice at tt. The change in output minus input per mV of source, taken off its best straight line and weighted by the device's sigma, gives each device's share of the residual.

| devices | kit device, W/L | sigma a device (mV) | output move per mV at 0.3, 0.9, 1.5 V | share of the residual variance |
|---|---|---|---|---|
| xp1, xp2 (P pair) | pfet_01v8_lvt 32/2 | 1.36 | 0.99, 0.93, 0.01 | 60.1% |
| xn1, xn2 (N pair) | nfet_01v8_lvt 15/2 | 1.00 | 0.01, 0.07, 0.99 | 32.2% |
| xml, xmr (top mirror) | pfet_01v8 32/1.67 | 0.80 | 1.10, 1.26, 1.81 | 6.2% |
| xpcl, xpcr (PMOS cascodes) | pfet_01v8_lvt 20/0.5 | 3.44 | 0.00, 0.01, 0.05 | 1.1% |
| xfl, xfr (fold sources) | nfet_01v8 30/5 | 0.27 | 1.81, 1.87, 1.74 | 0.1% |

The replica loop, the monitor pair, the bias diodes and the output stage add less than 0.5% together. Each pair's offset counts only where that pair carries the loop, so the P pair's threshold difference sets the error below the hand-over and the N pair's above it. The top mirror also bends, because its current and gm rise where the N pair takes over. The fold sources count nearly the same at every level. From these sensitivities the error at 1.5 V minus that at 0.9 V has a sigma of 2.31 mV, which matches the 2.3 mV read from the offset bench's 30 seeds (Design review, C10). The N path (N pair, top mirror and cascodes) thus holds 40% of the variance and the P pair 60%.

The nominal error plus the sensitivities times random thresholds, put through the same full-scale 31-in-64 tone, predicts 44.2 dB as mean minus three sigma over 3000 draws, against 44.7 dB on the bench. Draws of 30 spread from 41.2 to 47.9 dB (10th to 90th percentile), so the 30 fixed seeds alone can move the figure by 3 dB. In the same prediction the N pair without any mismatch gains only 1.4 dB, and halving the sigma of both pairs and the top mirror gains 3.6 dB. The nominal bend stays, and the SFDR of a die still spreads by about 7 dB, depending on whether its random step adds to the nominal bend or cancels it.

## Attempts

Each candidate was put into the input stage and run on the schematic at tt with the static bench (30 samples and nominal), gm, stability, settle with its supply and temperature points, offset (30 samples) and aperture. W and L were scaled together to keep W/L, and so gm/ID and the replica's match. Where the P pair changed, Tp,ref, Tp and the monitor pair changed with it. The device count is unchanged, so every candidate sees the same 30 draws as the buffer as drawn. The predicted figure uses the sensitivities of the buffer as drawn with each scaled sigma, and it is left out for candidate 5, whose operating points differ.

| candidate | change | mean minus three sigma (dB) | mean, worst sample (dB) | predicted (dB) |
|---|---|---|---|---|
| as drawn | | 44.7 | 66.9, 55.9 | 44.2 |
| 1 | N pair 21.2/2.83 | 46.9 | 66.9, 56.8 | 44.8 |
| 2 | N pair 30/4 | 46.7 | 67.1, 57.4 | 45.1 |
| 3 | N pair 21.2/2.83, P pair, Tp,ref and Tp 45.25/2.83, monitor 11.31/2.83 | 48.8 | 68.5, 58.0 | 46.7 |
| 4 | N pair 30/4, P pair, Tp,ref and Tp 45.25/2.83, monitor 11.31/2.83 | 48.7 | 68.7, 58.7 | 47.2 |
| 5 | P pair, Tp,ref, Tp and monitor of pfet_01v8 at their sizes | 44.0 | 66.2, 56.1 | |

| candidate | ugb spread (%) | buffer pm, nominal and worst (deg) | gm loop pm (deg) | non-dominant pole (MHz) | settling, nominal and worst (ns) | dac history (mV) | offset, mean plus or minus three sigma at 0.3, 0.9, 1.5 V (mV) | aperture spread (ns) |
|---|---|---|---|---|---|---|---|---|
| as drawn | 3.8 | 79.0, 78.7 | 54.2 | 108 | 57.1, 62.0 | 0.29 | 5.7, 5.9, 8.2 | 0.60 |
| 1 | 3.8 | 76.9, 76.6 | 54.2 | 97 | 69.0, 73.2 | 0.49 | 5.7, 6.2, 7.2 | 0.73 |
| 2 | 5.6 | 72.2, 71.8 | 54.2 | 81 | 80.0, 83.2 | 0.40 | 5.7, 8.1, 7.0 | 0.97 |
| 3 | 4.0 | 70.8, 70.3 | 54.2 | 72 | 75.3, 79.4 | 0.54 | 4.8, 5.5, 7.4 | 1.29 |
| 4 | 7.9 | 66.2, 65.6 | 54.2 | 62 | 84.4, 87.2 | 0.24 | 4.8, 8.0, 7.7 | 1.53 |
| 5 | 42.3 | 77.4, 77.3 | 59.7 | 226 | 26.5, 99.0 | 0.01 | 5.8, 9.9, 10.0 | 0.49 |

Worst figures are over 1.71 and 1.89 V and 0 and 85 C at tt. The settling worst is at 85 C and 1.71 V except for candidate 5 (0 C, 1.71 V). The commands are `signoff sim signoff/isahold.toml BENCH --corner tt --schematic`, with `--samples 0` for every bench but offset and the 30-sample static run.

Candidates 1 and 2 gain about 2 dB on the bench, but almost all of it is one sample. Sample 18 reads 91.5 dB as drawn, a die whose random step nearly cancels the nominal bend, and without it the 29 others give 48.6 dB. Any change of size moves that die off its cancellation (79.9 dB in candidate 1), and the sigma in dB falls. Their mean rises by only 0.1 and 0.2 dB. The larger N pair also loads out through its gates on inn and the PMOS cascode sources through its drains. Candidate 2 misses settling (80.0 ns at tt, 83.2 ns at 85 C and 1.71 V). Candidate 1 keeps every row, but its dac history rises from 0.29 to 0.49 mV against 0.5 mV, because the N pair's gate charge sits on the hold node. The same charge raises the aperture spread to 0.73 and 0.97 ns.

Candidates 3 and 4 gain 4.0 dB and raise the mean by 1.7 and 1.9 dB, the only real gains. The P pair's drains add capacitance on cn, where the Miller capacitors land, and the non-dominant pole falls to 72 and 62 MHz. Candidate 4 misses settling (84.4 ns at tt). Candidate 3 misses dac_history (0.54 mV). Both also more than double the aperture spread, because the P pair's gate charge on the hold node already gives most of it.

Candidate 5 keeps the areas and takes the P pair's lower threshold mismatch from the standard-threshold device. The P pair then turns off at a lower level, and the gm loop starts at 0.3 V against 0.8 V, so the constant-gm row fails (42% spread), and settling at 0 C and 1.71 V takes 99.0 ns. The nominal residual grows to 0.71 mV (64.2 dB), and the 30-sample figure falls to 44.0 dB. The replica loop and its clamp would have to be set again for that threshold.

## Result

No candidate gains 3 dB of mean minus three sigma and keeps the settling, dac history, gm and offset rows, so the buffer is unchanged. The row stays at 44.7 dB on the schematic and 39.3 dB extracted, against 62 dB. The N path alone holds too small a share for an area change to reach 3 dB. The P pair holds 60%, and larger pairs lower the non-dominant pole and add gate charge on the hold node, which the settling, dac history and aperture rows cannot spare. A trim of the N path against the P path (Design review, C10) remains the way past it.
