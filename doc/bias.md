# Bias

The bias cell is a constant-gm beta multiplier of pfet_01v8_lvt at L = 2 um, the input pair's length, with the degeneration resistor in res_high_po. The diode device xm1 runs at the P pair's current density (gm/ID 8), and xm2 is four times wider with about 15 kohm in its source, so gm of xm1 is set by the resistor. The input stage's Tp,ref runs on a copy of IB from the same lines, so the buffer's reference gm follows the resistor and its temperature coefficient.

An NMOS mirror (nfet_01v8, W = 6, L = 2) closes the loop and gives nbias directly. A third NMOS branch feeds a pfet_01v8_lvt diode (W = 20, L = 1), which gives pbias. One unit in the other cells is 5 uA: pfet_01v8_lvt W = 10, L = 1 on pbias, or nfet_01v8 W = 3, L = 2 on nbias.

## Ports

| port | function |
|---|---|
| pbias | PMOS gate line, at vdd when disabled |
| nbias | NMOS gate line, at vss when disabled |
| bias_en | high for operation |
| vdd, vss | supply |

## Start-up and power-down

The start-up node su is pulled up by a long pfet_01v8 (W = 0.42, L = 8) and down by xs2, a copy of the mirror device xm3 at two thirds of its width (W = 4, L = 2). While nbias is low, su turns on xs3, which pulls pg down and starts the loop. Once the loop runs, xs2 can sink several microamps against the pull-up's 1 to 3 uA, so su falls to a few tens of mV at every corner and crossing and xs3 is off. A pull-down sized by its threshold instead (W = 1, L = 1) left su at 0.6 to 0.8 V at ss, 1.89 V and 0 C, where the start-up kept feeding pg and the bias rang with the buffer attached (Start-up left on at ss, 1.89 V and 0 C).

In power-down pg and pbias are pulled to vdd, nbias and su to vss, and the start-up pull-up is off, so no path draws current.

## Results

From the startup bench in one whole `signoff run signoff/isahold.toml` (schematic). The bias is loaded by the buffer. settle_ns is the longer of two times: from the end of a 3 us supply ramp with bias_en high, and from the bias_en release after 2 us of power-down, until the bias cell's supply current stays within 1% of its final value. The bench uses gear integration, because the trapezoidal method rings on the supply current at every step and hides the 1% band.

| figure | tt | ss | ff |
|---|---|---|---|
| bias cell current (uA) | 29.9 | 22.0 | 43.9 |
| settling after bias_en release (ns) | 241 | 310 | 196 |
| settling after the supply ramp (ns) | 0 | 0 | 0 |

After the ramp the current is already within 1% before vdd reaches its final value, because the beta multiplier's current depends little on the supply. A scratch run at the fast corner with the supply at 1.71 V, on the buffer before its offset changes, drew 42.3 uA and settled in 229 ns.

The bias current moves by a factor of two between ss and ff (res_high_po high and cold against low and hot), and the buffer's unity-gain bandwidth follows it from 21 to 33 MHz.
