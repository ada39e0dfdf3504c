hold capacitor seen from the hold node
.include ../cells/hold_cap.spice

xdut hold 0 hold_cap

* hold node biased at mid-supply, driven through the 200 ohm source, current sensed at the node
vsource source 0 dc {vdd/2} ac 1
rsource source feed 200
vsense feed hold dc 0

.control
set num_threads=1
save v(hold) i(vsense)
ac lin 1 1meg 1meg
let admittance = i(vsense) / v(hold)
let hold_pf = 1e12 * imag(admittance) / (2 * pi * real(frequency))
print hold_pf
.endc
.end
