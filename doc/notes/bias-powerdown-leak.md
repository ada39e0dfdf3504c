# Start-up node left floating in power-down

With bias_en low the first bias cell drew 10.6 uA at tt. The start-up pull-up (xs1) and the pull-down (xs2) were both off, so the start-up node su floated high and xs3 kept pulling pg against the power-down clamp that holds pg at vdd.

su is now tied to vss through xoff4 while bias_en is low. The bias cell alone then draws under 0.1 nA at tt in power-down, and bias plus buffer draw 0.65 uA at ff, 1.89 V and 85 C.
