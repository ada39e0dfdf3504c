function staircase with known held errors
.param vdd=1.8 ready_at=1.2u
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0

vready ready 0 pwl(0 0 {ready_at} 0 {ready_at+100p} {vdd})

* each hold settles to its level plus a known error, each track phase
* precharges the array to the sample before
vdac dac 0 pwl(0 1.6 1.7u 1.6
+ 1.71u {0.2+e0} 1.8u {0.2+e0} 1.801u 0.2 1.9u 0.2
+ 1.91u {0.4+e1} 2.0u {0.4+e1} 2.001u 0.4 2.1u 0.4
+ 2.11u {0.6+e2} 2.2u {0.6+e2} 2.201u 0.6 2.3u 0.6
+ 2.31u {0.8+e3} 2.4u {0.8+e3} 2.401u 0.8 2.5u 0.8
+ 2.51u {1.0+e4} 2.6u {1.0+e4} 2.601u 1.0 2.7u 1.0
+ 2.71u {1.2+e5} 2.8u {1.2+e5} 2.801u 1.2 2.9u 1.2
+ 2.91u {1.4+e6} 3.0u {1.4+e6} 3.001u 1.4 3.1u 1.4
+ 3.11u {1.6+e7} 3.2u {1.6+e7})
rdac dac 0 1meg
.end
