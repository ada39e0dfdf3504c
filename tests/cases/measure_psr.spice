psr known supply path and held ripple
.param vdd=1.8 ripple_phase=0 track_dc=1
.param amp_low=1m amp_mid=2m amp_high=3m held_offset=1m

vddm vddm 0 dc {vdd} ac 1 sin({vdd} 25m 10meg 0 0 {ripple_phase})

* first-order high pass at 10 MHz with a gain of 0.1
csupply vddm pass 15.91549p
rsupply pass 0 1k
evout vout 0 pass 0 0.1

* held value moves with the ripple phase as a sine of amp peak to peak with its peak at
* ripple_phase = 90 - theta degrees, a different amp at each level, plus a second harmonic of
* second peak to peak that the first-harmonic fit must leave in its residual
.param theta=30 second=0
.param radians = {ripple_phase*3.14159265358979/180}
.param swing = {0.5*sin(radians + theta*3.14159265358979/180) + 0.5*(second/amp_mid)*sin(2*radians)}
.param swing_low = {0.5*sin(radians + theta*3.14159265358979/180)}
bdac dac 0 v = held_offset + (time < 200n ? 0.3 + amp_low*swing_low : time < 400n ? 0.9 + amp_mid*swing : 1.5 + amp_high*swing_low)
rdac dac 0 1meg
.end
