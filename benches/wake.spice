isahold wake-up from sleep
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk en ready strobe vddm 0 isahold
xdac vout dac strobe vprev vdda 0 dac_load

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 pwl(0 0 30n 0 30.1n {vdd})
vsource vsource 0 1.5
rsource vsource vin_pin 200
vprev prev_source 0 0.3

rprev prev_source vprev 100

.control
set num_threads=1
save v(dac) v(ready) v(en)
tran 0.2n 3.3u

meas tran enabled when v(en)=0.85 rise=1
meas tran ready_at when v(ready)=0.85 rise=1
let ready_ns = 1e9*(ready_at - enabled)

* the first hold that ends after ready, against one a microsecond later
let first = 100e-9 + 200e-9*ceil((ready_at - 100e-9)/200e-9) + 98e-9
let later = first + 1e-6
meas tran at_ready find v(dac) at=$&first
meas tran settled find v(dac) at=$&later
let ready_error_mv = 1000*abs(at_ready - settled)
print ready_ns ready_error_mv
.endc
.end
