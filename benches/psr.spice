isahold supply ripple at the held output
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
* clock and enable buffers on the rippled supply, as in the macro
xclock clk 0 0 vddm vddm clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vddm vddm bias_en sky130_fd_sc_hd__buf_2

* 50 mVpp of 10 MHz; its phase against the hold edge is stepped between runs
vddm vddm 0 dc {vdd} ac 1 sin({vdd} 25m 10meg 0 0 0)
vdda vdda 0 {vdd}
vclk clk 0 pulse({vdd} {vdd} 0 100p 100p 99.9n 200n)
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
* the clock and the ripple are altered in place, because reset rebuilds the core and drops the save list
* a 0.5 ns step limit with trtol=2 gives the ripple of a 0.1 ns limit within 0.2% in a third of the time
setplot const
let supply = @vddm[dc]
alter @vclk[pulse] = [ 0 $&supply 0 100p 100p 99.9n 200n ]
option trtol=2
set held_0p3 = ( )
set held_0p9 = ( )
set held_1p5 = ( )
let k = 0
while k < 8
  let phase = 45*k
  alter @vddm[sin] = [ $&supply 25m 10meg 0 0 $&phase ]
  tran 0.1n 600n 0 0.5n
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

* first harmonic over the eight phases, twice its amplitude, and the rms residual of the fit
* eight equal steps make these sums the least-squares fit
compose held_mv values $held_0p3 $held_0p9 $held_1p5
let held_mv = 1000*held_mv
let angle = 45*vector(8)*3.14159265358979/180
let ripple = vector(3)
let phase = vector(3)
let residual = vector(3)
let k = 0
while k < 3
  let first = 8*k
  let last = 8*k + 7
  let held = held_mv[$&first,$&last]
  let in_phase = 2*mean(held*cos(angle))
  let quadrature = 2*mean(held*sin(angle))
  let fitted = mean(held) + in_phase*cos(angle) + quadrature*sin(angle)
  let residual[k] = sqrt(mean((held - fitted)^2))
  let ripple[k] = 2*sqrt(in_phase^2 + quadrature^2)

  * phase of the ripple's peak, held = mean + amplitude sin(angle + phase)
  let turn = 0
  if quadrature < 0
    let turn = 180
  end
  if quadrature = 0
    let quadrature = 1e-30
  end
  let phase[k] = 180*atan(in_phase/quadrature)/3.14159265358979 + turn
  let k = k + 1
end
let ripple_0p3_mvpp = ripple[0]
let ripple_0p9_mvpp = ripple[1]
let ripple_1p5_mvpp = ripple[2]
let held_ripple_mvpp = vecmax(ripple)
let worst = 0
if ripple[1] > ripple[worst]
  let worst = 1
end
if ripple[2] > ripple[worst]
  let worst = 2
end
let ripple_phase_deg = phase[worst]
let fit_residual_mv = vecmax(residual)
print ripple_0p3_mvpp ripple_0p9_mvpp ripple_1p5_mvpp held_ripple_mvpp
print ripple_phase_deg fit_residual_mv

* held values against ripple phase, 0 to 315 deg in 45 deg steps
echo "held at 0.3 V by phase: $held_0p3"
echo "held at 0.9 V by phase: $held_0p9"
echo "held at 1.5 V by phase: $held_1p5"
let phase_deg = 45*vector(8)
setscale phase_deg
set wr_singlescale
set wr_vecnames
wrdata psr_held.txt level_0p3 level_0p9 level_1p5
.endc
.end
