* buffer unity-gain bandwidth against common mode, n tail held at the values the loop sets at 0.9 and 1.6 V
.include $ROOT/cells/buffer.spice
.include $ROOT/benches/dac_load.spice
.include $ROOT/cells/bias.spice

.param vcm=0.9 sw=0 vtail=0 reference=0.9

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

* hold node
vin src 0 {vcm}
rin src inp 200
xhold inp 0 hold_cap

* replica loop left open at gmctl
xbuf inp inn out gmctl ntail pbias nbias bias_en vdd 0 buffer

* test stimulus, the n tail gate driven through 1 kohm
vtail tail_src 0 {vtail}
rtail tail_src ntail 1k

* a second follower with its loop closed, for the tail value
vref ref_src 0 {reference}
rref ref_src ref_in 200
xref ref_in ref_out ref_out ref_gmctl ref_gmctl pbias nbias bias_en vdd 0 buffer

* loop probe between out and inn
vprobe out inn dc 0 ac {1-sw}
iprobe 0 inn dc 0 ac {sw}

* dac switch closed
vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vprev prev_src 0 {vcm}
rprev prev_src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1
save out inn ref_gmctl
let points = 15
let ugb = 0*vector(points)
let ugb_full = 0*vector(points)

* tail control that the loop sets at 0.9 V, then at 1.6 V, where the n pair carries its whole tail
* and the buffer is an ordinary complementary pair
compose references values 0.9 1.6
let held = 0
while held lt 2
  let reference = references[held]
  set referenceval = "$&reference"
  alterparam reference = $referenceval
  reset
  op
  let tail = v(ref_gmctl)
  set tailval = "$&tail"
  echo "n tail held at $tailval V, the loop's value at $referenceval V"
  setplot const
  alterparam vtail = $tailval

  let k = 0
  while k lt points
    let cm = 0.2 + 0.1*k
    set cmval = "$&cm"
    alterparam vcm = $cmval
    alterparam sw = 0
    reset
    ac dec 40 1e4 1e9
    set plot_v = $curplot
    alterparam sw = 1
    reset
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
    if held eq 0
      let ugb[k] = $val
    else
      let ugb_full[k] = $val
    end
    let k = k + 1
  end
  let held = held + 1
end

let ugb0 = ugb[7]
let spread = 100*vecmax(abs(ugb - ugb0))/ugb0
echo "ugb_mhz = $&ugb0"
echo "ugb_spread_pct = $&spread"
let ugb_low = ugb[0]
let ugb_high = ugb[14]
echo "ugb_low_mhz = $&ugb_low"
echo "ugb_high_mhz = $&ugb_high"
let full0 = ugb_full[7]
let full_spread = 100*vecmax(abs(ugb_full - full0))/full0
echo "full_tail_ugb_mhz = $&full0"
echo "full_tail_spread_pct = $&full_spread"

* bandwidth against common mode
echo "ugb in MHz at 0.2 to 1.6 V: $&ugb"
echo "ugb in MHz at 0.2 to 1.6 V, tail at its 1.6 V value: $&ugb_full"
let common_mode = 0.2 + 0.1*vector(points)
setscale common_mode
set wr_singlescale
set wr_vecnames
wrdata gm_ugb.txt ugb
wrdata gm_ugb_full.txt ugb_full
.endc
.end
