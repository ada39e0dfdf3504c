wake known recovery of the held output after enable
.param vdd=1.8 ready_at=1.2u tau=184n

ven en 0 pwl(0 0 30n 0 30.1n {vdd})
vready ready 0 pwl(0 0 {ready_at} 0 {ready_at+100p} {vdd})

bdac dac 0 v = time < 30n ? 1.0 : 1.5 - 0.5*exp(-(time - 30n)/tau)
rdac dac 0 1meg
.end
