* sequencer in d_cosim under icarus, with kit buffers on its outputs
.subckt sequencer_cosim clk en bias_en ready vdd vss

* one threshold at mid-supply, because an unknown between two thresholds reaches
* the verilog as an extra posedge on clk
.model sequencer_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)

* delay is the clock-to-q of a kit flop
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=300p)

.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)

* logic
ain [clk en] [clk_d en_d] sequencer_in
aseq [clk_d en_d] [bias_en_d ready_d] sequencer_rtl
aout [bias_en_d ready_d] [bias_en_a ready_a] sequencer_out

* output drivers
xbias_en bias_en_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends sequencer_cosim
