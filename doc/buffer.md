# Buffer

The buffer is a unity-gain follower from the hold node (inp) to the DAC switch (out). A complementary rail-to-rail input stage feeds a folded-cascode summing stage, and a class-AB push-pull output stage drives the load. The Duque-Carrillo replica loop of "Design of a Reusable Rail-to-Rail Operational Amplifier", section 2, sets the N-pair tail so that gmP + gmN equals the reference gm of a replica P pair at the nominal tail current. The output stage is compensated by Miller capacitors from out into the source node of the summing stage's NMOS cascode, the cascode compensation of section 1 of "A Compact Folded-cascode Operational Amplifier with Class-AB Output Stage" taken on the NMOS side only. cells/buffer.spice ties the two stages together and is the drawn block. The gm loop closes outside it, in the core, where gmctl is joined to ntail.

## Ports

| subcircuit | ports |
|---|---|
| buffer | inp inn out gmctl ntail pbias nbias bias_en vdd vss |
| input_stage | inp inn gp gn cn gmctl ntail pbias nbias bias_en vdd vss |
| output_stage | gp gn cn out pbias nbias bias_en vdd vss |

| port | function |
|---|---|
| inp | hold node, gate of the main pairs and of the monitor pair |
| inn | feedback input, tied to out at the top level |
| gp, gn | gates of the output PMOS and NMOS, the two ends of the summing stage's output branch |
| cn | source node of the output branch's NMOS cascode, where the Miller capacitors land |
| gmctl | output of the replica summing stage (the constant-gm control) |
| ntail | gate of the N-pair and Tn tails, tied to gmctl in the core, so the stability bench can put its loop probe between the two on the drawn buffer |
| pbias, nbias | gate lines from the bias cell, 5 uA per pfet_01v8_lvt W = 10, L = 1 unit and per nfet_01v8 W = 3, L = 2 unit |
| bias_en | high for operation, while low turns every current off and leaves out floating |

## Input stage

The P pair (pfet_01v8_lvt, W = 32, L = 2, 64 um2 a device) runs at gm/ID 8 on a 50 uA tail, which gives about 200 uS a side. The N pair (nfet_01v8_lvt, W = 15, L = 2, 30 um2) runs at gm/ID 16 and carries about 11 uA a side once it provides all of gm,ref at the top of the range. The pairs' drains fold into a summing stage with 46 uA NMOS fold sources and a cascoded pfet_01v8 top mirror. The output branch carries the floating class-AB devices of the output stage between gp and gn. The left branch has none, and the top mirror's gate node is the left cascodes' common drain.

The fold sources (nfet_01v8, W = 30, L = 5) sit on their own gate line nfold, a pbias unit into an nfet_01v8 diode of W = 3, L = 4. This runs them at gm/ID 7.7, where nbias would give 12, so their gm is about a third lower, and with 2.5 times the area their share of the offset is less than half. The top mirror (W = 32, L = 1.67) runs at gm/ID 10 at low common mode and 6.4 at the top, where it carries the fold current plus half the N tail. ncas comes from a diode of L = 6, which keeps the L = 5 fold sources in saturation at ss. Each cascode gate line (ncas, pcas) has 1 pF of cap_mim_m3_1 to its own rail, because the cascodes pass their gate noise into the summing nodes and on to out. The offset sizing and the attempts behind it are in Buffer offset attempts.

The replica loop has three pairs of at least 60 um2 a device. Tp,ref is a copy of the P pair on a copy of IB. Tp is a copy of the P pair on a copy of the P tail current that the monitor pair sees, and Tn (W = 30, L = 4) has twice the N pair's W and L on a copy of the N tail. Each replica is unbalanced by 100 mV, taken across a 20 kohm res_high_po at 5 uA, with the P replicas near 0.5 V and Tn near 1.15 V. A second folded-cascode summing stage adds the three differential currents, and its output gmctl drives the N tails. The loop is compensated with 0.45 pF on gmctl.

The monitor pair is a quarter-scale copy of the P pair with its gates on inp and its drains joined. Its current is mirrored four times into the Tp tail. Below about 0.8 V the P pair alone carries IB and gmctl would fall to vss. A follower clamp (xcl3) holds gmctl near the gate voltage at which the N tail carries about 0.4% of IB.

