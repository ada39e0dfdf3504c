# Supply ripple through the PMOS-side Miller capacitor

Once the psr bench fitted the first harmonic over the ripple phase, and its clock buffer moved onto the rippled supply, the held ripple read 9.8 mVpp at ss and 10.6 mVpp at ff with high resistors and capacitors, against 10 mVpp. An AC run with each device on a supply of its own, and another with the hold node floating as it is in hold, put nearly all of it in the buffer and not on the hold node.

The cause was the Miller capacitor from out to cp. cp is the source of the PMOS cascode, one gate drop under pcas, which is decoupled to vdd, so cp follows vdd. At 10 MHz the 0.52 pF capacitor then draws about 33 uS times the ripple through the cascode into gp, against a first-stage transconductance of about 170 uS, which leaves about a fifth of the ripple at the output.

Both Miller capacitors now go to cn, the NMOS cascode source, which follows vss. The psr bench gives 2.2 / 2.6 / 2.8 mVpp at tt / ss / ff and 1.8 mVpp at ff with high resistors and capacitors. The buffer's phase margin rose to 79 / 82 / 73 deg. The N pair's current now reaches the Miller node through the class-AB control, which left the bandwidth 12% low at the top of the range, so xnt went from 15.5 to 18 um and the spread is 3.8 / 4.5 / 9.5%. With the same DAC load the .noise estimate is 266 uV at tt against 265 uV with the capacitors split as before. All figures are scratch runs of the project's benches on the schematic.
