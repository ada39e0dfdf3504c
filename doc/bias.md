# Bias

The bias cell is a constant-gm beta multiplier of pfet_01v8_lvt at L = 2 um, the input pair's length, with the degeneration resistor in res_high_po. The diode device xm1 runs at the P pair's current density (gm/ID 8), and xm2 is four times wider with about 15 kohm in its source, so gm of xm1 is set by the resistor. The input stage's Tp,ref runs on a copy of IB from the same lines, so the buffer's reference gm follows the resistor and its temperature coefficient.

An NMOS mirror (nfet_01v8, W = 6, L = 2) closes the loop and gives nbias directly. The mirror's gate is the port nloop, so that the loop can be broken outside the cell. A third NMOS branch feeds a pfet_01v8_lvt diode (W = 20, L = 1), which gives pbias. One unit in the other cells is 5 uA: pfet_01v8_lvt W = 10, L = 1 on pbias, or nfet_01v8 W = 3, L = 2 on nbias.

## Ports

| port | function |
|---|---|
| pbias | PMOS gate line, at vdd when disabled |
| nbias | NMOS gate line, at vss when disabled |
| nloop | gate of the mirror xm4 that closes the loop; joined to nbias at the level above, and broken there by the stability bench's probe |
| bias_en | high for operation |
| vdd, vss | supply |

## Start-up and power-down

The start-up node su is pulled up by a long pfet_01v8 (W = 0.42, L = 8) and down by xs2, a copy of the mirror device xm3 at two thirds of its width (W = 4, L = 2). While nbias is low, su turns on xs3, which pulls pg down and starts the loop. Once the loop runs, xs2 can sink several microamps against the pull-up's 1 to 3 uA, so su falls to a few tens of mV at every corner and crossing and xs3 is off. A pull-down sized by its threshold instead (W = 1, L = 1) left su at 0.6 to 0.8 V at ss, 1.89 V and 0 C, where the start-up kept feeding pg and the bias rang with the buffer attached (Start-up left on at ss, 1.89 V and 0 C).

In power-down pg and pbias are pulled to vdd, nbias and su to vss, and the start-up pull-up is off, so no path draws current.

## Loop margin

The beta multiplier is a positive feedback loop: a rise of nloop draws more current from pg, which turns xm2 further on and raises nbias. It is stable where its loop gain stays below unity at every frequency, and the gain is about -0.5 at dc by the beta multiplier's own arithmetic. The stability bench breaks the loop between nbias and nloop with a Tian probe, with the bias lines loaded by two buffers, and prints bias_loop_margin_db, how far the loop gain stays below 0 dB over 100 Hz to 2 GHz, and bias_loop_dc_gain. The start-up is off once the loop runs, so it adds nothing to this loop. When the start-up stayed on at ss, 1.89 V and 0 C, it closed a second loop through su, xs3 and the mirror, which rang at about 20 MHz with the buffer's bias lines as its load (Start-up left on at ss, 1.89 V and 0 C).

## Results

From one whole `signoff run signoff/isahold.toml` (the bias from its schematic, the buffer extracted). The bias is loaded by the buffer. settle_ns is the longer of two times: from the end of a 3 us supply ramp with bias_en high, and from the bias_en release after 2 us of power-down, until the bias cell's supply current stays within 1% of its final value. The bench uses gear integration, because the trapezoidal method rings on the supply current at every step and hides the 1% band.

| figure | tt | ss | ff |
|---|---|---|---|
| bias cell current (uA) | 29.9 | 22.0 | 43.9 |
| settling after bias_en release (ns) | 268 | 364 | 216 |
| settling after the supply ramp (ns) | 0 | 0 | 0 |
| loop gain below unity, bias_loop_margin_db (dB) | 5.23 | 5.44 | 5.00 |
| loop gain at dc | -0.547 | -0.534 | -0.562 |

After the ramp the current is already within 1% before vdd reaches its final value, because the beta multiplier's current depends little on the supply. At ss it moves from 22.0 uA at 1.71 V to 23.3 uA at 1.89 V (crossings, doc/crossings.md). Over 1.71 and 1.89 V and 0 and 85 C at every corner, start-up takes at most 364 ns and the loop gain stays at least 4.9 dB below unity (project rows bias_startup_supply and bias_loop_margin).

The bias current moves by a factor of two between ss and ff (res_high_po high and cold against low and hot), and the buffer's unity-gain bandwidth follows it from 21.5 to 35.6 MHz.
