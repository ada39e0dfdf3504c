.include sampling_switch.spice
.include hold_cap.spice
.include bias.spice
.include buffer.spice
.include ../rtl/sequencer_cosim.spice

.subckt isahold_core vin vout clk bias_en strobe vdd vss
xswitch vin hold clk bias_en strobe vdd vss sampling_switch
xhold hold vss hold_cap
xbias pbias nbias bias_en vdd vss bias
xbuffer hold vout vout pbias nbias bias_en vdd vss buffer

* est wire
xwire_hold hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends isahold_core

.subckt isahold vin vout clk en ready strobe vdd vss
xclock clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xsequencer clk_buf en bias_en ready vdd vss sequencer_cosim
xcore vin vout clk_buf bias_en strobe vdd vss isahold_core
.ends isahold
