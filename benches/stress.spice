sampling switch stress over track, hold, wake from sleep, a sleep entry mid-track and a falling near-Nyquist input
.include ../cells/isahold.spice

vsupply vdd 0 {vdd}

* clock through a kit buffer, enable through the sequencer
* en rises at 100 ns, so bias_en follows on the clock edge at 405 ns, and a 2 ns runt at 2250 ns
* takes the macro to sleep in the middle of a track phase at 1.6 V until the edge at 2605 ns
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 99.9n 200n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
venable en 0 pwl(0 0 100n 0 100.1n {vdd} 2250n {vdd} 2250.1n 0 2252n 0 2252.1n {vdd})
xsequencer clk en bias_en ready vdd 0 sequencer_cosim

* input, full-scale steps in mid-hold, then a 2.5 MHz tone falling through a track phase
vinput source 0 pwl(0 1.6 955n 1.6 955.1n 0.2 1155n 0.2 1155.1n 1.6 1355n 1.6 1355.1n 0.2 1555n 0.2 1555.1n 1.6
+ 1755n 1.6000 1765n 1.5914 1775n 1.5657 1785n 1.5237 1795n 1.4663 1805n 1.3950 1815n 1.3114 1825n 1.2178
+ 1835n 1.1163 1845n 1.0095 1855n 0.9000 1865n 0.7905 1875n 0.6837 1885n 0.5822 1895n 0.4886 1905n 0.4050
+ 1915n 0.3337 1925n 0.2763 1935n 0.2343 1945n 0.2086 1955n 0.2000 1965n 0.2086 1975n 0.2343 1985n 0.2763
+ 1995n 0.3337 2005n 0.4050 2015n 0.4886 2025n 0.5822 2035n 0.6837 2045n 0.7905 2055n 0.9000 2065n 1.0095
+ 2075n 1.1163 2085n 1.2178 2095n 1.3114 2105n 1.3950 2115n 1.4663 2125n 1.5237 2135n 1.5657 2145n 1.5914
+ 2155n 1.6000)
rsource source vin 200

* the run starts from the operating point in sleep, with the boost capacitor emptied
xdut vin hold clk bias_en strobe well bottom discharge start_stack vdd 0 sampling_switch
xwells well bottom discharge start_stack vdd switch_wells
xhold hold 0 hold_cap

* estimated buffer input, 0.3 pF
xbuffer_input hold 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* input gate of the dac switch driver
xstrobe_load strobe 0 0 vdd vdd strobe_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(vin) v(hold) v(strobe) v(xdut.gate) v(xdut.top) v(bottom) v(well)
+ v(xdut.pass_gate) v(xdut.pair_mid) v(xdut.charge_supply) v(start_stack) v(discharge) v(xdut.gate_sense)
+ v(xdut.cascode_gate)
tran 20p 2800n

let supply = v(vdd)
let vin = v(vin)
let hold = v(hold)
let gate = v(xdut.gate)
let top = v(xdut.top)
let bottom = v(bottom)
let well = v(well)
let pass = v(xdut.pass_gate)
let mid = v(xdut.pair_mid)
let charge = v(xdut.charge_supply)
let start = v(start_stack)
let discharge = v(discharge)
let sense = v(xdut.gate_sense)
let cascode = v(xdut.cascode_gate)
let ground = 0*supply

* terminals of every device with a terminal on gate, top or pass_gate, and of the boost capacitor
*        xsw  xpair_in_on xweak xin    xcharge xpass xpass_off xpass_on xstart_cas xtie   xdis_cas  xsense    xboost
set drain = ( vin vin vin vin charge gate pass pass pass gate gate gate top )
set gates = ( gate gate gate gate charge pass gate gate cascode pass cascode cascode bottom )
set source = ( hold mid well bottom top top top bottom start bottom discharge sense bottom )
set body = ( well well well bottom bottom top top bottom start bottom discharge discharge bottom )

