isahold held-output noise estimate
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac dac_closed vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2
xclose en 0 0 vdda vdda dac_closed sky130_fd_sc_hd__buf_2

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 {vdd}
ven en 0 {vdd}
vsource vsource 0 dc 0.9 ac 1
rsource vsource vin_pin 200
vprev prev_source 0 0.9

* reads the corner temperature for kT/C
bkelvin kelvin 0 v=temper+273.15

rprev prev_source vprev 100

.control
set num_threads=1

* ngspice has no periodic noise analysis, so the buffer and sampling network
* are taken from .noise at the array while tracking 0.9 V with the array
* switch held closed, and the kT/C of the 2 pF hold and 1 pF array
* capacitors is added on top; the .noise part already holds some of the
* sampling noise, so the sum errs high
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
noise v(dac) vsource dec 20 1k 10g
setplot noise2
let buffer_uv_rms = 1e6*onoise_total
let ktc_uv_rms = 1e6*sqrt(1.380649e-23*$kelvin*(1/2e-12 + 1/1e-12))
let held_uv_rms = sqrt(buffer_uv_rms^2 + ktc_uv_rms^2)
print buffer_uv_rms ktc_uv_rms held_uv_rms
.endc
.end
