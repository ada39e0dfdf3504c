# Model tone without the aperture

The model's first near-Nyquist tone at tt gave 62.7 dB SFDR (31 cycles in 64 samples), fitted to scratch runs of its block decks at tt, where the transistors' short tone (15 cycles in 32 samples, a scratch run of model/decks/tone.spice on the drawn core extracted with the bias from its schematic) gave 49.2 dB with the second harmonic largest. The model then carried only the tracking time constant and the pedestal against level.

Cause. The switch opens about 1.2 to 1.9 ns after the clock edge, later at low levels, because the gate has further to fall before the switch turns off there. A near-Nyquist full-scale tone moves by up to 10 mV/ns, so a sampling instant that moves by 0.75 ns over the range is a second-order error of about 2.5 mV. The tracking time constant changes by only about 0.17 ns over the range and the static pedestal is nearly linear, so neither explains the harmonic.

Fix. The track run passes each of its five levels with a 5 mV/ns ramp at the hold edge, and the aperture at each level is the held error against the still level over the slope, plus the tracking time constant. The model samples vin at t + ta(v). In the model bench of the whole `signoff run signoff/isahold.toml` at tt, the model's short tone then gave 47.8 dB against the transistors' 49.2 dB, and its 64-sample tone 47.5 dB, below the 62 dB stretch row. Making the aperture flat over the range (a gate fall that is steeper near the threshold, or a switch turned off by a level-shifted edge) is the change that the stretch row would need, and it was not made.