The main N tail (xnt) is 18 um wide against 20 um for the Tn tail (xtnt). The N pair's signal enters the output branch at the PMOS cascode and reaches the Miller node through the class-AB control, so the same gm gives it a little less bandwidth than the P pair. 18 um sets the bandwidth at 1.6 V level with that at 0.2 V (Supply ripple through the PMOS-side Miller capacitor).

## Output stage

The output pair is standard threshold (pfet_01v8 W = 60, nfet_01v8 W = 8, both L = 0.15) to keep the sleep leakage low. Its quiescent current is 150 uA at 0.9 V and gm,out is 3.5 mS. The floating class-AB pair and the second diode of each translinear stack are low threshold, because two standard gate drops do not fit in 1.71 V. The stacks run at 5 uA with their first diodes at one twelfth of the output devices. The Miller capacitors are two 0.52 pF cap_mim_m3_1 from out to cn, with the capm plate on cn. The PMOS cascode's source cp sits one gate drop under pcas, which is decoupled to vdd, so cp follows vdd. A Miller capacitor on cp drew the supply ripple through the cascode into gp and left about a fifth of it at the held output at 10 MHz, so both capacitors go to cn.

Because the fold sources are fixed, the output branch current rises from about 21 uA at low common mode to 46 uA once the P pair is off. The floating pair is sized for 30 uA a device, so the quiescent current falls from 176 uA at 0.2 V to 111 uA at 1.6 V.

## Power-down

Each cell has its own kit inverter for bias_en. In power-down the bias lines go to the rails, gp is pulled to vdd and gn to vss, the class-AB gate lines are pulled to the rails, and gmctl, ntail, nfold and the clamp gate are pulled to vss. The output is left floating.

## Benches

The gm bench closes the follower with a Tian loop probe between out and inn (a series voltage source and a shunt current source, two AC runs, loop gain T = 1/D - 1 with D = 2(i1 v2 - v1 i2) + v1 + i2, where v is v(out) and i is the probe current from out to inn). The hold node is driven from the common-mode source through 200 ohm into the hold capacitor, and the DAC switch is closed. The unity-gain bandwidth is taken at every 0.1 V from 0.2 to 1.6 V.

The stability bench takes the buffer's phase margin in the same way with the DAC switch closed and open. The non-dominant pole is reported as the frequency at which the loop phase reaches -135 deg at 0.9 V, so it lumps the output pole, the fold nodes and the DAC switch into one figure. The mirror pole is the 3 dB corner of the mirror node's impedance, seen by an AC current injected at xbuf.xinput.mirror. The gm loop is measured on a second buffer whose gmctl and ntail ports are joined through a probe. Its margin is taken at the common modes where a one-tenth sense copy of the N tail carries more than 1% of a sense copy of IB. A point whose loop gain never reaches 0 dB has no crossover and is left out of the margin and of the printed range.

## Results

Extracted buffer (capacitance only), with the switch and hold capacitor extracted and the bias from its schematic. The figures come from the `signoff run signoff/isahold.toml` of one `.ci/run` of a clean clone, the same run as the datasheet's.

| figure | tt | ss | ff |
|---|---|---|---|
| unity-gain bandwidth at 0.9 V (MHz) | 27.4 | 21.5 | 35.6 |
| ugb spread, 0.2 to 1.6 V (%) | 3.3 | 5.8 | 11.8 |
| buffer phase margin, worst (deg) | 78.3 | 80.6 | 73.3 |
| phase margin, DAC switch open (deg) | 79.0 | 81.7 | 73.9 |
| non-dominant pole (MHz, times ugb) | 97, 3.5 | 104, 4.8 | 93, 2.6 |
| mirror pole (MHz, times ugb) | 267, 9.7 | 310, 14.4 | 265, 7.4 |
| gm loop phase margin (deg) | 56.3 | 59.3 | 54.3 |
| gm loop range (V) | 0.8 to 1.6 | 0.5 to 1.6 | 1.0 to 1.6 |
| settling, hold edge to 0.5 mV (ns) | 58.9 | 42.5 | 35.2 |
| held ripple for 50 mVpp at 10 MHz (mVpp) | 2.93 | 3.37 | 3.61 |
| held noise, .noise estimate with kT/C, worst of 0.3, 0.9 and 1.5 V (uV rms) | 307 | 275 | 356 |
| static error, output minus input off its best line, 0.2 to 1.6 V (mV) | 0.63 | 0.71 | 2.02 |

