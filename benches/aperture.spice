isahold sampling instant against level, on rising and falling ramps at the hold edge
.include ../cells/isahold.spice
.include dac_load.spice

xdut vin_pin vout clk_buf bias_en strobe vddm 0 isahold_core
xdac vout dac strobe vprev vdda 0 dac_load
xclock clk 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_2
xenable en 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2

vddm vddm 0 {vdd}
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
ven en 0 {vdd}

* two warm-up samples at 0.9 V, then at each level a rising ramp, a falling ramp and the level held still
* each ramp runs at 5 mV/ns from 10 ns before the clock edge to 4 ns after it, and every step to the
* next sample comes 92 ns into hold, after the held value has been read
vsource vsource 0 pwl(0 0.9 392.05n 0.9 392.15n 0.15 490.05n 0.15 504.05n 0.22 592.05n 0.22 592.15n 0.25
+ 690.05n 0.25 704.05n 0.18 792.05n 0.18 792.15n 0.2 992.05n 0.2 992.15n 0.5 1090.05n 0.5 1104.05n 0.57
+ 1192.05n 0.57 1192.15n 0.6 1290.05n 0.6 1304.05n 0.53 1392.05n 0.53 1392.15n 0.55 1592.05n 0.55
+ 1592.15n 0.85 1690.05n 0.85 1704.05n 0.92 1792.05n 0.92 1792.15n 0.95 1890.05n 0.95 1904.05n 0.88
+ 1992.05n 0.88 1992.15n 0.9 2192.05n 0.9 2192.15n 1.2 2290.05n 1.2 2304.05n 1.27 2392.05n 1.27
+ 2392.15n 1.3 2490.05n 1.3 2504.05n 1.23 2592.05n 1.23 2592.15n 1.25 2792.05n 1.25 2792.15n 1.55
+ 2890.05n 1.55 2904.05n 1.62 2992.05n 1.62 2992.15n 1.65 3090.05n 1.65 3104.05n 1.58 3192.05n 1.58
+ 3192.15n 1.6 3392.05n 1.6)
rsource vsource vin_pin 200
rprev vsource vprev 100

.control
set num_threads=1
save v(vsource) v(clk_buf) v(xdut.hold) v(vdda)
tran 0.1n 3.392u

let half = -1
meas tran half find v(vdda) at=1n > /dev/null
if half < 0
  echo "aperture: no supply"
  quit 1
end
let half = half / 2

* sampling instant after the falling clock edge at the macro, from the held value against the still one
set levels = ( 0.2 0.55 0.9 1.25 1.6 )
set tags = ( "0p2" "0p55" "0p9" "1p25" "1p6" )
set directions = ( rise fall )
let earliest = 1
let latest = -1
let k = 1
repeat 5
  let level = $levels[$&k]
  let still_edge = 500.05e-9 + 600e-9*(k - 1) + 400e-9
  let still = -1
  let read = still_edge + 90e-9
  meas tran still find v(xdut.hold) at=$&read > /dev/null
  if still < 0
    echo "aperture: no held value at $&level V"
    quit 1
  end

  let j = 1
  repeat 2
    let edge = 500.05e-9 + 600e-9*(k - 1) + 200e-9*(j - 1)
    let from = edge - 2e-9
    let to = edge + 2e-9
    let clock = -1
    let passed = -1
    let held = -1
    let before = -100
    let after = -100
    meas tran clock when v(clk_buf)=$&half fall=1 from=$&from to=$&to > /dev/null
    meas tran passed when v(vsource)=$&level cross=1 from=$&from to=$&to > /dev/null
    if clock < 0 | passed < 0
      echo "aperture: no clock edge or no ramp through $&level V"
      quit 1
    end
    let early = passed - 2e-9
    let late = passed + 2e-9
    let read = edge + 90e-9
    meas tran before find v(vsource) at=$&early > /dev/null
    meas tran after find v(vsource) at=$&late > /dev/null
    meas tran held find v(xdut.hold) at=$&read > /dev/null
    let slope = (after - before) / 4e-9
    if held < 0 | abs(slope) < 1e6
      echo "aperture: no held value or no ramp at $&level V"
      quit 1
    end

    let instant = passed - clock + (held - still) / slope
    if instant < earliest
      let earliest = instant
    end
    if instant > latest
      let latest = instant
    end
    let instant_ns = 1e9*instant
    echo "aperture_$tags[$&k]_$directions[$&j]_ns = $&instant_ns"
    let j = j + 1
  end
  let k = k + 1
end
let aperture_spread_ns = 1e9*(latest - earliest)
echo "aperture_spread_ns = $&aperture_spread_ns"
.endc
.end
