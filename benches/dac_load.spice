* sar dac input as seen by the track-and-hold
.subckt dac_load out dac strobe vprev vdd vss
xinv0 strobe vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_2
xinv1 strobe_b vss vss vdd vdd strobe_d sky130_fd_sc_hd__inv_2

* input switch, closed while strobe is high
* low threshold devices, because standard ones are both nearly off at mid-scale at ss; about 2 kohm
* there, which keeps the array within a few uV of the output and its noise bandwidth moderate
xmn out strobe_d dac vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out strobe_b dac vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the conversion leaves the array near the previous sample
xmn_prev vprev strobe_b dac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_prev vprev strobe_d dac vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 pF array
xcdac dac vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends dac_load
