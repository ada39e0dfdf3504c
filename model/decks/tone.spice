isahold model check: a near-nyquist full-scale tone on the transistors
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

* 15 cycles in 32 samples at 5 MHz; the array is left at the sample before, as after a conversion
.param tone=2.34375meg delay_deg={-360*tone*200n}

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 {vdd}
vsource vsource 0 sin(0.9 0.7 {tone})
rsource vsource vin_pin 200
vprevious previous 0 sin(0.9 0.7 {tone} 0 0 {delay_deg})
rprev previous vprev 100

.control
set num_threads=1
save v(dac) v(xdut.hold)
tran 0.1n 6.7u
wrdata tone.txt v(dac) v(xdut.hold)
.endc
.end
