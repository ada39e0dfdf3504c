# Sign-off benches too slow for CI

A whole `.ci/run` took 247 to 276 CPU minutes on the slower machine of the CPU time table, against the 120 minutes that CI allows on a machine that may have 2 cores. Much of it was spent in a few decks, in two ways.

The small-signal decks (stability, gm) stepped common mode, the DAC switch and the probe excitation with `alterparam` and `reset`. A reset rebuilds the whole circuit from the expanded deck. The stability deck did it 89 times a run, and the rebuilds took about half of the run. A reset also drops the save list, so after the first one every node of the extracted buffers was kept for every run.

The transient decks gave no step limit, so ngspice took the output step as its limit. The psr deck's eight 600 ns runs each took 6061 points at its 0.1 ns output step, and the wake deck took 35887 points over 6.45 us. The truncation error alone would have allowed far longer steps between the clock edges.

## Changes

The stability and gm decks drive both buffers and both arrays from one common-mode source, and sweep by altering that source, the strobe source and the probes' ac magnitudes, then rerunning ac. Nothing is rebuilt, and the save list holds only the probed nodes and branches. In the stability deck the runs with the DAC switch closed start at 100 Hz, so the same two runs give the buffer margin, the poles at 0.9 V and the first of the gm loop's two runs. The operating point that decides whether a gm-loop point counts is read from the plot that `option keepopinfo` leaves beside each ac run, so the separate op at each point is gone. Every operating point of these decks needs gmin stepping after a failed plain attempt of 100 iterations, so the decks skip the plain attempt (`noopiter`) and use KLU.

The psr deck sets the clock and the ripple's phase with alter (`alter @vddm[sin] = [ ... ]`). Its transients run with a 0.5 ns step limit and `trtol=2`. Wake and function run with a 0.5 ns limit, where the sequencer's d_cosim already holds trtol at 1. The stress deck keeps its 20 ps limit, because its figures are peaks and a longer limit reads the junction forward bias low at ff.

The synthetic stability, gm and psr cases were rebuilt around the altered sources. Their gains and poles follow the common-mode and strobe sources through B-sources, and the psr case reads the ripple's phase from the supply, so a deck that fails to alter a source prints wrong figures and the tests fail.

## Result

Every figure that the changed benches print is unchanged at tt within these bounds: phase margins within 0.0001 deg at all five supply and temperature points, held ripple within 0.12% and its phase within 0.2 deg, ready times within 0.02 ns, held errors within 2 uV. At ss and ff the rows agree with the datasheet's figures. The table gives CPU seconds (user and system) of one `signoff sim signoff/isahold.toml BENCH --corner tt -j 1` for the deck on main and for the new deck, run side by side on a loaded machine, so both saw the same load. Each includes the extraction of the drawn blocks.

| bench | runs at one corner | before (s) | after (s) |
|---|---|---|---|
| stability | 5 | 730 | 260 |
| psr | 1 | 225 | 122 |
| wake | 1 | 236 | 128 |
| function | 1 | 125 | 64 |
| gm | 1 | 18 | 11 |

On the same machine with less load, a stability run took 73 to 106 s before and 39 to 45 s with alter alone, psr 113 s and 48 s, wake 136 s and 78 s, function 73 s and 38 s, gm 12 s and 6 s.

## Attempts

Each row is the extracted core at tt, the deck run on its own with ngspice, unless stated otherwise.

| bench | attempt | result |
|---|---|---|
| stability | alter in place of alterparam and reset, no options | every figure equal to the last printed digit, 39 to 45 s a run against 73 to 106 s |
| stability | as above with `noopiter`, and with `noopiter` and KLU | equal figures, 34.7 and 31.7 s against 39 s |
| psr | alter, step limit left at 0.1 ns | 118 s against 113 s, figures equal, so the resets were not what cost time |
| psr | step limit 0.25 ns | ripple 0.616 / 0.715 / 2.925 mVpp against 0.614 / 0.712 / 2.931, 51 s |
| psr | step limit 0.5 ns | 0.633 / 0.711 / 2.947 mVpp, 31 s; the 0.3 V ripple 3% high |
| psr | step limit 1 ns | 0.633 / 0.713 / 2.928 mVpp, 23 s |
| psr | step limit 1 ns, trtol 1 | 0.609 / 0.718 / 2.935 mVpp, 40 s |
| psr | step limit 0.5 ns, trtol 2 (kept) | 0.613 / 0.712 / 2.934 mVpp, 39 s |
| wake | step limit 0.5 ns (kept) | ready 1570.53 ns and held error 0.001 mV as before, 58 s against 136 s |
| wake | step limit 1 ns | held error 0.003 mV, 48 s |
| function | step limit 0.5 ns (kept) | every held value 3 uV higher, worst error 1.4490 mV against 1.4477, 27 s against 73 s |
| stress | step limit 100 ps | junction forward bias 0.2061 V against 0.2104, 22 s |
| stress | step limit 50 ps | junction forward bias 0.2075 V, 36 s |
| stress | step limit 30 ps | every peak within 0.2 mV at tt (junction 0.2105 V), 59 s against 74 s; at ff the junction reads 0.2124 V against 0.2145, so the 20 ps limit stays |
