isahold offset with pedestal
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 {vdd}

* samples 0.3, 0.9, 1.5, each after the one before on the array, the input moving as track begins
* then a 0.3 V sample, held while the input steps 1.2 V, for the open switch's feedthrough
vsource vsource 0 pwl(0 0.3 200n 0.3 200.1n 0.9 400n 0.9 400.1n 1.5 600n 1.5 600.1n 0.3 730n 0.3 730.1n 1.5)
rsource vsource vin_pin 200
vprev prev_source 0 pwl(0 1.5 200n 1.5 200.1n 0.3 400n 0.3 400.1n 0.9 600n 0.9 600.1n 1.5)

rprev prev_source vprev 100

.control
set num_threads=1
save v(dac) v(xdut.hold)
tran 0.1n 800n

meas tran held_0p3 find v(dac) at=198e-9
let at_0p3_mv = 1000*(held_0p3 - 0.3)
meas tran held_0p9 find v(dac) at=398e-9
let at_0p9_mv = 1000*(held_0p9 - 0.9)
meas tran held_1p5 find v(dac) at=598e-9
let at_1p5_mv = 1000*(held_1p5 - 1.5)

* pedestal on the hold node, from just before the edge to 30 ns after it
meas tran before_0p3 find v(xdut.hold) at=99.9e-9
meas tran after_0p3 find v(xdut.hold) at=130e-9
let pedestal_0p3_mv = 1000*(after_0p3 - before_0p3)
meas tran before_0p9 find v(xdut.hold) at=299.9e-9
meas tran after_0p9 find v(xdut.hold) at=330e-9
let pedestal_0p9_mv = 1000*(after_0p9 - before_0p9)
meas tran before_1p5 find v(xdut.hold) at=499.9e-9
meas tran after_1p5 find v(xdut.hold) at=530e-9
let pedestal_1p5_mv = 1000*(after_1p5 - before_1p5)

* feedthrough of the 1.2 V input step at 730 ns into the held node, after its pedestal
* the hold node's leakage droop is read after the step and taken out, because at ff it is
* about 4 uV/ns, a quarter of a millivolt over the window
meas tran before_step find v(xdut.hold) at=729.9e-9
meas tran late_step find v(xdut.hold) at=760e-9
meas tran after_step find v(xdut.hold) at=798e-9
let droop = (after_step - late_step)/38e-9
let feedthrough_mv = 1000*(after_step - droop*(798e-9 - 729.9e-9) - before_step)

print at_0p3_mv at_0p9_mv at_1p5_mv
print pedestal_0p3_mv pedestal_0p9_mv pedestal_1p5_mv
print feedthrough_mv
.endc
.end
