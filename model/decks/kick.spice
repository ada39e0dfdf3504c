isahold model block run: the buffer kicked by the array, 100 ns after its input moved
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

.param level=0.3 previous=1.5 array=1.5

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

* the input moves from the previous sample at 30 ns, and a transmission gate leaves the hold node
* floating at 130 ns; the array switch closes at 135 ns
vin src 0 pwl(0 {previous} 30n {previous} 30.1n {level})
rin src input 200
vopen open_src 0 pwl(0 0 130n 0 130.1n {vdd})
xopen open_src 0 0 vdd vdd open sky130_fd_sc_hd__buf_2
xopen_b open 0 0 vdd vdd open_b sky130_fd_sc_hd__inv_2
xgate_n input open_b inp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p input open inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold inp 0 hold_cap
xbuf inp out out gmctl gmctl pbias nbias bias_en vdd 0 buffer

vstrobe strobe_src 0 pwl(0 0 135n 0 135.1n {vdd})
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vprev prev_src 0 {array}
rprev prev_src vprev 100
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1
save v(inp) v(out) v(dac) v(strobe)
tran 0.05n 240n
wrdata kick_down.txt v(inp) v(out) v(dac) v(strobe)
alterparam array = 0.3
reset
tran 0.05n 240n
wrdata still_down.txt v(inp) v(out) v(dac) v(strobe)
alterparam level = 1.5
alterparam previous = 0.3
reset
tran 0.05n 240n
wrdata kick_up.txt v(inp) v(out) v(dac) v(strobe)
alterparam array = 1.5
reset
tran 0.05n 240n
wrdata still_up.txt v(inp) v(out) v(dac) v(strobe)
.endc
.end
