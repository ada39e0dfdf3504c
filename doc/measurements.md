# Bench measurements

The measurement of every bench is the .control block of its deck in benches/. tests/test_measures.py reads that block from the deck at test time and runs it with plain ngspice under a synthetic circuit, tests/cases/measure_BENCH.spice, which drives the same node names with ideal sources, B-sources and R/C of known response. The printed "name = value" figures are compared with answers computed in the test, tight enough to catch a factor of 2, a swapped edge or a swapped sign. A run that stops part way is made with a B-source that takes sqrt(-1) from a chosen time, which ends the transient as a failed convergence does. The whole file runs in about 12 s, and every case passes.

    python3 -m pytest -q tests/test_measures.py

## Coverage

| bench | known answer | worst picked in both orders | input that must fail |
|---|---|---|---|
| function | ready time, largest held error over the staircase | largest error at the first and at the last sample | late ready, no ready, no array node, run stopped at 2.35 us |
| settle | last 0.5 mV crossing of an exponential recovery, also with an undershoot tail, the history figure and the gap between the array and the output | slower edge falling and rising, larger gap after the low and after the high sample | array that never moves, no array node, no output node, run stopped at 550 ns |
| psr | gain of a 10 MHz high pass at 10 MHz and its worst, twice the fitted first harmonic of a sine over eight phases at each level, its phase at three offsets, and the fit residual with a second harmonic added | largest ripple at 0.3 V and at 1.5 V | no array node, no output node, operating point failing at one phase |
| offset | signed held error and pedestal at each level, feedthrough of the input's step in hold in both signs | | no hold node, no array node, run stopped at 450 ns and at 760 ns |
| wake | ready time and held error at the first hold after ready, for the cold wake and for the wake after a sleep | slower wake first and second, larger error after the second wake | ready at 1.95 us, no ready, no second ready, no array node |
| sleep | average of leakage and clock current with a burst before the window | | no supply source, run stopped at 1.5 us |
| power | average power with a burst before the window | | late ready, no ready, no supply source, run stopped at 2.2 us |
| noise | kT/C of an RC at 85 C, the added capacitor kT/C, and the buffer's share of it at a half and at four fifths of the node's conductance | worst of the three levels at 0.3 V and at 1.5 V (tests/test_noise_split.py) | no output node, no input source, a level's file missing, no kT/C in the log, a garbled or missing total, elements that do not add up to it, no element of the buffer |
| static | residual of a parabola from its best line, bowed up and down, with a tilt and an offset, its value at four of the seven printed levels (1.35 V between sweep points), and of a straight line | | no output node |
| aperture | sampling instant at each level and direction from a known delay, with a pedestal at its own level and with the clock skewed at the macro | spread with the latest instant at the lowest and at the highest level | a missing hold, clock or source node, run stopped at 3.2 us |
| gm | bandwidth at 0.9, 0.2 and 1.6 V and the spread | spread largest at 0.2 V and at 1.6 V | no crossover at 0.2 V, no output node |
| startup | settling after the ramp and after release, ramp settled early | ramp slower and release slower | bias left off after the ramp, no sense source |
| stability | buffer margins, bandwidth, non-dominant and mirror poles, gm-loop margin and its range, bias-loop margin below unity and dc gain of a positive feedback loop at half and a quarter gain and with a resonant peak | buffer worst closed at 0.2 V and open at 1.6 V, gm loop worst at 1.6 V and at 0.8 V | no output node, gm-loop point with gain but no crossover, no gm loop, no bias node |
| stress | largest pair voltage and junction forward bias, gate to hold, gate to body, boost, first boost after each wake, largest pair over the sleep entry, signed strobe margin | largest pair and largest junction in the first and in the last entry of each list, strobe margin smaller at the high and at the low level, a larger spike just outside the sleep window on either side | strobe that never closes, an inner switch net or a well port that is not there |

The synthetic loops of gm and stability are ideal transconductors into R/C, so Tian's probe returns their exact loop gain. Their gains and poles follow the voltage of the common-mode source and of the strobe source through B-sources, and the psr case reads the ripple's phase from the supply itself, so a deck that fails to alter a source prints wrong figures. A gm-loop point whose gain stays below unity is left out by the deck, and a case checks that too.

## ngspice behaviour

The noise bench's split by element is the post-processing in model/noise.py, run by signoff after each noise run (`post` in signoff/isahold.toml) and by the model on its own noise deck. Its own tests, tests/test_noise_split.py, feed it listings of known elements.

These were seen with ngspice 45 in the test runs.

- A vector made with let belongs to the plot that is current at the time. Each analysis makes a new current plot, and a name is looked up only in the current plot and in const. A vector made before the first analysis sits in const and is always found.
- A failed meas leaves a vector of the same name in the current plot unchanged. Without one, the name stays undefined.
- An if on an undefined vector is false, `$&name` of an undefined vector expands to nothing, and a print that names an undefined vector prints nothing at all.
- meas avg over a window that runs past the end of the data averages what there is and does not fail.
- The control block goes on after a failed transient. ngspice exited 1 after a stopped run in the single-transient decks but 0 in the psr phase loop, so the exit code is not a check.
- `$&name` gives six significant digits, which is 10 uV at 1.5 V.
- A noise analysis with a summary count (`noise v(dac) vsource dec 20 1k 10g 1`) adds every element's integrated noise to its integrated plot, each MOS as `onoise_total.m.PATH` and each resistor as `onoise_total_rPATH`, with their inner sources (`.id`, `.1overf`, `_thermal` and others) listed beside them. `print all` writes them out. In a file name `{$level}` expands the variable where `$level.txt` is read as a variable named `level.txt`.
- reset drops the save list, so a deck that resets saves every node from then on.
- alter changes a source's dc value, its acmag and a whole vector such as sin or pulse (`alter @vddm[sin] = [ 1.8 25m 10meg 0 0 45 ]`), and the next analysis uses it without a reset. `@vstrobe[dc]` reads a value back.
- Every ac and tran solves its operating point from the start, whether or not the circuit was reset. With `option keepopinfo` each ac leaves that operating point in a plot of its own, which `setplot previous` reaches from the ac plot.

Several figures are already safe when their input is missing, because the figure is then undefined and its whole print line prints nothing. This holds for settle with no array node or a stopped run, wake with no ready or no array node, offset with no hold or no array node, noise, and the psr ripple with no array node. Startup echoes its figures, and with no sense source it prints "settle_ns = " with no number, which reads as a missing figure.
