# Buffer

The buffer is a unity-gain follower from the hold node (inp) to the DAC switch (out). A complementary rail-to-rail input stage feeds a folded-cascode summing stage, and a class-AB push-pull output stage drives the load. The Duque-Carrillo replica loop of "Design of a Reusable Rail-to-Rail Operational Amplifier", section 2, sets the N-pair tail so that gmP + gmN equals the reference gm of a replica P pair at the nominal tail current. The output stage is compensated by two Miller capacitors from out into the summing stage's cascode source nodes, as in section 1 of "A Compact Folded-cascode Operational Amplifier with Class-AB Output Stage". cells/buffer.spice ties the two stages together and is the level that the core includes.

## Ports

| subcircuit | ports |
|---|---|
| buffer | inp inn out pbias nbias bias_en vdd vss |
| input_stage | inp inn gp gn cp cn gmctl ntail pbias nbias bias_en vdd vss |
| output_stage | gp gn cp cn out pbias nbias bias_en vdd vss |

| port | function |
|---|---|
| inp | hold node, gate of the main pairs and of the monitor pair |
| inn | feedback input, tied to out at the top level |
| gp, gn | gates of the output PMOS and NMOS, the two ends of the summing stage's output branch |
| cp, cn | source nodes of the output branch's PMOS and NMOS cascodes, where the Miller capacitors land |
| gmctl | output of the replica summing stage (the constant-gm control) |
| ntail | gate of the N-pair and Tn tails, tied to gmctl in buffer.spice (the stability bench puts its loop probe between the two) |
| pbias, nbias | gate lines from the bias cell, 5 uA per pfet_01v8_lvt W = 10, L = 1 unit and per nfet_01v8 W = 3, L = 2 unit |
| bias_en | high for operation, while low turns every current off and leaves out floating |

## Input stage

The P pair (pfet_01v8_lvt, W = 32, L = 2, 64 um2 a device) runs at gm/ID 8 on a 50 uA tail, which gives about 200 uS a side. The N pair (nfet_01v8_lvt, W = 7.5, L = 2, 15 um2) reaches the same inversion coefficient at a full tail. The pairs' drains fold into a summing stage with 50 uA NMOS fold sources and a cascoded pfet_01v8 top mirror. The output branch carries the floating class-AB devices of the output stage between gp and gn. The left branch has none, and the top mirror's gate node is the left cascodes' common drain.

The replica loop has three pairs of at least 60 um2 a device. Tp,ref is a copy of the P pair on a copy of IB. Tp is a copy of the P pair on a copy of the P tail current that the monitor pair sees, and Tn has twice the N pair's W and L on a copy of the N tail. Each replica is unbalanced by 100 mV, taken across a 20 kohm res_high_po at 5 uA, with the P replicas near 0.5 V and Tn near 1.15 V. A second folded-cascode summing stage adds the three differential currents, and its output gmctl drives the N tails. The loop is compensated with 0.45 pF on gmctl.

The monitor pair is a quarter-scale copy of the P pair with its gates on inp and its drains joined. Its current is mirrored four times into the Tp tail. Below about 0.8 V the P pair alone carries IB and gmctl would fall to vss. A follower clamp (xcl3) holds gmctl near the gate voltage at which the N tail carries about 0.4% of IB.

The main N tail (xnt) is 18 um wide against 20 um for the Tn tail (xtnt). This trims the small excess of gmN over the replica's at the top of the range.

## Output stage

The output pair is standard threshold (pfet_01v8 W = 60, nfet_01v8 W = 8, both L = 0.15) to keep the sleep leakage low. Its quiescent current is 150 uA at 0.9 V and gm,out is 3.5 mS. The floating class-AB pair and the second diode of each translinear stack are low threshold, because two standard gate drops do not fit in 1.71 V. The stacks run at 5 uA with their first diodes at one twelfth of the output devices. The Miller capacitors are two 0.4 pF cap_mim_m3_1, with the capm plate on the cascode node.

Because the fold sources are fixed, the output branch current rises from about 25 uA at low common mode to 45 uA once the P pair is off. The floating pair is sized for 30 uA a device, so the quiescent current falls from 177 uA at 0.2 V to 113 uA at 1.6 V, where gm,out is 2.9 mS.

## Power-down

Each cell has its own kit inverter for bias_en. In power-down the bias lines go to the rails, gp is pulled to vdd and gn to vss, the class-AB gate lines are pulled to the rails, and gmctl, ntail and the clamp gate are pulled to vss. The output is left floating.

## Benches

The gm bench closes the follower with a Tian loop probe between out and inn (a series voltage source and a shunt current source, two AC runs, loop gain T = 1/D - 1 with D = 2(i1 v2 - v1 i2) + v1 + i2, where v is v(out) and i is the probe current from out to inn). The hold node is driven from the common-mode source through 200 ohm into the hold capacitor, and the DAC switch is closed. The unity-gain bandwidth is taken at every 0.1 V from 0.2 to 1.6 V.

