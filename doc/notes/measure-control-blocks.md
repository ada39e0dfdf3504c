# Bench measurements

The measurement of every bench is the .control block of its deck in benches/. tests/test_measures.py reads that block from the deck at test time and runs it with plain ngspice under a synthetic circuit, tests/cases/measure_BENCH.spice, which drives the same node names with ideal sources, B-sources and R/C of known response. The printed "name = value" figures are compared with answers computed in the test, tight enough to catch a factor of 2, a swapped edge or a swapped sign. A run that stops part way is made with a B-source that takes sqrt(-1) from a chosen time, which ends the transient as a failed convergence does. The whole file runs in about 12 s.

    python3 -m pytest -q tests/test_measures.py

## Coverage

| bench | known answer | worst picked in both orders | input that must fail |
|---|---|---|---|
| function | ready time, largest held error over the staircase | largest error at the first and at the last sample | late ready, no ready, no array node, run stopped at 2.35 us |
| settle | last 0.5 mV crossing of an exponential recovery, also with an undershoot tail, and the history figure | slower edge falling and rising | array that never moves, no array node, run stopped at 550 ns |
| psr | gain of a 10 MHz high pass at 10 MHz and its worst, ripple over eight phases at each level | largest ripple at 0.3 V and at 1.5 V | no array node, no output node, operating point failing at one phase |
| offset | signed held error and pedestal at each level | | no hold node, no array node, run stopped at 450 ns |
| wake | ready time and held error at the first hold after ready | | ready at 1.95 us, no ready, no array node |
| sleep | average of leakage and clock current with a burst before the window | | no supply source, run stopped at 1.5 us |
| power | average power with a burst before the window | | late ready, no ready, no supply source, run stopped at 2.2 us |
| noise | kT/C of an RC at 85 C and the added capacitor kT/C | | no output node, no input source |
| gm | bandwidth at 0.9, 0.2 and 1.6 V and the spread | spread largest at 0.2 V and at 1.6 V | no crossover at 0.2 V, no output node |
| startup | settling after the ramp and after release, ramp settled early | ramp slower and release slower | bias left off after the ramp, no sense source |
| stability | buffer margins, bandwidth, non-dominant and mirror poles, gm-loop margin and its range | buffer worst closed at 0.2 V and open at 1.6 V, gm loop worst at 1.6 V and at 0.8 V | no output node, gm-loop point with gain but no crossover, no gm loop |
| stress | largest pair voltage and junction forward bias, gate to hold, gate to body, boost, first boost after wake, signed strobe margin | largest pair and largest junction in the first and in the last entry of each list, strobe margin smaller at the high and at the low level | strobe that never closes, a switch net that is not there |

The synthetic loops of gm and stability are ideal transconductors into R/C, so Tian's probe returns their exact loop gain. A gm-loop point whose gain stays below unity is left out by the deck, and a case checks that too.

## ngspice behaviour

These were seen with ngspice 45 in the test runs.

- A vector made with let belongs to the plot that is current at the time. Each analysis makes a new current plot, and a name is looked up only in the current plot and in const. A vector made before the first analysis sits in const and is always found.
- A failed meas leaves a vector of the same name in the current plot unchanged. Without one, the name stays undefined.
- An if on an undefined vector is false, `$&name` of an undefined vector expands to nothing, and a print that names an undefined vector prints nothing at all.
- meas avg over a window that runs past the end of the data averages what there is and does not fail.
- The control block goes on after a failed transient. ngspice exited 1 after a stopped run in the single-transient decks but 0 in the psr phase loop, so the exit code is not a check.
- `$&name` gives six significant digits, which is 10 uV at 1.5 V.

## Listed misses

Each miss stays in the test file as a strict xfail, so CI lists it and fails once the deck is fixed and the marker is still there. Every fix below was run against a patched copy of the decks, and the whole file then passes with the markers ignored.

| bench | case | printed | cause | fix |
|---|---|---|---|---|
| psr | every run | one phase only, ripple 0 mVpp, no ac figures | k and the ac figures are made in the ac plot and are lost at the first transient | print the ac figures right after the ac run, and `setplot const` before `let k = 0` and before `let k = k + 1` |
| psr | operating point fails at one phase | ripple over the other seven phases | the failed phase adds nothing to the list | `let held = -1` before each find, and quit 1 if the lowest held value is negative |
| function | no array node | worst_error_mv = 0 | held is never defined, so no sample counts | `let held = -1` before each find, and quit 1 if it is still negative |
| function | run stopped at 2.35 us | worst_error_mv = 1000 from a stale held | same | same |
| settle | array never leaves the band | settle_ns = 0 | settled is undefined or stale, and the worst stays 0 | `let final = -1` and `let settled = -1` before their meas, and quit 1 if either is still negative |
| offset | run stopped at 450 ns | the 0.9 V values as at_1p5_mv and pedestal_1p5_mv | held, before and after are reused | one meas name for each level (held_0p3, before_0p3, after_0p3 and so on), so a failure leaves its print line empty |
| wake | ready at 1.95 us, inside the 2 us limit | nothing | the settled value is read 1 us after the first hold, past the 3 us end | `tran 0.2n 3.3u` |
| sleep | run stopped at 1.5 us | idd_ua over 1 to 1.5 us | avg does not check its window | quit 1 when `time[length(time) - 1]` is below 1.99 us |
| power | ready never rises | active_mw | the late-ready if is false on an undefined ready_at | `let ready_at = 1` before its meas |
| power | run stopped at 2.2 us | active_mw over 1.7 to 2.2 us | avg does not check its window | quit 1 when the last time point is below 2.49 us |
| gm | no crossover at a point, or no loop | the indices 0 to 14 as bandwidths | ugb starts as vector(15) | start ugb from `0*vector(points)`, `let fu = -1` before the meas, and quit 1 if it is still negative |
| startup | bias left off after the ramp | settle_ns from the release alone | the ramp is judged against its own 4.5 to 5 us average, so a stuck bias counts as settled | judge both parts against i_final, `let t_ramp = -1` and `let t_release = -1` before their meas, and quit 1 if either is still negative |
| stability | no loop | the indices of pm_buffer as margins | pm_buffer starts as vector(30) | start pm_buffer from `0*vector(2*points)`, `let ugb_hz = -1` before the meas, and quit 1 if it is still negative |
| stability | gm-loop point with gain but no crossover | the smallest margin of the other points | the point keeps its 1000 deg placeholder | `let gm_ugb_hz = -1` before the meas, and quit 1 if it is still negative |
| stress | switch net not there (pair_mid) | max_pair_v and junction_fwd_v without that net | the failed let leaves value at the previous entry's result | `let value = -1` before each pair (-1000 in the junction loop), and quit 1 if it is unchanged |

Several figures are already safe when their input is missing, because the figure is then undefined and its whole print line prints nothing. This holds for settle with no array node or a stopped run, wake with no ready or no array node, offset with no hold or no array node, noise, and the psr ripple with no array node. Startup echoes its figures, and with no sense source it prints "settle_ns = " with no number, which reads as a missing figure.
