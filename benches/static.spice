* buffer static error against level, deviation from its best straight line, and a full-scale tone
* through it in model/static.py
.include $ROOT/cells/buffer.spice
.include $ROOT/benches/dac_load.spice
.include $ROOT/cells/bias.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias bias_en vdd 0 bias

* hold node
vin src 0 0.9
rin src inp 200
xhold inp 0 hold_cap

xbuf inp out out gmctl gmctl pbias nbias bias_en vdd 0 buffer

* dac switch closed
vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
rprev src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

.control
set num_threads=1
save inp out
dc vin 0.2 1.6 0.02

* output minus input over the range, and its residual from a least-squares line
let level = v(inp)
let error = v(out) - v(inp)
let level_mean = mean(level)
let error_mean = mean(error)
let slope = mean((level - level_mean)*(error - error_mean))/mean((level - level_mean)^2)
let residual = error - error_mean - slope*(level - level_mean)
let static_error_mv = 1000*vecmax(abs(residual))
let error_span_mv = 1000*(vecmax(error) - vecmin(error))
let gain_error_pct = 100*slope
let offset_0p9_mv = 1000*(error_mean + slope*(0.9 - level_mean))
print static_error_mv error_span_mv gain_error_pct offset_0p9_mv

* residual at the levels through the hand-over, between sweep points where a level falls between them
set levels = ( 0.2 0.6 1.0 1.2 1.35 1.5 1.6 )
set tags = ( "0p2" "0p6" "1p0" "1p2" "1p35" "1p5" "1p6" )
let k = 1
repeat 7
  let position = ($levels[$&k] - 0.2)/0.02
  let below = floor(position + 1e-6)
  if below > length(level) - 2
    let below = length(level) - 2
  end
  let share = position - below
  let residual_mv = 1000*(residual[below] + share*(residual[below + 1] - residual[below]))
  echo "residual_$tags[$&k]_mv = $&residual_mv"
  let k = k + 1
end
wrdata static.txt error
.endc
.end
