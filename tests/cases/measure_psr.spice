psr known supply path and held ripple
.param vdd=1.8
.param amp_low=1m amp_mid=2m amp_high=3m held_offset=1m

* the sources that the bench alters, the ripple's phase and the clock
vddm vddm 0 dc {vdd} ac 1 sin({vdd} 25m 10meg 0 0 0)
vclk clk 0 pulse({vdd} {vdd} 0 100p 100p 99.9n 200n)
rclk clk 0 1k

* first-order high pass at 10 MHz with a gain of 0.1
csupply vddm pass 15.91549p
rsupply pass 0 1k
evout vout 0 pass 0 0.1

* the ripple's angle x as sin x from the supply and cos x from the current of a capacitor on it
bsine sine 0 v = (v(vddm) - vdd)/25m
vsense sine sense 0
csense sense 0 1n
hcosine cosine 0 vsense {1/(1n*6.28318530718e7)}

* held value moves with the ripple phase as a sine of amp peak to peak with its peak at
* ripple_phase = 90 - theta degrees, a different amp at each level, plus a second harmonic of
* second peak to peak that the first-harmonic fit must leave in its residual; the bench reads
* the array at 198, 398 and 598 ns, where x is the ripple phase plus 0.98 turns
.param theta=30 second=0
.param turn = {2*3.14159265358979*0.98}
.param shift = {theta*3.14159265358979/180 - turn}
bswing_low swing_low 0 v = 0.5*(v(sine)*cos(shift) + v(cosine)*sin(shift))
bswing swing 0 v = v(swing_low) + 0.5*(second/amp_mid)*(2*v(sine)*v(cosine)*cos(2*turn) - (v(cosine)^2 - v(sine)^2)*sin(2*turn))
bdac dac 0 v = held_offset + (time < 200n ? 0.3 + amp_low*v(swing_low) : time < 400n ? 0.9 + amp_mid*v(swing) : 1.5 + amp_high*v(swing_low))
rdac dac 0 1meg
.end
