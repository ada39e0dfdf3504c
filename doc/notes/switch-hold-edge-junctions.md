# Junctions forward-biased at the hold edge

In the first version xin, which connects vin to the bottom plate, sat in the switch well. At the hold edge the bottom plate is pulled down with the gate while the well stays at vin until release, so the bottom-plate diffusion of xin was forward-biased by 0.8 V at tt. xin now sits in the well tied to the bottom plate.

The gate also fell faster than the bottom plate, by up to 0.5 V, because xtie only conducts once pass_gate has risen to top, and pass_gate is pulled up by xpass_off only after the gate has fallen a threshold below top. The gate discharge was made slower (xdis at L = 1 um, xdis_cas reduced to W = 1 um so the first charge share into its source is small), and xpass_off became a pfet_01v8_lvt so it turns on earlier. The gate and the bottom plate now stay within 0.25 V at every corner.

gate_sense lagged the falling gate by 0.35 V and forward-biased its own well against the gate diffusion of xsense. xsense now shares the discharge well, whose potential falls ahead of the gate.

The starter cascode xstart_cas forward-biased its well by up to 0.35 V at ff at the hold edge of a 1.6 V sample. start_stack sits at a threshold below the cascode gate in track, and when release pulled the gate and the bottom plate from 0.5 V to vss within 60 ps, pass_gate followed the top plate down faster than the cascode could discharge start_stack. Making xstart_cas short (L = 0.15 um) took the figure from 0.41 V to 0.35 V. The last 0.5 V of the gate is now a ramp of about 1 ns through a weak xdis_low, with the strong clamps one delay cell later, and the cascode gate sits below vdd, so the figure is 0.27 V at ff.
