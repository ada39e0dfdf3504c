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

* ngspice has no periodic noise analysis, so each source is counted once by hand: the hold and
* array capacitors' kT/C as sampled, and the buffer's and bias's share of a .noise run at the
* array while tracking, split by element in model/noise.py, which leaves the switches out
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
let ktc_uv_rms = 1e6*sqrt(1.380649e-23*$kelvin*(1/2e-12 + 1/1e-12))
print ktc_uv_rms

foreach level 0.3 0.9 1.5
  alter vsource dc = $level
  alter vprev dc = $level
  noise v(dac) vsource dec 20 1k 10g 1
  print all > noise_{$level}.txt
end
.endc
.end
