# SFDR near Nyquist below the stretch row

The stretch row sfdr asks for 62 dB on the model for a full-scale 31-in-64 tone at every corner, and the project row transistor_tone for 62 dB on the extracted core for a 15-in-32 tone at tt. A `signoff sim signoff/isahold.toml model --corner tt` run on the drawn core extracted, with the bias from its schematic, gave 48.8 dB on the model, 49.1 dB on the model's short tone and 49.2 dB on the transistors, with the second harmonic largest.

## Cause

The model bench splits the tone in two. With the buffer's static error held flat, the model gives 49.1 dB (sfdr_sampling_db), and with the sampling instant held fixed it gives 57.2 dB (sfdr_fixed_instant_db), both in the run above. The sampling instant's move with level sets the figure. It moves by about 0.7 ns over 0.2 to 1.6 V on the aperture bench, where the architecture's budget is 0.15 ns. About 0.5 ns of it is the buffer's: the P pair's gate charge on the hold node returns as the buffer's output catches up after the hold edge, at the levels the P pair carries and not above them (Sampling instant moves with the input level). The rest is the switch's slower gate fall at low levels. The buffer's bend where the pairs hand over (0.63 mV at tt against 0.2 mV) sets the second limit.

## Attempts

| attempt | change | figure | result |
|---|---|---|---|
| 1 | model takes the aperture from ramps at the hold edge, rising and falling | model 48.8 dB, transistors 49.2 dB at tt, 0.14 dB apart | the model now reads the transistors' tone, and the row is missed by the design, not by the model |
| 2 | switch gate discharge mirrored from the cascode bias, so the gate falls at one rate at every level (attempt 9 of the aperture notes), drawn | transistors 49.1 dB at tt, against 49.2 dB before; core aperture spread 0.669 ns against 0.689 | not kept: the switch's own spread fell, the buffer's step stayed, and a switch junction was forward-biased by 0.341 V at ss, 1.89 V and 0 C |
| 3 | low-threshold top mirror in the buffer, drawn (Buffer output bends where the pairs hand over) | tone through the static error 74.9 / 72.3 / 52.4 dB at tt / ss / ff, against 63.6 / 64.0 / 55.4 dB | not kept: worse at ff, and the model's tone stays near 49 dB because the sampling instant holds it there |

## Result

The row stays missed at about 49 dB. Meeting it needs the buffer's P-pair charge kept off the hold node after the edge (a faster buffer in track, a smaller P-pair gate, or the N pair's gate charge made to match it so the delay does not move with level), then the switch's gate fall made level-independent without the junction hazard, and the buffer's bend at ff taken down by room on the PMOS side of its summing stage.
