* bias start-up after a slow supply ramp and after bias_en release
.include $ROOT/cells/buffer.spice

.param ramp=3u release=7u

* gear integration, because trapezoidal ringing on the supply current hides the 1% band
.options method=gear

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsense vdd vdd_bias 0
ven en_src 0 pwl(0 0 {ramp} {vdd} 5u {vdd} {5u+100p} 0 {release} 0 {release+100p} {vdd})
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd_bias 0 bias

* buffer as the bias load, tracking 0.9 V
vin src 0 0.9
rin src inp 200
xhold inp 0 hold_cap
xbuf inp out out gmctl gmctl pbias nbias bias_en vdd 0 buffer

.control
set num_threads=1
save vsense#branch en_src
tran 2n 9u
let ibias = i(vsense)
meas tran i_final avg ibias from=8.5u to=9u
let dev_ramp = abs(ibias - i_final)/i_final
let dev_release = abs(ibias - i_final)/i_final
let t_ramp = -1
meas tran t_ramp when dev_ramp=0.01 cross=last from=0 to=5u
meas tran en_high find v(en_src) at=9u
let en_half = en_high/2
meas tran t_edge when v(en_src)=$&en_half rise=2
let t_release = -1
meas tran t_release when dev_release=0.01 cross=last from=7u to=9u
if t_ramp < 0 | t_release < 0
  echo "error: the bias current never came within 1% of its final value"
  quit 1
end
let ramp_ns = (t_ramp - 3e-6)*1e9
let ramp_ns = ramp_ns*(ramp_ns gt 0) + 0
let release_ns = (t_release - t_edge)*1e9
let settle = release_ns
if ramp_ns gt release_ns
  let settle = ramp_ns
end
let bias_ua = i_final*1e6
echo "settle_after_ramp_ns = $&ramp_ns"
echo "settle_after_release_ns = $&release_ns"
echo "settle_ns = $&settle"
echo "bias_ua = $&bias_ua"
.endc
.end
