isahold staircase from wake-up
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk en ready strobe vddm 0 isahold
xdac vout dac strobe vprev vdda 0 dac_load

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 pwl(0 0 30n 0 30.1n {vdd})

* staircase, each level set 20 ns into the hold before its sample
vsource vsource 0 pwl(0 0.2
+ 1.72u 0.2 1.7201u 0.4 1.92u 0.4 1.9201u 0.6 2.12u 0.6 2.1201u 0.8
+ 2.32u 0.8 2.3201u 1.0 2.52u 1.0 2.5201u 1.2 2.72u 1.2 2.7201u 1.4
+ 2.92u 1.4 2.9201u 1.6)
rsource vsource vin_pin 200

* the array comes back from each conversion near the sample before
vprev prev_source 0 pwl(0 1.6
+ 1.72u 1.6 1.7201u 0.2 1.92u 0.2 1.9201u 0.4 2.12u 0.4 2.1201u 0.6
+ 2.32u 0.6 2.3201u 0.8 2.52u 0.8 2.5201u 1.0 2.72u 1.0 2.7201u 1.2
+ 2.92u 1.2 2.9201u 1.4)

rprev prev_source vprev 100

.control
set num_threads=1
save v(dac) v(ready)

* a 0.5 ns step limit, because the 0.2 ns output step would otherwise bound every step of the run
tran 0.2n 3.2u 0 0.5n

let ready_at = 1
meas tran ready_at when v(ready)=0.85 rise=1
let ready_ns = 1e9*(ready_at - 30e-9)
if ready_at > 1.69e-6
  echo "error: ready rose after the first sample"
  quit 1
end

* held values just before each track phase opens the array switch
compose level values 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
let worst = 0
let k = 0
while k < 8
  let t = 1.798e-6 + k*200e-9
  let held = -1
  meas tran held find v(dac) at=$&t
  if held < 0
    echo "error: no held value at $&t"
    quit 1
  end
  let error = abs(held - level[k])
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let worst_error_mv = 1000*worst
print ready_ns worst_error_mv
.endc
.end
