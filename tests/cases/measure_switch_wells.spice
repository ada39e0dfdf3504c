switch wells known capacitances for the diodes and their estimates
.param vdd=1.8 reverse=0.9
.param diode_well=50f diode_bottom=30f diode_discharge=10f diode_start=8f
.param estimate_well=55f estimate_bottom=27f estimate_discharge=10.5f estimate_start=8.8f

vdd vdd 0 {vdd}
vdiode_well diode_well 0 dc {vdd-reverse} ac 1
vdiode_bottom diode_bottom 0 dc {vdd-reverse} ac 1
vdiode_discharge diode_discharge 0 dc {vdd-reverse} ac 1
vdiode_start diode_start 0 dc {vdd-reverse} ac 1
cdiode_well diode_well vdd {diode_well}
cdiode_bottom diode_bottom vdd {diode_bottom}
cdiode_discharge diode_discharge vdd {diode_discharge}
cdiode_start diode_start vdd {diode_start}

vestimate_well estimate_well 0 dc {vdd-reverse} ac 1
vestimate_bottom estimate_bottom 0 dc {vdd-reverse} ac 1
vestimate_discharge estimate_discharge 0 dc {vdd-reverse} ac 1
vestimate_start estimate_start 0 dc {vdd-reverse} ac 1
cestimate_well estimate_well vdd {estimate_well}
cestimate_bottom estimate_bottom vdd {estimate_bottom}
cestimate_discharge estimate_discharge vdd {estimate_discharge}
cestimate_start estimate_start vdd {estimate_start}
.end
