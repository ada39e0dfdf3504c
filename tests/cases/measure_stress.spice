stress known terminal voltages of the switch
.param vdd=1.8
.param gate_early=2.4 gate_late=2.6 gate_sleep=2.1 gate_rewake=2.2 well_forward=0.5 sense_low=-0.5 start_low=-0.3
.param off_high=905n strobe_high=906n off_low=1105n strobe_low=1107n

vsupply vdd 0 {vdd}
vinput vin 0 0
vhold hold 0 0.2

* dac switch closing after each hold edge
vstrobe strobe 0 pwl(0 0 {strobe_high} 0 {strobe_high+0.2n} {vdd} 1000n {vdd} 1000.2n 0
+ {strobe_low} 0 {strobe_low+0.2n} {vdd})

* the switch's well nets are ports, the rest lie inside it
vbottom bottom 0 0
vwell well 0 pwl(0 0.1 1240n 0.1 1250n {well_forward} 1260n 0.1)
vstart start_stack 0 pwl(0 0 1390n 0 1400n {start_low} 1410n 0)
vdischarge discharge 0 0

* gate with a spike after wake, a high and a low hold edge, a later spike, one in the sleep
* entered mid-track and one after the wake that follows it, the boost capacitor top following
* the gate, and the sense net with one excursion
.subckt switch_model
vgate gate 0 pwl(0 0 590n 0 600n {gate_early} 610n 0 880n 0 890n 2.0 {off_high} 2.0 {off_high+1n} 0
+ 1080n 0 1090n 0.8 {off_low} 0.8 {off_low+1n} 0 1490n 0 1500n {gate_late} 1510n 0
+ 2290n 0 2300n {gate_sleep} 2310n 0 2690n 0 2700n {gate_rewake} 2710n 0)
etop top 0 gate 0 1
vpass pass_gate 0 0
vmiddle pair_mid 0 0
vcharge charge_supply 0 0
vcascode cascode_gate 0 {vdd}
vsense gate_sense 0 pwl(0 0 1290n 0 1300n {sense_low} 1310n 0)
.ends switch_model
xdut switch_model
.end
