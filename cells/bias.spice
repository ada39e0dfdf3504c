* nloop is the gate of the mirror xm4 that closes the beta multiplier's loop; the level above joins it
* to nbias, so the stability bench can break the loop there
.subckt bias pbias nbias nloop bias_en vdd vss
xinv bias_en vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1

* beta multiplier, 9.5 uA a branch at tt, k=4, about 15 kohm of res_high_po
* xm1 sits at the input pair's current density (gm/id 8, l=2), so its gm sets the reference gm
xm1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2 ad=3.71 as=3.71 pd=26.2 ps=26.2
xm2 nbias pg rs rs sky130_fd_pr__pfet_01v8_lvt w=51.2 l=2 ad=14.85 as=14.85 pd=103 ps=103
xr vdd rs vss sky130_fd_pr__res_high_po w=1 l=46
xm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4 pg nloop vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* pbias diode, 5 uA per w=10 l=1 in the cells (gm/id 12)
xm5 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* start-up, su is high until nbias rises, and the long xs1 draws 1.4 uA (tt) afterwards
xs1 su enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 su nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xoff1 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 su enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
