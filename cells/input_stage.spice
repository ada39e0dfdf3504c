.subckt input_stage inp inn gp gn cn gmctl ntail pbias nbias bias_en vdd vss
xinv bias_en vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1

* cascode bias, one 5 uA unit each
* xcb2 at l=6 sets ncas high enough to keep the l=5 fold sources saturated at ss
xcb1 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcb2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1 pF on each cascode gate line, because the cascodes pass their gate noise
* into the summing nodes and on to out
xdn ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdp pcas vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* fold bias, one 5 uA unit into a diode at the fold sources' length
xfb1 nfold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfb2 nfold nfold vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* p pair, 64 um2 a device for offset, gm/id 8 at l=2 and 25 uA
* tail of ten 5 uA units off pbias, gm/id 12 at l=1
xpt ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xp1 cnl inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xp2 cn inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* n pair, 30 um2, gm/id 16 at l=2 and 11 uA a side once it carries all of gm,ref
* xnt is 18 um against 20 um for the tn tail, which sets the bandwidth at the top of the range level
* with the p pair's at the bottom, because the n pair's current reaches the miller node through the
* class-ab control
xnt ntail_s ntail vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn1 cpl inn ntail_s vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2 cp inp ntail_s vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* summing stage
* fold sources 46 uA at gm/id 7.7, l=5, 150 um2
* top mirror gm/id 10 (low cm) to 6.4 (high cm) at l=1.67, 53 um2, standard threshold for its lower vth mismatch
* its width stays at 32 um, because the gate area on the mirror node costs buffer phase margin
* cascodes gm/id 11 to 17 at l=0.5
xfl cnl nfold vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xfr cn nfold vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xncl mirror ncas cnl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncr gn ncas cn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xml cpl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.67 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr cp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.67 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcl mirror pcas cpl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpcr gp pcas cp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* monitor pair, quarter scale on the hold node, copied four times into the tp tail
xmt msrc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6
xm1 mdrain inp msrc msrc sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2 mdrain inp msrc msrc sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmd mdrain mdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmc1 tcopy mdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmc2 tcopy mdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmc3 tcopy mdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmc4 tcopy mdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmp tcopy tcopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xtpt tsrc tcopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* replica unbalance, 100 mV across each 20k at 5 uA
xut vhn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xr1 vhn vln vss sky130_fd_pr__res_high_po w=1 l=62
xr2 vln vhp vss sky130_fd_pr__res_high_po w=1 l=310
xr3 vhp vlp vss sky130_fd_pr__res_high_po w=1 l=62
xud vlp vlp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* tp,ref at the nominal tail current, same device as the p pair
xrt rsrc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xref1 rl vhp rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xref2 rr vlp rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* tp at the monitored tail current
xtp1 rl vlp tsrc tsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xtp2 rr vhp tsrc tsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* tn, twice the n pair's w and l so it keeps its inversion coefficient at 120 um2
xtnt tnsrc ntail vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtn1 rtl vln tnsrc vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtn2 rtr vhn tnsrc vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica summing stage, fold sources 70 uA so they never starve under tp,ref plus tp
xrfl rl nbias vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.2 as=12.2 pd=84.6 ps=84.6
xrfr rr nbias vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.2 as=12.2 pd=84.6 ps=84.6
xrncl rmirror ncas rl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrncr gmctl ncas rr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrml rtl rmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrmr rtr rmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrpcl rmirror pcas rtl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrpcr gmctl pcas rtr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* loop compensation, 0.45 pF for over 50 deg
xcl gmctl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* n-tail clamp, just below threshold
* xcl4 runs at a twentieth of the tail density and xcl3 is a twentieth of xcl2,
* so the clamp holds the tail near 0.4% of ib
xcl1 clamp_g pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcl2 clamp_g clamp_g clamp_d vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcl4 clamp_d clamp_d vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcl3 vdd clamp_g gmctl vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down
xoff1 gmctl enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 ntail enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 clamp_g enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 tcopy bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 mirror bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff7 nfold enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6 rmirror bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends input_stage
