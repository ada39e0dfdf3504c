* buffer and constant-gm loop phase margins against common mode, tian loop probes
.include $ROOT/cells/buffer.spice
.include $ROOT/benches/dac_load.spice

.param vcm=0.9 sw=0 swg=0 strobe_level=1 bv=0 bi=0

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias_loop bias_en vdd 0 bias

* bias loop, probe between nbias and the gate of the mirror that closes the beta multiplier
vbprobe nbias nbias_loop dc 0 ac {bv}
ibprobe 0 nbias_loop dc 0 ac {bi}

* buffer loop, probe between out and inn
vin src 0 {vcm}
rin src inp 200
xhold inp 0 hold_cap
xbuf inp inn out gmctl gmctl pbias nbias bias_en vdd 0 buffer
vprobe out inn dc 0 ac {1-sw}
iprobe 0 inn dc 0 ac {sw}
imirror 0 xbuf.xinput.mirror dc 0 ac 0
vstrobe strobe_src 0 {vdd*strobe_level}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vprev prev_src 0 {vcm}
rprev prev_src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

* gm loop, a second buffer with the probe between its gmctl and ntail
vin2 src2 0 {vcm}
rin2 src2 inp2 200
xhold2 inp2 0 hold_cap
xbuf2 inp2 out2 out2 gmctl2 ntail2 pbias nbias bias_en vdd 0 buffer
vgprobe gmctl2 ntail2 dc 0 ac {1-swg}
igprobe 0 ntail2 dc 0 ac {swg}
vprev2 prev_src2 0 {vcm}
rprev2 prev_src2 vprev2 1k
xdac2 out2 dac2 strobe vprev2 vdd 0 dac_load

* sense copies of the n tail (a tenth of xnt) and of ib (a tenth of xpt), bench instruments only
vsn sn 0 0.4
xsn sn ntail2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.38 ps=4.38
vsp sp 0 0.9
xsp sp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

.control
set num_threads=1
save out inn gmctl2 ntail2 xbuf.xinput.mirror nbias vbprobe#branch
let points = 15
let pm_buffer = 0*vector(2*points)
let pm_gm = 0*vector(points) + 1000
let cm_on = 0*vector(points) - 1
let pi = 3.14159265

* buffer margin, dac switch closed then open
let s = 0
while s lt 2
  let level = 1 - s
  set lv = "$&level"
  alterparam strobe_level = $lv
  let k = 0
  while k lt points
    let cm = 0.2 + 0.1*k
    set cmval = "$&cm"
    alterparam vcm = $cmval
    alterparam sw = 0
    reset
    ac dec 40 1e4 2e9
    set plot_v = $curplot
    alterparam sw = 1
    reset
    ac dec 40 1e4 2e9
    let v1 = {$plot_v}.v(out)
    let i1 = -{$plot_v}.i(vprobe)
    let v2 = v(out)
    let i2 = -i(vprobe)
    let tloop = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
    let tphase = cph(tloop)*180/pi
    let ugb_hz = -1
    meas ac ugb_hz when vdb(tloop)=0 fall=1
    if ugb_hz < 0
      echo "error: no buffer crossover at $cmval V"
      quit 1
    end
    meas ac phase_at_ugb find tphase at=ugb_hz
    let margin = 180 + phase_at_ugb
    set val = "$&margin"
    let idx = s*points + k
    set ival = "$&idx"
    setplot const
    let pm_buffer[$ival] = $val
    let k = k + 1
  end
  let s = s + 1
end

* poles at 0.9 v, dac switch closed
alterparam strobe_level = 1
alterparam vcm = 0.9
alterparam sw = 0
reset
ac dec 40 1e4 2e9
set plot_v = $curplot
alterparam sw = 1
reset
ac dec 40 1e4 2e9
let v1 = {$plot_v}.v(out)
let i1 = -{$plot_v}.i(vprobe)
let v2 = v(out)
let i2 = -i(vprobe)
let tloop = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
let tphase = cph(tloop)*180/pi
meas ac ugb_mid when vdb(tloop)=0 fall=1
meas ac nd_pole when tphase=-135 fall=1
set ugb_val = "$&ugb_mid"
set nd_val = "$&nd_pole"
alterparam sw = 0
reset
alter @vprobe[acmag] = 0
alter @imirror[acmag] = 1
ac dec 40 1e4 2e9
let zm = vdb(xbuf.xinput.mirror)
meas ac zm_low find zm at=1e5
let zm_corner = zm_low - 3
meas ac mirror_pole when zm=zm_corner fall=1
set mirror_val = "$&mirror_pole"

