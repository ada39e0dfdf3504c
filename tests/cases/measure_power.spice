power known active supply power
.param vdd=1.8 ready_at=1.2u load=3.6k

vddm vddm 0 {vdd}
rload vddm 0 {load}
vready ready 0 pwl(0 0 {ready_at} 0 {ready_at+100p} {vdd})

* sampling charge every period and a start-up burst before the window
isample vddm 0 pulse(0 1m 1.7u 1n 1n 49n 200n)
iburst vddm 0 pwl(0 5m 1.6u 5m 1.601u 0)
.end
