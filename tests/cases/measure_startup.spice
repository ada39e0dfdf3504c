startup known bias recovery after the supply ramp and after release
.param vdd=1.8 ramp=3u release=7u
.param start=2.8u tau_ramp=150n delay=100n tau_release=100n bias=50u leak=0

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsense vdd vdd_bias 0
ven en_src 0 pwl(0 0 {ramp} {vdd} 5u {vdd} {5u+100p} 0 {release} 0 {release+100p} {vdd})

* bias current rises from start during the ramp, drops 50 ns after en falls at 5 us
* and comes back delay after release, on top of a leakage that follows the supply
bload vdd_bias 0 i = leak*v(vdd)/vdd + (time < 5.05u ?
+ (time < start ? 0 : bias*(1 - exp(-(time - start)/tau_ramp))) :
+ (time < release + delay ? 0 : bias*(1 - exp(-(time - release - delay)/tau_release))))
.end
