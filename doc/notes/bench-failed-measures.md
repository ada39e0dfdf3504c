# Failed measures printed stale figures

The first tests of the benches' measurements found that several decks printed a figure after a measure had failed. A failed ngspice meas leaves an earlier vector of the same name unchanged, an if on an undefined vector is false, and meas avg over a window past the end of the run averages what there is. The psr bench also lost its loop counter to the plot of the AC run, so it ran one ripple phase and printed 0 mVpp.

Every measure that a figure rests on now starts from an impossible value (for example `let held = -1`) and the run quits with an error when the value is still there. Offset uses one name for each level, the benches that average a window check that the run reached its end, the gm and stability benches start their result vectors at zero, the startup bench judges the settling after the supply ramp against the final current, and the psr bench keeps its loop in the const plot. The cases stay in tests/test_measures.py.
