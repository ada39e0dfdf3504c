psr known supply path and held ripple
.param vdd=1.8 ripple_phase=0 track_dc=1
.param amp_low=1m amp_mid=2m amp_high=3m held_offset=1m

vddm vddm 0 dc {vdd} ac 1 sin({vdd} 25m 10meg 0 0 {ripple_phase})

* first-order high pass at 10 MHz with a gain of 0.1
csupply vddm pass 15.91549p
rsupply pass 0 1k
evout vout 0 pass 0 0.1

* held value moves with the ripple phase by exactly amp peak to peak, with its
* extremes at 45 and 225 degrees, and a different amp at each level
.param sine = {sin((ripple_phase + 45)*3.14159265358979/180)}
.param swing = {(1 + sine)*(1 + sine)/4}
bdac dac 0 v = held_offset + (time < 200n ? 0.3 + amp_low*swing : time < 400n ? 0.9 + amp_mid*swing : 1.5 + amp_high*swing)
rdac dac 0 1meg
.end
