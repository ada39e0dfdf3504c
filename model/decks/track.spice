isahold model block run: tracking, pedestal, aperture and static error at five levels
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 {vdd}

* a warm-up sample at 0.9 V, then 0.2, 1.6, 0.55, 1.25 and 0.9 V, so the steps between samples differ in
* size and sign; each level takes a 10 mV step 50 ns into its track and is left 50 ns into its hold
* then the same levels again, each passed at the hold edge by a rising and then by a falling 5 mV/ns ramp
* the array follows the source, so no sample is kicked
vsource vsource 0 pwl(0 0.9 350n 0.9 350.1n 0.2 450n 0.2 450.1n 0.21 550n 0.21 550.1n 1.6 650n 1.6
+ 650.1n 1.61 750n 1.61 750.1n 0.55 850n 0.55 850.1n 0.56 950n 0.56 950.1n 1.25 1050n 1.25 1050.1n
+ 1.26 1150n 1.26 1150.1n 0.9 1250n 0.9 1250.1n 0.91 1350n 0.91 1350.1n 0.1 1480n 0.1 1505n 0.225
+ 1550n 0.225 1550.1n 1.5 1680n 1.5 1705n 1.625 1750n 1.625 1750.1n 0.45 1880n 0.45 1905n 0.575 1950n
+ 0.575 1950.1n 1.15 2080n 1.15 2105n 1.275 2150n 1.275 2150.1n 0.8 2280n 0.8 2305n 0.925 2350n
+ 0.925 2350.1n 0.25 2490n 0.25 2505n 0.175 2550n 0.175 2550.1n 1.65 2690n 1.65 2705n 1.575 2750n 1.575
+ 2750.1n 0.6 2890n 0.6 2905n 0.525 2950n 0.525 2950.1n 1.3 3090n 1.3 3105n 1.225 3150n 1.225 3150.1n 0.95
+ 3290n 0.95 3305n 0.875 3350n 0.875)
rsource vsource vin_pin 200
rprev vsource vprev 100

.control
set num_threads=1
save v(vsource) v(vin_pin) v(xdut.hold) v(dac) v(strobe) v(clk_buf)
tran 0.1n 3.4u
wrdata track.txt v(vsource) v(vin_pin) v(xdut.hold) v(dac) v(strobe) v(clk_buf)
.endc
.end
