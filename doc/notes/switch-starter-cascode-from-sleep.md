# Starter cascode's well lagged pass_gate after a wake from sleep

Once the stress bench began from the state that sleep leaves and woke through the sequencer, `make crossings` on the schematic gave 0.319 V of junction forward bias at ff with high resistors and capacitors (1.89 V, 85 C), against 0.3 V. It came at the first hold edge after the wake: pass_gate followed the top plate down faster than the starter cascode xstart_cas, 1 um wide, could pull its source start_stack, which is also its well, after it.

xstart_cas is now 2 um wide, so start_stack keeps up with pass_gate. The same crossing then gave 0.293 V on the schematic. The drawn switch gives 0.235 V there (`make crossings` on the drawn core; doc/crossings.md). The crossing is kept as the project row switch_junction_rc_high in signoff/crossings.toml.
