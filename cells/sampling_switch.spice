.subckt sampling_switch vin hold clk bias_en strobe well bottom discharge start_stack vdd vss

* clock phases
xtrack clk bias_en vss vss vdd vdd track sky130_fd_sc_hd__and2_1
xtrack_b track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_1
xtrack_delay track_b vss vss vdd vdd track_delay sky130_fd_sc_hd__dlygate4sd3_1
xtrack_late track_delay vss vss vdd vdd track_late sky130_fd_sc_hd__dlygate4sd3_1
xhold_phase track_b track_late vss vss vdd vdd discharge_on sky130_fd_sc_hd__or2_1
xsleep bias_en vss vss vdd vdd sleep sky130_fd_sc_hd__inv_1

* gate sense, start and release
* the nor3 trips near 0.5 V, so release and strobe wait until the switch is off at the lowest held level
* sleep acts on start and the bottom clamp only through gate_low, so a sleep entered during track
* first discharges the gate as a hold edge does
xgate_low gate_sense gate_sense gate_sense vss vss vdd vdd gate_low sky130_fd_sc_hd__nor3_1
xstart track sleep gate_low vss vss vdd vdd start sky130_fd_sc_hd__o21a_1
xrelease gate_low discharge_on vss vss vdd vdd release sky130_fd_sc_hd__and2_1
xstrobe release vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* late clamps
* the strong gate and bottom-plate clamps wait one delay cell after release, so the last 0.5 V of the hold edge
* is a slow ramp and start_stack can follow pass_gate down
xgate_low_delay gate_low vss vss vdd vdd gate_low_late sky130_fd_sc_hd__dlygate4sd3_1
xsettled release gate_low_late vss vss vdd vdd settled sky130_fd_sc_hd__and2_1
xbottom_low gate_low_late sleep gate_low vss vss vdd vdd bottom_low sky130_fd_sc_hd__o21a_1

* charger supply, on until sleep finds the gate low
xcharge_on sleep gate_low vss vss vdd vdd charge_on sky130_fd_sc_hd__nand2_1
xcharge_off charge_on vss vss vdd vdd charge_off sky130_fd_sc_hd__inv_1

* switch and well selector, isolated well
xsw vin gate hold well sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.72 as=1.98 pd=25.24 ps=12.66 $ two fingers with hold on the shared middle diffusion, wide enough for 300 ohm at ss once drawn
xpair_hold hold bottom well well sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ well to hold on a rising step, small to keep hold diffusion low
xpair_in pair_mid hold well well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, well to vin on a falling step
xpair_in_on vin gate pair_mid well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the pair in hold
xpair_mid_off pair_mid gate_low well well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the floating pair node at the well
xweak vin gate well well sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=2 loses to xpair_hold on a step but follows a 10 mV/ns fall
xwell_off well release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the well against 100 ps input steps in hold

* pedestal return
* when release rises, xpedestal_cap returns a fixed 8 fC to hold and xpedestal its channel charge, which grows
* with the held level, against the switch's charge and the well's fall
xpedestal hold release hold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um2 of lvt channel cancels the 2.5 mV/V slope at tt
xpedestal_cap hold release sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ about 6.5 fF, the level-independent part at tt

* boost capacitor
xboost0 top bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xboost1 top bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xin vin gate bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the bottom plate at the gate rise rate
xbottom_off bottom bottom_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the bottom plate while the top plate recharges

* threshold-drop charger
* charge_supply sits 20 to 45 mV below vdd, because the bottom plate is pulled about 15 mV below vss
* while the gate is charged at the start of track and the charger's drain sits in the bottom-plate well
xcharge charge_supply charge_supply top bottom sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt with its body on bottom, w=6 makes up the refill lost in the feed
xcharge_feed charge_supply vss charge_on vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm, limits the wake-up rush with the nand
xcharge_bleed charge_supply charge_supply charge_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.3 to 4.8 uA while awake, none in sleep
xcharge_bleed2 charge_mid charge_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_clamp charge_supply charge_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds charge_supply at vss while top empties in sleep

* top plate to gate
xpass gate pass_gate top top sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ gate rise 0.5 to 0.7 V/ns at tt, lvt keeps 0.25 V/ns at ss
xpass_off pass_gate gate top top sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ lvt turns xpass off early in the hold edge, w=1.26 so the bottom plate keeps up with the gate at ss once drawn
xpass_on pass_gate gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds pass_gate on the bottom plate in track

* starter
xstart_cas pass_gate cascode_gate start_stack start_stack sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 keeps its well within 0.26 V of pass_gate at the hold edge at ff with high rc
xstart_on start_stack start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum gate area, little kick when start falls

* gate discharge
* the discharge stays on for two delay cells after track begins, so the starter's kick on pass_gate cannot pull the gate below vss
xtie gate pass_gate bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drags the bottom plate down with the gate, within 0.25 V
xdis_cas gate cascode_gate discharge discharge sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small source node so the first charge share is small
xdis discharge discharge_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=1 slows the hold edge so pass_gate and the bottom plate keep up
xdis_low discharge release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, ramps the last 0.5 V of the gate over about 1 ns
xdis_clamp discharge settled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at vss through hold and the start of track
xsense gate cascode_gate gate_sense discharge sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracks the falling gate into three gate inputs

* cascode gate bias
* the cascode gates sit 55 to 135 mV below vdd (ss to ff), so a node kicked a few tens of mV below vss
* never puts more than 1.89 V across a cascode
xcascode_up cascode_gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 270 kohm at ff
xcascode_down cascode_gate cascode_gate cascode_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two diodes, 0.16 to 0.5 uA, also in sleep
xcascode_down2 cascode_mid cascode_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcascode_decap cascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, keeps the gate kicks off the bias
.ends sampling_switch
