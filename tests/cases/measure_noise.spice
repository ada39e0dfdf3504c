noise known split of thermal noise at the output
.param rbuffer=10k
.temp 85

* the node sees the source and switch (10k in series to the source) and the buffer's resistor,
* so the buffer's share of kT/C is its conductance's share
vsource vsource 0 dc 0.9 ac 1
rsource vsource vin 5k
vprev vprev 0 0.9
xdut vin dac core
cout dac 0 2p

.subckt switch a b
rlink a b 5k
.ends switch

.subckt load a
rout a 0 {rbuffer}
.ends load

.subckt core vin dac
xswitch vin dac switch
xbuffer dac load
.ends core
.end
