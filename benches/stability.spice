* buffer and constant-gm loop phase margins against common mode, tian loop probes
.include $ROOT/cells/buffer.spice
.include $ROOT/benches/dac_load.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias pbias nbias nbias_loop bias_en vdd 0 bias

* bias loop, probe between nbias and the gate of the mirror that closes the beta multiplier
vbprobe nbias nbias_loop dc 0 ac 0
ibprobe 0 nbias_loop dc 0 ac 0

* one common-mode source for both buffers and both arrays, so the sweep alters a single source
vin src 0 0.9

* buffer loop, probe between out and inn
rin src inp 200
xhold inp 0 hold_cap
xbuf inp inn out gmctl gmctl pbias nbias bias_en vdd 0 buffer
vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
imirror 0 xbuf.xinput.mirror dc 0 ac 0
vstrobe strobe_src 0 {vdd}
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
rprev src vprev 1k
xdac out dac strobe vprev vdd 0 dac_load

* gm loop, a second buffer with the probe between its gmctl and ntail
rin2 src inp2 200
xhold2 inp2 0 hold_cap
xbuf2 inp2 out2 out2 gmctl2 ntail2 pbias nbias bias_en vdd 0 buffer
vgprobe gmctl2 ntail2 dc 0 ac 1
igprobe 0 ntail2 dc 0 ac 0
rprev2 src vprev2 1k
xdac2 out2 dac2 strobe vprev2 vdd 0 dac_load

* sense copies of the n tail (a tenth of xnt) and of ib (a tenth of xpt), bench instruments only
vsn sn 0 0.4
xsn sn ntail2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.38 ps=4.38
vsp sp 0 0.9
xsp sp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

.control
set num_threads=1

* the plain newton attempt never converges here, so every operating point goes straight to gmin stepping
option keepopinfo noopiter klu
save out gmctl2 nbias xbuf.xinput.mirror vprobe#branch vgprobe#branch vbprobe#branch vsn#branch vsp#branch
let points = 15
let pm_buffer = 0*vector(2*points)
let pm_gm = 0*vector(points) + 1000
let cm_on = 0*vector(points) - 1
let pi = 3.14159265
let supply = @vstrobe[dc]

* sources are altered and ac rerun in place, because alterparam and reset rebuild the circuit every time
* buffer margin with the dac switch open, then closed, where the same runs also give the poles and the gm loop
let s = 1
while s ge 0
  let strobe_v = supply*(1 - s)
  alter vstrobe dc = $&strobe_v
  set start = 1e2
  if s = 1
    set start = 1e4
  end
  let k = 0
  while k lt points
    let cm = 0.2 + 0.1*k
    set cmval = "$&cm"
    alter vin dc = $cmval
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 $start 2e9
    set plot_v = $curplot
    setplot previous
    let ratio = i(vsn)/(-i(vsp))
    set ratio_val = "$&ratio"
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 $start 2e9
    set plot_i = $curplot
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

    * poles at 0.9 V with the switch closed, and the mirror node's own pole
    if s eq 0 & abs(cm - 0.9) lt 0.01
      setplot $plot_i
      set ugb_val = "$&ugb_hz"
      meas ac nd_pole when tphase=-135 fall=1
      set nd_val = "$&nd_pole"
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 0
      alter @imirror[acmag] = 1
      ac dec 40 1e4 2e9
      alter @imirror[acmag] = 0
      let zm = vdb(xbuf.xinput.mirror)
      meas ac zm_low find zm at=1e5
      let zm_corner = zm_low - 3
      meas ac mirror_pole when zm=zm_corner fall=1
      set mirror_val = "$&mirror_pole"
      setplot const
    end

    * gm loop margin where the n tail carries more than 1% of ib
    * a point whose loop gain never reaches 0 dB has no crossover and is left out
    if s eq 0 & $ratio_val gt 0.01
      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      alter @vgprobe[acmag] = 0
      alter @igprobe[acmag] = 1
      ac dec 40 1e2 2e9
      alter @vgprobe[acmag] = 1
      alter @igprobe[acmag] = 0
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
  setplot const
  let s = s - 1
end

* bias loop at 0.9 V, a positive feedback loop whose gain must stay below unity at every frequency
alter vin dc = 0.9
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter @vgprobe[acmag] = 0
alter @vbprobe[acmag] = 1
ac dec 40 1e2 2e9
set plot_v = $curplot
alter @vbprobe[acmag] = 0
alter @ibprobe[acmag] = 1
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