* gm loop margin where the n tail carries more than 1% of ib
* a point whose loop gain never reaches 0 dB has no crossover and is left out
let k = 0
while k lt points
  let cm = 0.2 + 0.1*k
  set cmval = "$&cm"
  alterparam vcm = $cmval
  alterparam swg = 0
  reset
  op
  let ratio = i(vsn)/(-i(vsp))
  if ratio gt 0.01
    ac dec 40 1e2 2e9
    set plot_v = $curplot
    alterparam swg = 1
    reset
    ac dec 40 1e2 2e9
    let v1 = {$plot_v}.v(gmctl2)
    let i1 = -{$plot_v}.i(vgprobe)
    let v2 = v(gmctl2)
    let i2 = -i(vgprobe)
    let tgm = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
    let gphase = cph(tgm)*180/pi
    let gain_peak = vecmax(vdb(tgm))
    if gain_peak gt 0
      let gm_ugb_hz = -1
      meas ac gm_ugb_hz when vdb(tgm)=0 fall=1
      if gm_ugb_hz < 0
        echo "error: the gm loop has gain but no crossover at $cmval V"
        quit 1
      end
      meas ac gm_phase find gphase at=gm_ugb_hz
      let margin = 180 + gm_phase
      set val = "$&margin"
      setplot const
      let pm_gm[k] = $val
      let cm_on[k] = 0.2 + 0.1*k
    end
  end
  setplot const
  let k = k + 1
end

* bias loop at 0.9 V, a positive feedback loop whose gain must stay below unity at every frequency
setplot const
alterparam vcm = 0.9
alterparam swg = 0
alterparam bv = 1
reset
alter @vprobe[acmag] = 0
alter @vgprobe[acmag] = 0
ac dec 40 1e2 2e9
set plot_v = $curplot
alterparam bv = 0
alterparam bi = 1
reset
alter @vprobe[acmag] = 0
alter @vgprobe[acmag] = 0
ac dec 40 1e2 2e9
let v1 = {$plot_v}.v(nbias)
let i1 = -{$plot_v}.i(vbprobe)
let v2 = v(nbias)
let i2 = -i(vbprobe)
let tb = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
let bias_margin = -vecmax(vdb(tb))
let bias_dc = real(tb[0])
set bias_margin_val = "$&bias_margin"
set bias_dc_val = "$&bias_dc"

setplot const
let buffer_pm = vecmin(pm_buffer)
let pm_closed = vecmin(pm_buffer[0,14])
let pm_open = vecmin(pm_buffer[15,29])
let gm_pm = vecmin(pm_gm)
let cm_hi = vecmax(cm_on)
let cm_lo = vecmin(cm_on + 10*(cm_on lt 0))
let nd_mhz = $nd_val/1e6
let mirror_mhz = $mirror_val/1e6
let ugb_mhz = $ugb_val/1e6
let nd_ratio = $nd_val/$ugb_val
let mirror_ratio = $mirror_val/$ugb_val
echo "buffer_pm_deg = $&buffer_pm"
echo "buffer_pm_closed_deg = $&pm_closed"
echo "buffer_pm_open_deg = $&pm_open"
echo "ugb_mhz = $&ugb_mhz"
echo "nondominant_pole_mhz = $&nd_mhz"
echo "nondominant_pole_ratio = $&nd_ratio"
echo "mirror_pole_mhz = $&mirror_mhz"
echo "mirror_pole_ratio = $&mirror_ratio"
echo "bias_loop_margin_db = $bias_margin_val"
echo "bias_loop_dc_gain = $bias_dc_val"
if cm_hi gt 0
  echo "gm_loop_pm_deg = $&gm_pm"
  echo "gm_loop_cm_lo_v = $&cm_lo"
  echo "gm_loop_cm_hi_v = $&cm_hi"
end
.endc
.end
