gm known single-pole loop against common mode
.param vcm=0.9 sw=0
.param gm_mid=1m low=-0.25 high=0.1 rout=1meg cout=4p

* transconductor whose gm moves linearly away from 0.9 V, by low at 0.2 V and by high at 1.6 V
gamp out 0 inn 0 {gm_mid*(1 + low*max(0.9 - vcm, 0)/0.7 + high*max(vcm - 0.9, 0)/0.7)}
rout out 0 {rout}
cout out 0 {cout}

vprobe out inn dc 0 ac {1-sw}
iprobe 0 inn dc 0 ac {sw}
.end
