.subckt hold_cap top bot
* four 0.5 pF units so a second channel can share the centroid
xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends hold_cap
