isahold model block run: buffer output noise at 0.3, 0.9 and 1.5 V
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

* hold node on a stiff source; the array switch's share is left to the array's kT/C
vin src 0 dc 0.9 ac 1
rin src inp 1
xhold inp 0 hold_cap
xbuf inp out out gmctl gmctl pbias nbias bias_en vdd 0 buffer

vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vprev prev_src 0 0.9
rprev prev_src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1
foreach level 0.3 0.9 1.5
  alter vin dc = $level
  alter vprev dc = $level
  noise v(dac) vin dec 20 1e3 10e9 1
  print all > noise_{$level}.txt
end
.endc
.end
