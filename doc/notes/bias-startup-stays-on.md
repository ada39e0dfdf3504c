# Start-up left on at ss, 1.89 V and 0 C

At ss, 1.89 V and 0 C the bias current swung between 28.4 and 35.4 uA at about 20 MHz and never settled, with the buffer attached as its load (scratch run of the start-up bench, 6 us). The start-up node su sat between 0.63 and 0.84 V instead of near vss. The pull-up xs1 (W/L = 0.42/8) gives more current at 1.89 V and 0 C than the old xs2 (1/1) could sink with nbias at 0.73 V, so xs3 kept pulling pg down. That closed a second loop through su, xs3 and the mirror, which rang with the buffer's bias lines as its load, and it made the bias current at ss rise from 22.0 uA at 1.71 V to 31.3 uA at 1.89 V.

xs2 is now 4/2, a copy of xm3 (6/2) at two thirds of its width, so its pull-down is set by the bias current and not by a threshold. In the same scratch run su sits at 18 mV (1.71 V) and 28 mV (1.89 V), the current is steady, and it moves from 21.97 to 23.29 uA over the supply range.
