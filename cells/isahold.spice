.include sampling_switch.spice
.include hold_cap.spice
.include bias.spice
.include buffer.spice
.include ../rtl/sequencer_cosim.spice

.subckt switch_wells well bottom discharge start_stack vdd
* p-well junctions of the switch to its deep n-well on vdd, est
* magic extracts no p-well to deep n-well diode, so these stay outside the drawn switch
* the kit's pw2dn diode is left out because its near-zero series resistance stalls the time step
* each equals that diode at the drawn well's area and perimeter and 0.9 V reverse bias, at tt
xwell well vdd sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xbottom bottom vdd sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
xdischarge discharge vdd sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xstart start_stack vdd sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
.ends switch_wells

.subckt isahold_core vin vout clk bias_en strobe vdd vss
xswitch vin hold clk bias_en strobe well bottom discharge start_stack vdd vss sampling_switch
xwells well bottom discharge start_stack vdd switch_wells
xhold hold vss hold_cap
xbias pbias nbias nbias bias_en vdd vss bias
xbuffer hold vout vout gmctl gmctl pbias nbias bias_en vdd vss buffer

* est wire
xwire_hold hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends isahold_core

.subckt isahold vin vout clk en ready strobe vdd vss
xclock clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xsequencer clk_buf en bias_en ready vdd vss sequencer_cosim
xcore vin vout clk_buf bias_en strobe vdd vss isahold_core
.ends isahold
