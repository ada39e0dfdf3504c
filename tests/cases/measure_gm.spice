gm known single-pole loop against common mode
.param gm_mid=1m low=-0.25 high=0.1 rout=1meg cout=4p

* common mode, the source that the bench alters
vin src 0 0.9

* transconductor whose gm moves linearly away from 0.9 V, by low at 0.2 V and by high at 1.6 V
bamp out 0 i = v(inn)*gm_mid*(1 + low*max(0.9 - v(src), 0)/0.7 + high*max(v(src) - 0.9, 0)/0.7)
rout out 0 {rout}
cout out 0 {cout}

vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
.end
