switch well junctions against their estimates
.include ../cells/isahold.spice

* drawn p-wells of the switch (um2, um), each against the deep n-well on vdd
.param well_area=145.8 well_perim=51.1 bottom_area=81.1 bottom_perim=36.2
.param discharge_area=21.4 discharge_perim=18.6 start_area=11.1 start_perim=13.8
.param reverse=0.9

vdd vdd 0 {vdd}

* the kit's diode for each drawn well
vdiode_well diode_well 0 dc {vdd-reverse} ac 1
vdiode_bottom diode_bottom 0 dc {vdd-reverse} ac 1
vdiode_discharge diode_discharge 0 dc {vdd-reverse} ac 1
vdiode_start diode_start 0 dc {vdd-reverse} ac 1
xdiode_well diode_well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={well_area} perim={well_perim}
xdiode_bottom diode_bottom vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={bottom_area} perim={bottom_perim}
xdiode_discharge diode_discharge vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={discharge_area} perim={discharge_perim}
xdiode_start diode_start vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={start_area} perim={start_perim}

* the estimates that stand in for them in the simulations
vestimate_well estimate_well 0 dc {vdd-reverse} ac 1
vestimate_bottom estimate_bottom 0 dc {vdd-reverse} ac 1
vestimate_discharge estimate_discharge 0 dc {vdd-reverse} ac 1
vestimate_start estimate_start 0 dc {vdd-reverse} ac 1
xestimates estimate_well estimate_bottom estimate_discharge estimate_start vdd switch_wells

.control
set num_threads=1
ac lin 1 1meg 1meg

* capacitance from the current into each node, and the estimate's error against the diode
set wells = ( well bottom discharge start )
let worst_error_pct = -1
let k = 1
repeat 4
  set well = $wells[$&k]
  let diode_ff = -1
  let estimate_ff = -1
  let diode_ff = 1e15*imag(-i(vdiode_$well))/(2*pi*1e6)
  let estimate_ff = 1e15*imag(-i(vestimate_$well))/(2*pi*1e6)
  if diode_ff <= 0 | estimate_ff <= 0
    echo "error: no capacitance for the $well well"
    quit 1
  end
  let error_pct = 100*(estimate_ff - diode_ff)/diode_ff
  echo "diode_ff_$well = $&diode_ff"
  echo "estimate_ff_$well = $&estimate_ff"
  if abs(error_pct) > worst_error_pct
    let worst_error_pct = abs(error_pct)
  end
  let k = k + 1
end
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
