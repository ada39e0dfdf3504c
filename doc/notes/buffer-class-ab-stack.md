# Class-AB bias stacks did not fit the supply

The first output stage used standard-threshold devices throughout, including the floating class-AB pair and the second diode of each translinear stack. Each stack then needs one output-device gate drop plus one floating-device gate drop, and the pfet_01v8 drops at L = 0.15 and 0.5 um add to about 1.9 V at moderate inversion. The PMOS stack bottomed out (vbp at 0.02 V instead of about 0.4 V) and the NMOS stack top sat at 1.66 V, so the output pair had no defined quiescent current.

The floating devices (xabp, xabn) and their stack replicas (xbp2, xbn2) are now pfet_01v8_lvt and nfet_01v8_lvt at L = 0.5 um. The output pair itself stays standard threshold to keep the sleep leakage low. With this change vbp sits at 0.39 V and vbn at 1.54 V at tt, and both stacks keep their current down to 1.71 V at ss.
