isahold model block run: buffer loop gain at three levels, tian probe
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

.param vcm=0.9 sw=0

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

vin src 0 {vcm}
rin src inp 200
xhold inp 0 hold_cap
xbuf inp inn out gmctl gmctl pbias nbias bias_en vdd 0 buffer

* loop probe between out and inn, array switch closed
vprobe out inn dc 0 ac {1-sw}
iprobe 0 inn dc 0 ac {sw}
vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vprev prev_src 0 {vcm}
rprev prev_src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1
save out inn
compose levels values 0.3 0.9 1.5
let k = 0
while k < 3
  let cm = levels[k]
  set cmval = "$&cm"
  set name = "loop_$&k"
  alterparam vcm = $cmval
  alterparam sw = 0
  reset
  ac dec 40 1e3 2e9
  set plot_v = $curplot
  alterparam sw = 1
  reset
  ac dec 40 1e3 2e9
  let v1 = {$plot_v}.v(out)
  let i1 = -{$plot_v}.i(vprobe)
  let v2 = v(out)
  let i2 = -i(vprobe)
  let tloop = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
  let tloop_re = real(tloop)
  let tloop_im = imag(tloop)
  wrdata $name tloop_re tloop_im
  setplot const
  let k = k + 1
end
.endc
.end
