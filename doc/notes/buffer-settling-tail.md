# Slow tail after the DAC kick

For a 1.5 V sample after 0.3 V on the array, the settle bench's output is about 1 mV off at 35 ns and reaches 0.5 mV only at 58.8 ns at tt, while the other direction settles in about 35 ns. The tail decays with a time constant of about 30 ns.

## Cause

A scratch copy of the settle bench at tt (drawn core extracted, bias schematic, before the noise work) saved the buffer's inner nets after the hold edge of that sample. Against their values at the end of hold, in mV:

| after the edge | array | gmctl | ncas | pcas | mirror |
|---|---|---|---|---|---|
| 5 ns | -1199 | -18.9 | -4.43 | 2.41 | 8.93 |
| 40 ns | 0.94 | -8.61 | -2.21 | 1.27 | 4.31 |
| 60 ns | 0.48 | -4.87 | -1.26 | 0.74 | 2.40 |

The kick moves the N tail's control (gmctl) by 19 mV and the cascode gate lines by a few mV, and all of them return with about 30 to 35 ns, as the array's error does. The gate lines carry 1 pF each, which filters their noise, and are held by 5 uA diodes (about 50 uS), so their own time constant is about 20 ns. The gm loop is slower still. The same copy with the input stepped at the start of track instead of 20 ns into hold settled in 58.75 ns against 58.84 ns, so the open switch's feedthrough is not the cause.

## Status

Not mended. A stiffer cascode bias (more current in the diodes) lets more of their noise through the same capacitors, and a faster gm loop costs its phase margin, so the tail is left as it is. The settling row is met with 21 ns to spare at tt.
