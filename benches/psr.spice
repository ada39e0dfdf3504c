isahold supply ripple at the held output
.include ../cells/isahold.spice
.include dac_load.spice

.param ripple_phase=0 track_dc=1

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2

* 50 mVpp of 10 MHz; its phase against the hold edge is stepped between runs
vddm vddm 0 dc {vdd} ac 1 sin({vdd} 25m 10meg 0 0 {ripple_phase})
vdda vdda 0 {vdd}
vclk clk 0 pulse({track_dc*vdd} {vdd} 0 100p 100p 99.9n 200n)
ven en 0 {vdd}

* samples 0.3, 0.9, 1.5
vsource vsource 0 dc 0.9 pwl(0 0.3 120n 0.3 120.1n 0.9 320n 0.9 320.1n 1.5)
rsource vsource vin_pin 200
vprev prev_source 0 pwl(0 1.5 120n 1.5 120.1n 0.3 320n 0.3 320.1n 0.9)

rprev prev_source vprev 100

.control
set num_threads=1
save v(vout) v(dac)

* buffer rejection while tracking 0.9 V
ac dec 20 1meg 100meg
let rejection = db(v(vout))
meas ac ac_10mhz_db find rejection at=10meg
let ac_worst_db = vecmax(rejection)
print ac_10mhz_db ac_worst_db

* held values over eight ripple phases
alterparam track_dc = 0
set held_0p3 = ( )
set held_0p9 = ( )
set held_1p5 = ( )
setplot const
let k = 0
while k < 8
  let phase = 45*k
  alterparam ripple_phase = $&phase
  reset
  tran 0.1n 600n
  let held = -1
  meas tran held find v(dac) at=198e-9
  set held_0p3 = ( $held_0p3 $&held )
  let held = -1
  meas tran held find v(dac) at=398e-9
  set held_0p9 = ( $held_0p9 $&held )
  let held = -1
  meas tran held find v(dac) at=598e-9
  set held_1p5 = ( $held_1p5 $&held )
  setplot const
  let k = k + 1
end

compose level_0p3 values $held_0p3
compose level_0p9 values $held_0p9
compose level_1p5 values $held_1p5
let lowest = min(vecmin(level_0p3), min(vecmin(level_0p9), vecmin(level_1p5)))
if lowest < 0
  echo "error: a phase has no held value"
  quit 1
end
let ripple_0p3_mvpp = 1000*(vecmax(level_0p3) - vecmin(level_0p3))
let ripple_0p9_mvpp = 1000*(vecmax(level_0p9) - vecmin(level_0p9))
let ripple_1p5_mvpp = 1000*(vecmax(level_1p5) - vecmin(level_1p5))
let held_ripple_mvpp = max(ripple_0p3_mvpp, max(ripple_0p9_mvpp, ripple_1p5_mvpp))
print ripple_0p3_mvpp ripple_0p9_mvpp ripple_1p5_mvpp held_ripple_mvpp
.endc
.end
