sleep known supply current
.param vdd=1.8 leak=600k

vddm vddm 0 {vdd}
rleak vddm 0 {leak}

* clock gating charge every period and a wake-up burst before the window
iclock vddm 0 pulse(0 20u 0 1n 1n 18n 200n)
iburst vddm 0 pwl(0 1m 0.9u 1m 0.901u 0)
.end
