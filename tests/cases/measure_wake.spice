wake known recovery of the held output after each enable
.param vdd=1.8 ready_at=1.2u tau=184n ready_again=4.9u tau_again=100n

ven en 0 pwl(0 0 30n 0 30.1n {vdd} 3.01u {vdd} 3.0101u 0 3.4u 0 3.4001u {vdd})
vready ready 0 pwl(0 0 {ready_at} 0 {ready_at+100p} {vdd} 3.01u {vdd} 3.0101u 0 {ready_again} 0 {ready_again+100p} {vdd})

* the array settles towards 1.5 V after the first enable and towards 0.3 V after the second
bdac dac 0 v = time < 30n ? 1.0 : time < 3.4u ? 1.5 - 0.5*exp(-(time - 30n)/tau) : 0.3 + 1.2*exp(-(time - 3.4u)/tau_again)
rdac dac 0 1meg

* stands in for the macro's bias line, which the bench saves for the datasheet's wake-up curve
.subckt bias_line
vbias nbias 0 0.6
.ends bias_line
.subckt core_with_bias
xcore bias_line
.ends core_with_bias
xdut core_with_bias
.end
