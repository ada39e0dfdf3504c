.subckt output_stage gp gn cn out pbias nbias bias_en vdd vss
xinv bias_en vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1

* push-pull, 150 uA quiescent at mid range, gm/id 12 at l=0.15, gm,out 3.5 mS
* standard threshold devices keep the sleep leakage low
xop out gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xon out gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* floating class-ab control in the summing branch, low threshold so two gate drops fit in 1.71 V
* sized for 30 uA each, the branch current once the p pair is off, so the quiescent current
* falls only to 110 uA at the top of the range
xabp gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xabn gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6

* translinear bias stacks at 5 uA, output devices at 12 times the stack density
xbp1 bp1 bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbp2 vbp vbp bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbps vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn1 bn1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
xbn2 vbn vbn bn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbns vbn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascode miller capacitors, 0.52 pF each, capm plate on the cascode node
* both go to the nmos cascode source, because the pmos one follows vdd and would feed
* the supply ripple through the capacitors into gp
xcc1 cn out sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xcc2 cn out sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

* power-down, output left floating
xoff1 gp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 gn enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 vbn enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends output_stage
