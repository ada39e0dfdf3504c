static known bow of the output against the input
.param bow=1m tilt=2m offset=-3m

* the error is a parabola about 0.9 V with a tilt and an offset, so its residual from the best line
* over 0.2 to 1.6 V peaks at two thirds of bow times 0.49 at the ends of the range
vin src 0 0.9
rin src inp 1
rinp inp 0 1meg
bout out 0 v = v(inp) + {offset} + {tilt}*(v(inp) - 0.9) + {bow}*(v(inp) - 0.9)^2
rout out 0 1meg
.end
