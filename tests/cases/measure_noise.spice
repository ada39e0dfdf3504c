noise known thermal noise at the output
.param cout=2p
.temp 85

vsource vsource 0 dc 0.9 ac 1
rsource vsource vin 200
cin vin 0 2p

* kT/C of an rc, with its pole far inside the integration band
rout dac 0 10k
cout dac 0 {cout}
.end
