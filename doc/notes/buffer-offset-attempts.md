# Buffer offset attempts

The offset rows hold the untrimmed offset with pedestal at 0.3, 0.9 and 1.5 V to a mean magnitude plus three sigma of 15 mV. Most of the random part comes from the buffer, and most of that from its summing stage. At 1.5 V the N pair alone carries gm,ref, so every current error in the fold sources and in the top mirror is referred to the input through gmN. The top mirror also carries the fold current plus half the N tail there, so its gm was 2.9 times gmN.

Every attempt was run on the offset bench over its 30 fixed seeds at tt (schematic). The sampling switch changed between some of these runs, and a different device count moves the seeds onto other devices, so the bench figures of two attempts are not one draw. Each attempt therefore also has a predicted sigma. A copy of the buffer-alone operating point printed the threshold difference of each pair in 30 samples, and a least-squares fit of the offset against those differences gave each pair's sensitivity (the residual stays below 0.3 mV except in attempt 2). The sensitivities times the kit's mismatch coefficient for each pair's area give the prediction, which does not depend on the draw.

## Starting point

| pair | devices | sensitivity at 0.3, 0.9, 1.5 V | pair sigma (mV) | share at 1.5 V (mV) |
|---|---|---|---|---|
| p pair | xp1, xp2 (pfet_01v8_lvt 32/2) | 0.82, 0.76, 0 | 1.93 | 0 |
| n pair | xn1, xn2 (nfet_01v8_lvt 7.5/2) | 0, 0.11, 1.04 | 1.99 | 2.1 |
| fold sources | xfl, xfr (nfet_01v8 30/2 on nbias) | 2.85, 2.91, 2.86 | 0.61 | 1.8 |
| top mirror | xml, xmr (pfet_01v8 40/1) | 1.42, 1.63, 2.89 | 1.31 | 3.8 |

The prediction is 3.00, 3.15 and 4.67 mV at 0.3, 0.9 and 1.5 V. With the sampling switch as it stands now, the bench gives a sigma of 2.69, 2.93 and 5.05 mV, and a mean magnitude plus three sigma of 12.8, 13.5 and 20.8 mV. An earlier switch had given 3.41, 3.53 and 5.49 mV.

## Attempts

| attempt | change | predicted sigma at 0.3, 0.9, 1.5 V (mV) | bench sigma (mV) | rows moved |
|---|---|---|---|---|
| 1 | n pair 15/4, fold sources 52/4, top mirror 56/1.4, every pair at its old W/L | 2.27, 2.34, 3.22 | 2.18, 2.09, 3.34 | buffer_stability missed, 57.0 deg at tt and 50.6 deg at ff |
| 2 | fold sources 30/4 on their own diode, n pair 7.5/4, top mirror 40/2 | 2.29, 2.32, 3.92 | not run | buffer_stability missed, 59.6 deg at tt |
| 3 | fold sources 30/5 on their own diode, n pair 15/2 with Tn 30/4, top mirror 48/1.67, Miller capacitors 0.6 pF, cascode gate lines decoupled | 2.11, 2.17, 2.62 | 2.05, 2.04, 2.80 | supply_rejection missed, 10.9 mVpp at ss |
| 4 | as 3 with the top mirror 32/1.67, the Miller capacitors 0.52 pF and xnt 15.5 um | 2.16, 2.23, 2.82 | 2.11, 2.10, 3.01 | none |

Attempt 1 failed on phase margin. Wider devices on the fold and cascode source nodes and a wider N pair on inn pulled the non-dominant pole from 89 to 51 MHz. Each change alone showed the cost. The N pair at 15/4 gave 63.9 deg at tt, and the mirror at 56/1.4 gave 63.0 deg with its pole at 233 MHz.

Attempt 2 lowered gmN. The N pair at 7.5/4 no longer ran at the inversion coefficient of Tn (15/4), so the loop settled at gmN = 128 uS against 188 uS and the N pair left a 5 mV systematic offset at 1.5 V. The replica must keep the N pair's W/L, so attempts 3 and 4 scale both together.

Attempt 3 bought phase margin with larger Miller capacitors. The unity-gain bandwidth fell to 18 MHz at ss, and the held ripple there grew from 7.6 to 10.9 mVpp. In strong inversion the mirror's referred offset depends on L and hardly on W, while its pole falls with W, so attempt 4 narrowed the mirror and returned part of the capacitance. The wider N pair had also raised the unity-gain bandwidth at 1.6 V by 10%, which the narrower N tail (xnt 15.5 um) removes.

## Result

Attempt 4 is the design. On the offset bench it gives the following at tt (schematic).

| level | mean (mV) | sigma (mV) | mean magnitude plus three sigma (mV) | pedestal mean (mV) |
|---|---|---|---|---|
| 0.3 V | -5.98 | 2.11 | 12.3 | -5.84 |
| 0.9 V | -5.81 | 2.10 | 12.1 | -5.91 |
| 1.5 V | -6.56 | 3.01 | 15.6 | -7.32 |

The top mirror still carries most of the 1.5 V sigma (2.7 mV, with 1.5 mV from the N pair and 0.9 mV from the fold sources). At 32 um the mirror and the NMOS cascode keep only about 60 mV of saturation margin at ss and 1.5 V, so a longer mirror has no room, and a wider one costs the phase margin that attempt 1 lost. offset_0p3 and offset_0p9 are met. offset_1p5 misses (15.6 mV) because the pedestal mean of the sampling switch is -7.3 mV at that level.
