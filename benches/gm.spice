* buffer unity-gain bandwidth against common mode, tian loop probe
.include $ROOT/cells/buffer.spice
.include $ROOT/benches/dac_load.spice
.include $ROOT/cells/bias.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

* hold node, and the array's previous level from the same source so the sweep alters one source
vin src 0 0.9
rin src inp 200
xhold inp 0 hold_cap

xbuf inp inn out gmctl gmctl pbias nbias bias_en vdd 0 buffer

* loop probe between out and inn
vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* dac switch closed
vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
rprev src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1

* the plain newton attempt never converges here, so every operating point goes straight to gmin stepping
option noopiter klu
save out vprobe#branch
let points = 15
let ugb = 0*vector(points)
let k = 0
while k lt points
  let cm = 0.2 + 0.1*k
  set cmval = "$&cm"
  alter vin dc = $cmval
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1e4 1e9
  set plot_v = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1e4 1e9
  let v1 = {$plot_v}.v(out)
  let i1 = -{$plot_v}.i(vprobe)
  let v2 = v(out)
  let i2 = -i(vprobe)
  let tloop = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
  let ugb_hz = -1
  meas ac ugb_hz when vdb(tloop)=0 fall=1
  if ugb_hz < 0
    echo "error: no unity-gain crossing at $cmval V"
    quit 1
  end
  let fu_mhz = ugb_hz/1e6
  set val = "$&fu_mhz"
  setplot const
  let ugb[k] = $val
  let k = k + 1
end

let ugb0 = ugb[7]
let spread = 100*vecmax(abs(ugb - ugb0))/ugb0
echo "ugb_mhz = $&ugb0"
echo "ugb_spread_pct = $&spread"
let ugb_low = ugb[0]
let ugb_high = ugb[14]
echo "ugb_low_mhz = $&ugb_low"
echo "ugb_high_mhz = $&ugb_high"

* bandwidth against common mode
echo "ugb in MHz at 0.2 to 1.6 V: $&ugb"
let common_mode = 0.2 + 0.1*vector(points)
setscale common_mode
set wr_singlescale
set wr_vecnames
wrdata gm_ugb.txt ugb
.endc
.end
