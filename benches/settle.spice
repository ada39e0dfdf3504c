isahold settling after the dac kick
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

* samples 1.5, 0.3, 1.5, 0.9, 0.9 with the array left at 0.3, 1.5, 0.3, 0.3, 1.5
vsource vsource 0 pwl(0 1.5 120n 1.5 120.1n 0.3 320n 0.3 320.1n 1.5 520n 1.5 520.1n 0.9)
rsource vsource vin_pin 200
vprev prev_source 0 pwl(0 0.3 120n 0.3 120.1n 1.5 320n 1.5 320.1n 0.3 720n 0.3 720.1n 1.5)

rprev prev_source vprev 100

.control
set num_threads=1
save v(dac) v(vout)
tran 0.1n 1u

* time from each hold edge until the array stays within 0.5 mV of its final value
let worst = 0
compose edges values 300e-9 500e-9
let k = 0
while k < 2
  let edge = edges[k] + 50e-12
  let stop = edges[k] + 99.5e-9
  let final = -1
  meas tran final find v(dac) at=$&stop
  let error = abs(v(dac) - final)
  let settled = -1
  meas tran settled when error=0.5e-3 cross=last from=$&edge to=$&stop
  if final < 0 | settled < 0
    echo "error: no 0.5 mV crossing after the edge at $&edge"
    quit 1
  end
  let took = settled - edge
  if took > worst
    let worst = took
  end
  let k = k + 1
end
let settle_ns = 1e9*worst

* the same input after 0.3 and 1.5 on the array, at the output and on the array
meas tran after_low find v(vout) at=799.5e-9
meas tran after_high find v(vout) at=999.5e-9
let history_mv = 1000*abs(after_high - after_low)
meas tran array_low find v(dac) at=799.5e-9
meas tran array_high find v(dac) at=999.5e-9
let history_array_mv = 1000*abs(array_high - array_low)
let array_gap_mv = 1000*max(abs(array_low - after_low), abs(array_high - after_high))
print settle_ns history_mv history_array_mv array_gap_mv

* waveforms at the array and the output
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(dac) v(vout)
.endc
.end
