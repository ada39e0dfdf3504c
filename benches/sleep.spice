isahold sleep current with the clock running
.include ../cells/isahold.spice
.include ../build/flow/sequencer_cells.spice
.include dac_load.spice

* macro as isahold connects it, with the routed sequencer's kit cells (clock tree included) in place of d_cosim
* so that their clock and leakage currents reach vddm
xclock clk 0 0 vddm vddm clk_buf sky130_fd_sc_hd__buf_2
xsequencer clk_buf en bias_en ready vddm 0 sequencer_cells
xcore vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 0
vsource vsource 0 0.9
rsource vsource vin_pin 200
vprev prev_source 0 0.3

rprev prev_source vprev 100

.control
set num_threads=1
save i(vddm)
tran 0.5n 2u
let stop = time[length(time) - 1]
if stop < 1.99e-6
  echo "error: the run stopped at $&stop"
  quit 1
end
meas tran supply avg i(vddm) from=1u to=2u
let idd_ua = -1e6*supply
print idd_ua
.endc
.end
