isahold active power at full scale
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk en ready strobe vddm 0 isahold
xdac vout dac strobe vprev vdda 0 dac_load

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 pwl(0 0 30n 0 30.1n {vdd})

* full-scale samples after ready, the array left at the other end each time
vsource vsource 0 pwl(0 1.6 1.72u 1.6 1.7201u 0.2 1.92u 0.2 1.9201u 1.6 2.12u 1.6 2.1201u 0.2)
rsource vsource vin_pin 200
vprev prev_source 0 pwl(0 0.2 1.72u 0.2 1.7201u 1.6 1.92u 1.6 1.9201u 0.2 2.12u 0.2 2.1201u 1.6)

rprev prev_source vprev 100

.control
set num_threads=1
save i(vddm) v(vddm) v(ready)
tran 0.2n 2.5u
let ready_at = 1
meas tran ready_at when v(ready)=0.85 rise=1
if ready_at > 1.69e-6
  echo "error: ready rose after the first sample"
  quit 1
end
let stop = time[length(time) - 1]
if stop < 2.49e-6
  echo "error: the run stopped at $&stop"
  quit 1
end
let drawn = -v(vddm)*i(vddm)
meas tran supply avg drawn from=1.7u to=2.5u
let active_mw = 1e3*supply
print active_mw
.endc
.end
