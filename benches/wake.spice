isahold wake-up from sleep, cold and after an active burst at another level
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk en ready strobe vddm 0 isahold
xdac vout dac strobe vprev vdda 0 dac_load

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)

* a cold wake at 30 ns, samples of 1.5 V, sleep from 3.01 us, and a second wake at 3.4 us
* into samples of 0.3 V with the array left at 1.5 V
ven en 0 pwl(0 0 30n 0 30.1n {vdd} 3.01u {vdd} 3.0101u 0 3.4u 0 3.4001u {vdd})
vsource vsource 0 pwl(0 1.5 3.2u 1.5 3.2001u 0.3)
rsource vsource vin_pin 200
vprev prev_source 0 pwl(0 0.3 3.2u 0.3 3.2001u 1.5)

rprev prev_source vprev 100

.control
set num_threads=1
save v(dac) v(ready) v(en)
save v(xdut.xcore.nbias)

* a 0.5 ns step limit, because the 0.2 ns output step would otherwise bound every step of the 6.45 us run
tran 0.2n 6.45u 0 0.5n

* each wake, from en rising to ready, and the first hold that ends after ready against one a microsecond later
let ready_ns = -1
let ready_error_mv = -1
let k = 1
while k < 3
  let enabled = -1
  let ready_at = -1
  meas tran enabled when v(en)=0.85 rise=$&k
  meas tran ready_at when v(ready)=0.85 rise=$&k
  if enabled < 0 | ready_at < 0
    echo "error: no en or ready edge for wake $&k"
    quit 1
  end
  let first = 100e-9 + 200e-9*ceil((ready_at - 100e-9)/200e-9) + 98e-9
  let later = first + 1e-6
  let at_ready = -1
  let settled = -1
  meas tran at_ready find v(dac) at=$&first
  meas tran settled find v(dac) at=$&later
  if at_ready < 0 | settled < 0
    echo "error: no held value after wake $&k"
    quit 1
  end
  let took = 1e9*(ready_at - enabled)
  let error = 1000*abs(at_ready - settled)
  if took > ready_ns
    let ready_ns = took
  end
  if error > ready_error_mv
    let ready_error_mv = error
  end
  let k = k + 1
end
print ready_ns ready_error_mv

* waveforms of both wakes
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(ready) v(dac) v(xdut.xcore.nbias)
.endc
.end