The stability bench takes the buffer's phase margin in the same way with the DAC switch closed and open. The non-dominant pole is reported as the frequency at which the loop phase reaches -135 deg at 0.9 V, so it lumps the output pole, the fold nodes and the DAC switch into one figure. The mirror pole is the 3 dB corner of the mirror node's impedance, seen by an AC current injected at xbuf.xinput.mirror. The gm loop is measured on a second copy of the two stages whose gmctl and ntail are joined through a probe. Its margin is taken at the common modes where a one-tenth sense copy of the N tail carries more than 1% of a sense copy of IB. A point whose loop gain never reaches 0 dB has no crossover and is left out of the margin and of the printed range.

## Results

Schematic. The bandwidth, margin and pole figures come from the gm and stability benches. The settling, slew, ripple, current and offset figures come from separate decks of the buffer and bias alone, which are not among the project's benches. The settling decks drive the hold node from a source through 200 ohm into the hold capacitor, with the DAC array precharged 1.2 V away (0.3 to 1.5 V and back, both levels). The slew figure is taken between 20 and 80% of a 0.3 to 1.5 V input step with the DAC switch closed.

| figure | tt | ss | ff |
|---|---|---|---|
| unity-gain bandwidth at 0.9 V (MHz) | 34.5 | 27.3 | 42.4 |
| ugb spread, 0.2 to 1.6 V (%) | 3.2 | 4.1 | 2.8 |
| buffer phase margin, worst (deg) | 69.5 | 72.1 | 64.4 |
| phase margin, DAC switch open (deg) | 69.9 | 73.0 | 65.6 |
| non-dominant pole (MHz, times ugb) | 89, 2.6 | 84, 3.1 | 92, 2.2 |
| mirror pole (MHz, times ugb) | 440, 12.8 | 588, 21.6 | 462, 10.9 |
| gm loop phase margin (deg) | 65.9 | 69.0 | 63.7 |
| gm loop range (V) | 0.8 to 1.6 | 0.5 to 1.6 | 1.1 to 1.6 |
| settling to 0.5 mV after the DAC kick (ns) | 13.9 to 21.4 | 14.2 to 30.4 | 12.7 to 14.0 |
| slew, rising and falling (V/us) | 37, 85 | 16, 51 | 81, 125 |
| ripple at the DAC for 50 mVpp at 10 MHz (mVpp) | 6.6 | 2.7 | 5.6 |
| supply current, bias and buffer (uA) | 516 | 325 | 943 |
| power-down current, bias and buffer (nA) | 2.6 | 0.1 | 706 |
| systematic offset at 0.3, 0.9, 1.5 V (mV) | 0.2, 0.2, 0.9 | 0.3, 0.4, 1.0 | 0.8, 0.5, 1.4 |

At tt the supply current splits into 30 uA for the bias, 300 to 315 uA for the input stage and 121 to 185 uA for the output stage.

A fixed-seed mismatch run of 30 samples at tt gives an offset sigma of 2.7, 2.8 and 3.9 mV at 0.3, 0.9 and 1.5 V. The same 30 seeds on the gm bench give a ugb spread from 1.9 to 9.0% (mean 4.6%, sigma 1.9%).

At the fast corner with the supply at 1.71 V (85 C) the ugb spread is 7.6%, because the N pair nears triode at 1.6 V in and the bandwidth there drops to 37.6 MHz against 40.7 MHz at 0.9 V. The phase margin is 64.3 deg, the gm loop margin 65.3 deg, and the settling after the DAC kick 13.7 to 16.5 ns.

## Open items

- The offset sigma at 1.5 V (3.9 mV) is above the 3 mV budget. The top mirror and the fold sources each refer about 2.5 times their Vth mismatch to the input at the top of the range.
- The non-dominant pole by the -135 deg measure is 2.2 to 3.1 times the unity-gain frequency, below the 3 fu target at tt and ff, and the margin at ff is 64.4 deg against a 65 deg target. Raising gm,out by a third moved this measure by less than 5%, so the DAC switch and the fold nodes set it as much as the output pole does.
- A rising step that carries the input from the P-pair range into the N-pair range slews at 50 V/us only up to about 1.1 V. The rest waits for gmctl to climb from the clamp, which takes about 20 ns at tt and longer at ss, so the rising 20 to 80% slew is 37 V/us at tt and 16 V/us at ss against 50 V/us.
- The unity-gain bandwidth at tt is 34.5 MHz against 40 MHz in the budget.
- The output stage draws up to 185 uA at tt against its 150 uA budget, and the buffer with bias 516 uA in all (0.93 mW).
