.include input_stage.spice
.include output_stage.spice

* the gm loop closes outside, at gmctl and ntail, so it can be probed on the drawn buffer
.subckt buffer inp inn out gmctl ntail pbias nbias bias_en vdd vss
xinput inp inn gp gn cn gmctl ntail pbias nbias bias_en vdd vss input_stage
xoutput gp gn cn out pbias nbias bias_en vdd vss output_stage
.ends buffer