* largest of the six terminal pairs of each, over the whole run
let envelope = 0*supply
let k = 1
repeat 13
  set d = $drain[$&k]
  set g = $gates[$&k]
  set s = $source[$&k]
  set b = $body[$&k]
  let pair = -1
  let pair = abs($d - $g)
  if length(pair) < 2
    echo "stress: no waveform for device $&k of the pair list"
    quit 1
  end
  let other = abs($d - $s)
  let pair = 0.5*(pair + other + abs(pair - other))
  let other = abs($d - $b)
  let pair = 0.5*(pair + other + abs(pair - other))
  let other = abs($g - $s)
  let pair = 0.5*(pair + other + abs(pair - other))
  let other = abs($g - $b)
  let pair = 0.5*(pair + other + abs(pair - other))
  let other = abs($s - $b)
  let pair = 0.5*(pair + other + abs(pair - other))
  let envelope = 0.5*(envelope + pair + abs(envelope - pair))
  let k = k + 1
end
let max_pair_v = vecmax(envelope)
let sleep_pair_v = -1
meas tran sleep_pair_v max envelope from=2240n to=2600n > /dev/null

* junctions, p side then n side: the n diffusions of the well devices against their wells,
* the p diffusions of xpass and xpass_off against the n-well on top, the wells against the
* deep n-well on vdd, xpedestal's p diffusions against its n-well, and the substrate against
* every diffusion in it that can leave vss
set anode = ( well well well bottom bottom bottom bottom bottom start discharge discharge gate pass well bottom discharge start hold ground ground ground ground ground ground )
set cathode = ( vin hold mid vin charge top pass gate pass gate sense top top supply supply supply supply supply well bottom discharge start top charge )
let junction_fwd_v = -10
let k = 1
repeat 24
  let value = -1000
  let value = vecmax($anode[$&k] - $cathode[$&k])
  if value < -100
    echo "stress: no waveform for $anode[$&k] or $cathode[$&k]"
    quit 1
  end
  if value > junction_fwd_v
    let junction_fwd_v = value
  end
  let k = k + 1
end

let gate_hold_v = vecmax(gate - hold)
let gate_body_v = vecmax(gate - well)
let boost_v = vecmax(gate)

* first three samples after wake
let first_boost_v = -1
meas tran first_boost_v max v(xdut.gate) from=400n to=1000n > /dev/null

* dac switch against the sampling gate at a high and a low held level
let half = supply[0] / 2
let gate_off_high = -1
let gate_off_low = -1
let strobe_high = -1
let strobe_low = -1
meas tran gate_off_high when v(xdut.gate)=1.9 fall=1 from=900n to=1000n > /dev/null
meas tran strobe_high when v(strobe)=$&half rise=1 from=900n to=1000n > /dev/null
meas tran gate_off_low when v(xdut.gate)=0.5 fall=1 from=1100n to=1200n > /dev/null
meas tran strobe_low when v(strobe)=$&half rise=1 from=1100n to=1200n > /dev/null

* first sample after the sleep entered mid-track
let rewake_boost_v = -1
meas tran rewake_boost_v max v(xdut.gate) from=2600n to=2800n > /dev/null

if first_boost_v < 0 | rewake_boost_v < 0 | sleep_pair_v < 0 | gate_off_high < 0 | gate_off_low < 0 | strobe_high < 0 | strobe_low < 0
  echo "stress: a measure failed"
  quit 1
end
let margin_high = strobe_high - gate_off_high
let margin_low = strobe_low - gate_off_low
let strobe_margin_ns = 0.5e9 * (margin_high + margin_low - abs(margin_high - margin_low))

echo "max_pair_v = $&max_pair_v"
echo "gate_hold_v = $&gate_hold_v"
echo "gate_body_v = $&gate_body_v"
echo "junction_fwd_v = $&junction_fwd_v"
echo "boost_v = $&boost_v"
echo "first_boost_v = $&first_boost_v"
echo "rewake_boost_v = $&rewake_boost_v"
echo "sleep_pair_v = $&sleep_pair_v"
echo "strobe_margin_ns = $&strobe_margin_ns"
.endc

.end
