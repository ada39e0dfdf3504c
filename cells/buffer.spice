.include input_stage.spice
.include output_stage.spice

* the gm loop closes outside, at gmctl and ntail, so it can be probed on the drawn buffer
.subckt buffer inp inn out gmctl ntail pbias nbias bias_en vdd vss
xinput inp inn gp gn cn gmctl ntail pbias nbias bias_en vdd vss input_stage
xoutput gp gn cn out pbias nbias bias_en vdd vss output_stage

* est wire
xwo out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwp gp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwn gn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends buffer
