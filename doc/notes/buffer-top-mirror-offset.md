# Top mirror dominated the buffer offset

The first summing stage used pfet_01v8_lvt for the top mirror (xml, xmr) at W = 40 um and L = 1 um. A fixed-seed mismatch run of the buffer alone at tt gave an offset sigma of 3.75, 4.04 and 6.29 mV at 0.3, 0.9 and 1.5 V, against a random budget of 3 mV. The offset sensitivity to a gate shift on one device of each pair, multiplied by the model's Vth mismatch of that pair, splits the 1.5 V sigma as follows.

| pair | devices | sensitivity at 1.5 V | pair sigma (mV) | contribution (mV) |
|---|---|---|---|---|
| n pair | xn1, xn2 | 0.99 | 1.99 | 2.0 |
| fold sources | xfl, xfr | 2.80 | 0.61 | 1.7 |
| top mirror | xml, xmr | 2.49 | 2.44 | 6.1 |

The mirror carries the fold current plus half the N tail at the top of the range, so its gm is 2.5 times the input gm there. Shrinking its area at the same current raised the mirror pole but not the offset enough (W = 16, L = 1.4 gave 4.35 mV at 1.5 V with 2.9 mV systematic offset at tt and 13.5 mV at ff, because the mirror then leaves saturation at ff). A lower pcas for more mirror headroom squeezed the right PMOS cascode against gp, which sits only 0.5 V below vdd at ff.

The top mirror is now pfet_01v8 at the same size. Its Vth mismatch coefficient is about half that of pfet_01v8_lvt, and its higher threshold still leaves the mirror node at 0.47 V at ss, 1.71 V and 1.5 V in. The replica summing stage's mirror (xrml, xrmr) was changed the same way, because its mismatch shows up directly as a gm error in the constant-gm loop.

The mirror was later resized to W = 32, L = 1.67 um to lower its referred offset further, which leaves the mirror node at 0.38 V at ss and 1.5 V in. Buffer offset attempts records the steps.
