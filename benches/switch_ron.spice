sampling switch on-resistance in track at three input levels
.include ../cells/isahold.spice

vsupply vdd 0 {vdd}

* clock and enable through kit buffers, enable held high
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 99.9n 200n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xenable vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* steps in mid-hold, so a warm-up track at 1.6 V comes before the tracks at 0.2, 0.9 and 1.6 V
vinput source 0 pwl(0 1.6 155n 1.6 155.1n 0.2 355n 0.2 355.1n 0.9 555n 0.9 555.1n 1.6)
rsource source vin 200

xdut vin hold clk bias_en strobe well bottom discharge start_stack vdd 0 sampling_switch
xwells well bottom discharge start_stack vdd switch_wells
xhold hold 0 hold_cap
xstrobe_load strobe 0 0 vdd vdd strobe_b sky130_fd_sc_hd__inv_2

* 100 uA drawn from hold over the second half of each measured track, off before the hold edge
iload hold 0 pwl(0 0 255n 0 256n 100u 295n 100u 296n 0 455n 0 456n 100u 495n 100u 496n 0
+ 655n 0 656n 100u 695n 100u 696n 0)

.control
set num_threads=1
save v(vin) v(hold)
tran 0.1n 700n

* drop across the switch just before the load and at its end, in each track
let drop = v(vin) - v(hold)
let base_low = -1
let base_mid = -1
let base_high = -1
let loaded_low = -1
let loaded_mid = -1
let loaded_high = -1
meas tran base_low find drop at=254n > /dev/null
meas tran loaded_low find drop at=294n > /dev/null
meas tran base_mid find drop at=454n > /dev/null
meas tran loaded_mid find drop at=494n > /dev/null
meas tran base_high find drop at=654n > /dev/null
meas tran loaded_high find drop at=694n > /dev/null
if base_low < -0.5 | base_mid < -0.5 | base_high < -0.5 | loaded_low < -0.5 | loaded_mid < -0.5 | loaded_high < -0.5
  echo "switch_ron: a measure failed"
  quit 1
end

let ron_0p2_ohm = (loaded_low - base_low) / 100u
let ron_0p9_ohm = (loaded_mid - base_mid) / 100u
let ron_1p6_ohm = (loaded_high - base_high) / 100u
let ron_ohm = ron_0p2_ohm
if ron_0p9_ohm > ron_ohm
  let ron_ohm = ron_0p9_ohm
end
if ron_1p6_ohm > ron_ohm
  let ron_ohm = ron_1p6_ohm
end
echo "ron_0p2_ohm = $&ron_0p2_ohm"
echo "ron_0p9_ohm = $&ron_0p9_ohm"
echo "ron_1p6_ohm = $&ron_1p6_ohm"
echo "ron_ohm = $&ron_ohm"
.endc

.end
