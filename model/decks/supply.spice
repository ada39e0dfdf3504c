isahold model block run: supply to held output in hold at 0.9 V
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

* the core of isahold_core, with the hold node reachable
xswitch vin_pin hold clk_buf bias_en strobe well bottom discharge start_stack vddm 0 sampling_switch
xwells well bottom discharge start_stack vddm switch_wells
xhold hold 0 hold_cap
xbias pbias nbias nbias bias_en vddm 0 bias
xbuffer hold vout vout gmctl gmctl pbias nbias bias_en vddm 0 buffer
xwire_hold hold 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdac vout dac strobe vprev vdda 0 dac_load

* clock low, so the operating point is the hold phase; the clock buffer sits on the rippled supply
xclock clk 0 0 vddm vddm clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vddm vddm bias_en sky130_fd_sc_hd__buf_2
vddm vddm 0 dc {vdd} ac 1
vdda vdda 0 {vdd}
vclk clk 0 0
ven en 0 {vdd}
vsource vin_pin 0 0.9
vprev vprev 0 0.9

* sets the floating hold node's operating point only; its pole lies near 80 Hz
rset vin_pin hold 1g

.control
set num_threads=1
save dac
ac dec 20 1e5 1e9
let supply_re = real(v(dac))
let supply_im = imag(v(dac))
wrdata supply.txt supply_re supply_im
.endc
.end