Over 1.71 and 1.89 V and 0 and 85 C at every corner the buffer's margin stays at or above 72.9 deg, the gm loop's at or above 53.7 deg, and settling at or below 65.7 ns (project rows with `at`). In the same run the 30 mismatch seeds at tt give offsets with pedestal within -6.97 to 5.95, -7.76 to 5.60 and -9.17 to 9.49 mV at 0.3, 0.9 and 1.5 V as mean plus and minus three sigma (against 15 mV), a ugb spread from 2.1 to 9.1% (limit 15%), and a tone through the static error alone of 56.0 to 88.8 dB, 39.3 dB as mean minus three sigma (the stretch row static_sfdr_mismatch, at least 62 dB). The macro draws 0.87 mW at tt on the power bench.

The class-AB control has no loop of its own to probe. Each floating device is a common-gate stage whose gate sits on a fixed stack voltage, so its only feedback is at its own source node, one node and one pole; its action is inside the buffer loop that the probe between out and inn measures.

Before the buffer was drawn, its schematic carried estimated wire loads on out, gp and gn; these were removed, and the extracted netlist carries the drawn wiring (1806 fF in all). The layout is described in Layout of the core.

The slew figures of the earlier buffer-only decks (37 and 85 V/us rising and falling at tt) were not repeated after the Miller capacitors grew from 0.4 to 0.52 pF, so the part of the slew set by the tail current and Cc is now about a quarter lower. The systematic offset of the buffer alone was last taken on the first build's schematic (0.2 to 1.9 mV) and was not repeated.

## Open items

- The offset sigma at 1.5 V (3.1 mV) sits at the 3 mV budget, and the top mirror still gives most of it.
- The DAC history figure at tt (0.45 mV against 0.5 mV) has the least room of the project's rows, and its cause is the gm loop. At 0.9 V gmctl sits near the clamp (0.53 V). After a track step down from 1.5 V it comes back to the clamp slowly, and at the hold edge it is still 3.4 mV above its value after a track at 0.9 V. Its drift during hold moves the N pair's gate charge, which sits on the hold node, so the two held values part by 0.34 mV on hold itself and 0.45 mV at the output by the end of hold. This comes from a scratch copy of the settle deck at tt on the extracted core that printed hold, out and gmctl at the two hold edges; it is not part of the benches. A faster return of gmctl to the clamp would widen this margin.
- The ugb spread at ff (11.8%) is wider on the extracted buffer than on the schematic (9.5%): the bandwidth at 0.2 V is 31.4 MHz against 35.6 MHz at 0.9 V. It meets the 20% row with room.
- The non-dominant pole by the -135 deg measure is 2.6 times the unity-gain frequency at ff, below the 3 fu target, and 3.5 and 4.8 times at tt and ss.
- The unity-gain bandwidth at tt is 27.4 MHz against 40 MHz in the budget.
- The held noise estimate (307 uV at tt, 356 uV at ff, worst at 0.3 V) is above the 200 uV stretch row. The Miller node's cascode, the fold sources and the top mirror share it, and the recorded attempts cost settling or offset (Held noise above the stretch row).
- The static error (0.63 / 0.71 / 2.02 mV at tt / ss / ff) misses the 0.2 mV row. At tt the top mirror's drains sit 18 mV apart, and at ff the summing stage's PMOS side runs out of room where the N pair carries (Buffer output bends where the pairs hand over). Over mismatch the P pair holds 60% of the bend's variance and the N pair 32% (Buffer static bend from mismatch).
- The P pair's gate charge on the hold node gives about 0.5 ns of the sampling instant's move with level (Sampling instant moves with the input level).
- The output stage draws up to 185 uA at tt against its 150 uA budget.
