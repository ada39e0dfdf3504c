# Output quiescent current fell at the top of the range

In the first output stage the floating class-AB pair was sized for 15 uA a device. The summing stage's output branch carries the fixed fold current less half the P-pair current, so it grows from about 25 uA to 45 uA as the common mode rises and the P pair turns off. The surplus went almost entirely into the NMOS floating device (42 uA against 3 uA in the PMOS one), and the output pair's quiescent current fell from 125 uA at 0.2 V to 57 uA at 1.6 V. gm,out halved with it, and the buffer's phase margin at ff reached its minimum of 62 deg near 1.3 V.

The floating pair is now twice as wide (xabp W = 12, xabn W = 6) and the stacks' first diodes set the output devices at twelve times the stack density. The quiescent current is 177, 152 and 113 uA at 0.2, 0.9 and 1.6 V at tt, and the margin at ff is 64.4 deg. The cost is about 45 uA over the output stage's 150 uA budget at low common mode.
