Design review
=============

The plan of the macro was read by reviewers who had no part in it, with only the requirements and the plan in hand. Each fault below comes with the case that shows it, the fix that went into the plan and the bench or run that covers it now. The cases R1 to R12 came from the first reading. S1 to S4 came from a second reading of the plan. S1 to S3 were each shown with a short scratch simulation of the plan before the fix went into the circuit, and S4 by the psr bench itself.

In the first and second readings, figures are schematic simulations of the first build, from one whole ``signoff run signoff/isahold.toml`` made at the time. The third reading gives the figures of the present build, where the sampling switch, the hold capacitor and the buffer are drawn and simulated extracted, and the bias is simulated from its schematic. Corner figures are given as tt / ss / ff. A run named "scratch" is a one-off deck at one corner that is not part of the project's benches.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure, status
   * - R1
     - A boost of 0.95 vdd puts the gate at about 3.3 V for a 1.6 V input. The gate-discharge cascode and any NMOS with its bulk on vss then see 2 to 3.3 V.
     - serious
     - Boost to about 0.7 vdd. Every NMOS on a boosted net sits in an isolated well (the switch, the bottom-plate, the discharge and the starter wells). Switch 9/0.15 um for 262 ohm at ss.
     - stress bench, ``stress.max_pair_v`` 1.80 / 1.74 / 1.89 V against 1.89 V (at ff the bench's own start from a boost capacitor charged to vdd, 1.855 V after it), boost 2.68 / 2.58 / 2.79 V. Met at every corner.
   * - R2
     - A rising track step at full boost gives 2.8 to 3 V from gate to hold for a few ns, and a well tied to vin forward-biases the hold-side junction.
     - serious
     - Gate rise set by a current-limited PMOS, so the switch turns on as a follower. The well follows the lower of vin and hold through a cross-coupled pair.
     - stress bench, ``stress.gate_hold_v`` 1.35 / 1.25 / 1.43 V against 1.5 V, ``stress.junction_fwd_v`` 0.21 / 0.27 / 0.27 V against 0.3 V. The gate rise reaches 1 V/ns at ff against the intended 0.5 V/ns.
   * - R3
     - With a high boost, gate to body in track has under 0.1 V of margin, and pulling the well to vss ahead of the gate discharge puts up to 3.4 V on the gate oxide.
     - serious
     - Lower boost of R1. The well is released to vss only once a sense of the gate is below about 0.5 V.
     - stress bench, ``stress.gate_body_v`` 1.67 / 1.58 / 1.74 V.
   * - R4
     - A 10 um2 P pair gives 6.2 mV offset sigma at 0.3 V, so mean plus three sigma reaches 23 mV.
     - serious
     - P pair 64 um2 a device, N pair 15 um2, fold sources and mirrors 40 um2 or more, monitor pair at a quarter of the P pair.
     - offset bench, 30 seeds at tt, rows ``offset_0p3``, ``offset_0p9``, ``offset_1p5``: mean magnitude plus three sigma 9.5, 9.4 and 11.9 mV against 15 mV.
   * - R5
     - Quarter-scale replicas have 12 mV of offset against a 50 mV unbalance, so gmN at the top of the range spreads by about 25% from die to die, which the nominal rows cannot see.
     - serious
     - Replicas of 64 um2 or more, 100 mV unbalance from res_high_po, N pair and Tn at the inversion coefficient of Tp,ref.
     - project row ``gm_spread_mismatch`` (gm bench, 30 seeds at tt): largest spread 9.2% over the 30 samples against 15%. Scratch gm bench at tt with 50 mV unbalance: 5.5% against 3.2% at 100 mV.
   * - R6
     - A plain Miller capacitor on the output PMOS gate must carry s Cc vdd, so 50 mVpp at 10 MHz gives about 12.5 mVpp at the held output.
     - serious
     - Cascode Miller compensation into the cascode source nodes of the summing stage.
     - psr bench, ``psr.held_ripple_mvpp`` 7.3 / 9.4 / 6.0 mVpp against 10 mVpp, and its AC run from vdd to the output, ``psr.ac_10mhz_db`` -15.4 / -15.5 / -16.8 dB.
   * - R7
     - Counting the output pair's gate capacitance, the non-dominant pole sits at 1.5 fu and the phase margin at about 48 deg.
     - moderate
     - gm,out of 3.5 mS at mid range (2.9 mS at 1.6 V), top mirror pole far above fu.
     - stability bench, ``stability.buffer_pm_deg`` 68.0 / 71.2 / 63.0 deg against 60 deg with the DAC switch open and closed. The non-dominant pole (loop phase at -135 deg) is 2.4 / 2.6 / 2.1 times fu, below the 3 fu target at tt and ff. The mirror pole is over 10 fu.
   * - R8
     - Below about 1 V the P pair carries all of IB and the gm loop drives the N-tail control to vss, so each track phase restarts the loop from the rail.
     - moderate
     - N-tail control clamped by a follower just below threshold (about 0.4% of IB in the N tail).
     - stability bench, ``stability.gm_loop_pm_deg`` 53.5 / 57.3 / 51.5 deg against 45 deg (from 0.8 / 0.5 / 1.0 V up to 1.6 V) over the range where the N tail carries over 1% of IB, printed as ``gm_loop_cm_lo_v`` and ``gm_loop_cm_hi_v``. Scratch settle bench without the clamp: 50.1 / 50.4 ns at tt / ss against 43.0 / 46.2 ns with it.
   * - R9
     - With en high while vdd ramps, the flops start in any state and ready can be high with the bias off. An en runt can clear the synchroniser and leave the counter done.
     - moderate
     - Ready is bias_en and a registered count-done. En low clears the synchroniser, the counter and the done flag at once, and the counter is also cleared synchronously while bias_en is low. En must be low while vdd ramps.
     - startup bench, ``startup.settle_ns`` 241 / 310 / 196 ns against 1000 ns after release and after a 3 us vdd ramp. The d_cosim wrapper was checked with a 2 ns en runt at tt, ss and ff (ready stayed low). The Icarus reset test (logic_reset row) forces every flop to unknown, random and all-ones states in 400 trials with en low at power-up and short runts that leave the counter uncleared, and gives 0 unknown or uncleared outputs; the testbench (logic_bench row) gives 0 mismatches in 640 scenarios. Met.
   * - R10
     - About 100 ngspice runs at 3 CPU minutes each exceed the 240 CPU minutes that CI can spend.
     - moderate
     - CPU budget per run: a mismatch sample 1 minute, a whole-macro transient 3, any other run 2.
     - The CPU time of each run of one whole sign-off run is recorded in the README.
   * - R11
     - The sequencer in d_cosim draws no current, so the sleep bench misses its clocked flops (about 0.8 uA at ff).
     - minor
     - The sleep bench uses the kit-cell netlist of the sequencer that the stock OpenROAD flow routes, clock tree included.
     - sleep bench in the whole sign-off run (drawn core extracted, bias schematic), ``sleep.idd_ua`` 1.45 / 1.69 / 2.73 uA against 5 uA with the routed sequencer's cells, against 0.39 / 0.71 / 1.42 uA with the sequencer in d_cosim in the run before. The clock tree's three clkbuf_8 draw most of the difference. Met.
   * - R12
     - The well's fall from vin to vss after the hold edge couples vin times Cjdb/CH into hold, a signal-dependent pedestal of about 3 mV at 1.5 V.
     - moderate
     - Smallest switch that meets the on-resistance, hold-side diffusion shared by two fingers, pedestal budgeted at each level.
     - offset bench run without mismatch by ``signoff sim``, ``offset.pedestal_0p3_mv``, ``pedestal_0p9_mv``, ``pedestal_1p5_mv``: -1.3, -1.0 and -0.4 mV at tt and -2.6 to -1.2 mV at ff after a charge-return device was added to the switch (-5.9, -5.8 and -7.3 mV at tt before).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure, status
   * - S1
     - A DAC switch driven from the clock closes while the sampling switch is still on, so the previous DAC sample kicks the hold node through the buffer input. Scratch settle bench at tt on the first version of the switch, with the DAC switch driven by an inverted clock: 4.33 mV between two 0.9 V samples taken after 0.3 V and after 1.5 V.
     - serious
     - The switch has a strobe output that rises only once the gate sense shows the switch off. It closes the DAC switch. Settling is still timed from the clock.
     - project row ``dac_history`` (settle bench) 0.27 / 0.15 / 0.36 mV against 0.5 mV, and ``stress.strobe_margin_ns`` 0.68 / 1.28 / 0.30 ns.
   * - S2
     - The cross-coupled well pair turns off while vin and hold fall together, so the well is stranded above both. Scratch stress bench at tt without the fix: the well sat 132 mV above the lower of vin and hold during a falling 2.5 MHz tone, and gate to body reached 1.94 V.
     - serious
     - A weak NMOS (L = 2 um) from vin to the well, gated by the boosted gate. With it the same run gives 18 mV and 1.69 V.
     - project row ``switch_junction`` (stress bench, falling tone included): 0.21 / 0.27 / 0.27 V against 0.3 V.
   * - S3
     - A threshold-drop charger lets the boost capacitor leak to vdd in sleep, so the first boost after wake overstresses the switch. Scratch stress bench at tt with a vdd charger and no sleep discharge, starting from a leaked capacitor: first boost 3.13 V and largest pair 2.12 V.
     - serious
     - The capacitor is emptied through the top-plate PMOS while bias_en is low, and the charger is fed from an inverter output that sits at vss in sleep and limits the rush at wake.
     - stress bench, ``stress.first_boost_v`` 2.68 / 2.58 / 2.79 V against ``stress.boost_v`` 2.68 / 2.58 / 2.79 V, from a leaked capacitor.
   * - S4
     - 10 MHz ripple is locked to the 5 MHz clock, so every hold edge sees the same ripple phase and a sample-to-sample figure reads zero whatever the coupling.
     - moderate
     - The psr bench steps the ripple phase in eight 45 deg steps at 0.3, 0.9 and 1.5 V and reports the largest peak-to-peak change of the held value over phase. Eight steps can read up to 8% low against the true worst phase.
     - psr bench, ``psr.held_ripple_mvpp`` 7.3 / 9.4 / 6.0 mVpp against 10 mVpp. In the same runs the held value at any one phase is constant from sample to sample.

Third reading
-------------

The first build was read as netlists and simulated at the crossings of the ranges and with a near-Nyquist tone. B1 to B9 are its faults. Figures marked "whole run" come from one whole ``signoff run signoff/isahold.toml`` on the drawn core (switch, hold capacitor and buffer extracted, bias schematic). Figures marked "crossings" come from one ``make crossings`` run on the same netlists, and doc/crossings.md holds all of them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure, status
   * - B1
     - Sleep entering during track at ff and vin = 1.6 V pulled the bottom plate from 1.60 to 0.14 V in 0.2 ns while the boosted gate was still at 1.96 V: 2.02 V across a pair and a junction forward-biased by 0.75 V.
     - serious
     - Sleep reaches the switch only through the gate-low interlock, as a hold edge does: start and the bottom clamp are o21a cells of (track or sleep) and gate_low and of (gate_low_late or sleep) and gate_low, and the charger's feed is a nand of sleep and gate_low (Sleep entered during track).
     - stress bench, with en rising through the sequencer and a 2 ns en runt that takes the macro to sleep mid-track at 1.6 V. Whole run: ``stress.sleep_pair_v`` 1.71 / 1.66 / 1.76 V, ``switch_stress`` 1.77 / 1.69 / 1.84 V against 1.89 V, ``switch_junction`` 0.210 / 0.268 / 0.215 V against 0.3 V. Crossings: ``stress.sleep_pair_v`` at most 1.81 V, largest pair at most 1.859 V, junction at most 0.263 V. Met.
   * - B2
     - At ss, 1.89 V and 0 C the bias current rang between 28.6 and 34.8 uA at about 20 MHz with the buffer attached, and start-up, settling, the DAC history and the held value at ready all missed. The bias current rose by 40% from 1.71 to 1.89 V at ss.
     - serious
     - The start-up pull-down was sized by its threshold and could not sink the pull-up at 1.89 V and 0 C, so the start-up stayed on and fed pg. It is now a copy of the mirror device at two thirds of its width, so su falls to tens of mV once the loop runs (Start-up left on at ss, 1.89 V and 0 C). The bias current at ss moves from 21.97 uA at 1.71 V to 23.29 uA at 1.89 V.
     - Each loop's margin, printed by the stability bench with the bias lines loaded by two buffers: the buffer loop and the gm loop through Tian probes as before, and the beta multiplier through a probe between nbias and the gate of its mirror xm4 (the bias cell's nloop port, joined to nbias at the level above). The beta multiplier is a positive feedback loop, so its margin is how far its gain stays below unity at every frequency. The class-AB control closes no loop beyond each floating device's own source node, so it has nothing to probe; it sits inside the buffer loop's probe. Whole run, at 1.71 and 1.89 V and at 0 and 85 C at every corner (project rows ``settling_supply``, ``buffer_stability_supply``, ``gm_loop_stability_supply``, ``bias_loop_margin`` and ``bias_startup_supply``): settling at most 65.8 ns against 80 ns, buffer margin at least 72.9 deg, gm-loop margin at least 53.7 deg, bias loop gain at least 4.9 dB below unity (loop gain -0.53 to -0.57 at dc, its largest), start-up at most 364 ns against 1000 ns. Crossings, ss at 1.89 V and 0 C: start-up 325 ns, settling 40.4 ns, bias loop gain 5.5 dB below unity. Met.
   * - B3
     - The psr figure was the spread of eight held values 45 deg apart, up to 8% low; 9.78 mVpp fitted at ss against 9.44 printed, and 10.44 mVpp at ff with high resistors and capacitors. The clock buffer sat on a clean supply.
     - serious
     - The figure is twice the fitted first harmonic over the eight phases, with the fit's residual and phase printed; the clock and enable buffers sit on the rippled supply. Both Miller capacitors now go to the NMOS cascode's source, because the PMOS-side one fed vdd into gp (Supply ripple through the PMOS-side Miller capacitor).
     - psr bench; the fit is tested on known sinusoids of 1, 2 and 3 mVpp at the three levels in both orders, at three phases, and with a second harmonic that must stay in the residual. Whole run: ``psr.held_ripple_mvpp`` 2.93 / 3.37 / 3.60 mVpp against 10 mVpp, fit residual at most 0.04 mV. Crossings: at most 5.77 mVpp (ff, 1.71 V, 85 C), and 2.88 mVpp at ff with high resistors and capacitors (project row ``supply_rejection_rc_high``). Met.
   * - B4
     - The DAC load's gate (nfet_01v8 2/0.15, pfet_01v8 4/0.15) was nearly off at mid-scale at ss, leaving 0.9 V samples 9.5 and 23.3 mV short on the array.
     - serious
     - The DAC switch is an lvt transmission gate (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35), as a converter designer would draw it for a 1 pF array (DAC input switch stalls at mid-scale at ss).
     - settle bench, project row ``dac_array_gap``: 0.007 / 0.028 / 0.002 mV against 0.5 mV in the whole run; at most 0.020 mV in the crossings. ``function`` 1.45 / 3.22 / 2.12 mV against 15 mV. Met.
   * - B5
     - Estimated loads sat inside the cells that LVS compares, and a MIM stood in for the p-well junctions.
     - serious
     - The switch's four p-wells are ports, loaded at the level above by switch_wells, capacitors sized to the kit's pw2dn diode at each drawn well's area and perimeter; the kit's diode itself stalls the transient (Kit well diode stalls the transient). The buffer's three wire loads were removed once it was drawn. The wire on hold stays in isahold_core, the level that is not drawn.
     - LVS matched for hold_cap, sampling_switch and buffer in ``signoff run`` of their own configurations. Project row ``switch_well_estimates``: 0.3 / 3.4 / 6.4% against 20% in the whole run. The switch's description says what the extraction omits. Met.
   * - B6
     - The stress bench started from a boost capacitor at vdd, a state that the sleep discharge prevents, and its pair list held a pair of no device and missed the starter cascode's drain to source.
     - moderate
     - The bench starts from the operating point in sleep, wakes through the sequencer, and takes its pairs from a table of the 13 devices' terminals; the starter cascode went from 1 to 2 um once the new start showed 0.319 V of junction bias at ff with high resistors and capacitors.
     - stress bench. Whole run: ``switch_stress`` 1.77 / 1.69 / 1.84 V, ``stress.first_boost_v`` 2.59 / 2.51 / 2.67 V. Crossings: junction 0.235 V and largest pair 1.843 V at ff with high resistors and capacitors (1.885 V on the schematic) (project rows ``switch_junction_rc_high`` and ``switch_stress_rc_high``). Met.
   * - B7
     - ``make test`` failed on a fresh machine for want of pytest.
     - moderate
     - ``make test`` builds build/venv from requirements.txt, and .ci/run calls it after installing the system tools.
     - .ci/run on a clean clone with an empty HOME. Met.
   * - B8
     - A near-Nyquist full-scale tone gives about 50.6 dB SFDR on transistors at tt, h2 dominant.
     - moderate
     - The behavioural model carries the switch's resistance and the hold node's capacitance against signal, and is set beside a short transistor tone run.
     - model bench at tt in the whole sign-off run: the transistors' short tone (15 cycles in 32 samples, drawn core extracted) gives 49.2 dB and the model 47.8 dB for the same tone, once the model carries the switch's aperture against level as well as its resistance and the hold node's capacitance (doc/notes/model-tone-aperture.md). The SFDR stretch row on the model (31 cycles in 64 samples) is missed, 47.5 / 48.3 / 45.9 dB against 62 dB, and is listed in signoff/pending.
   * - B9
     - The N-tail sense of the stability bench was 2/15.5 of the tail; the gm-loop copy lacked the buffer's wire loads; the wake bench woke once, cold, at one level.
     - minor
     - The sense copy is a tenth of the N tail (1.8 of 18 um). The gm loop is probed on a second instance of the buffer cell itself, now the extracted layout, with its gmctl and ntail ports joined through the probe. The wake bench wakes cold into 0.9 V samples, sleeps, and wakes again after an active burst into samples at 0.3 V.
     - stability and wake benches. Whole run: ``wake`` 1570.6 ns at worst against 2000 ns, held error at ready 0.001 / 0.004 / 0.005 mV against 0.5 mV, the worse of the two wakes. Met.

Fourth reading
--------------

The built macro was read as netlists, benches and curves, and run with cases its own benches did not hold: a near-Nyquist and a low-frequency full-scale tone on the extracted core, the gm bench at the skewed corners, and the earlier crossings. C1 to C11 are its faults. Figures marked "whole run" come from the ``signoff run signoff/isahold.toml`` of one .ci/run of a clean clone of the present build (switch, hold capacitor and buffer extracted, bias schematic). The attempts behind each status are in the design notes named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure, status
   * - C1
     - The hold-edge gate fall is referenced to vss through a long triode device, so near turn-off the gate falls at about half the rate at 0.2 V that it has at 0.9 and 1.6 V, and the switch opens later at low levels. A near-Nyquist tone on the extracted core gives about 49 dB SFDR at tt.
     - serious
     - A gate discharge mirrored from the cascode bias, so the gate falls at the same rate at every level, was drawn and made the switch's own spread level (0.236 / 0.205 / 0.745 ns to 0.141 / 0.199 / 0.176 ns at tt / ss / ff, the switch alone). It forward-biased a switch junction by 0.341 V at ss, 1.89 V and 0 C, so it was not kept (Sampling instant moves with the input level). The aperture bench then showed that the larger part of the core's spread is the buffer's: its output lags hold in track, and after the edge the P pair's gate charge pushes hold by about 7% of that lag, about 0.5 ns at the levels the P pair carries and none above them.
     - aperture bench, project row ``aperture_spread`` (at most 0.1 ns). Whole run: 0.691 / 0.627 / 1.130 ns. Missed and listed in signoff/pending.
   * - C2
     - The buffer's output minus its input bends where the pairs hand over, so a low-frequency full-scale tone reads 60.3 dB on the hold node but 56.2 dB at the DAC.
     - serious
     - Measured, not mended. At tt the PMOS cascodes of the summing stage end on nodes 0.5 V apart, so the top mirror's output is 0.35% off its input and the N pair must correct that alone; at ff the summing stage's PMOS side runs out of room where the N pair carries. A low-threshold top mirror mends tt and ss (0.27 and 0.29 mV drawn) and makes ff worse (2.73 mV), so it was not kept (Buffer output bends where the pairs hand over).
     - static bench (a dc sweep of the buffer in unity gain), project row ``static_error`` (at most 0.2 mV): whole run 0.63 / 0.71 / 2.02 mV. Missed and listed in signoff/pending, with three attempts recorded. The model's held value now carries this error, so its SFDR holds the bend.
   * - C3
     - The noise bench counted the sampled noise twice and ran at 0.9 V alone.
     - serious
     - The bench runs .noise at 0.3, 0.9 and 1.5 V with a summary count and keeps the buffer's and bias's elements only, adding the kT/C of the hold and array capacitors once; the model's noise deck is split the same way (Noise bench counted the sampled noise twice).
     - noise bench, tested on a known RC split in two and on listings of known elements (tests/test_noise_split.py). Whole run: 307 / 275 / 356 uV, worst at 0.3 V. The earlier 264 uV at tt was low, because 0.9 V is not the worst level.
   * - C4
     - The summing stage sets the noise: the Miller node's cascode, the fold sources and the top mirror.
     - serious
     - Not mended. The best of the recorded attempts (fold sources over 2.2 kohm, a wider and shorter Miller cascode, 0.62 pF Miller capacitors) gave 240 / 225 / 272 uV held on the drawn buffer, cost 10 ns of settling at tt and left 21.4 mV of offset at 1.5 V through the unmatched cascode, so the buffer was kept as it was. An RC filter on the bias lines held the bias start-up to 1.8 us and did little for the noise (Held noise above the stretch row).
     - noise bench at every corner and level. The stretch row stays missed and is listed in signoff/pending.
   * - C5
     - The offset bench stepped the input inside the hold phases of its 0.3 and 0.9 V samples, so feedthrough counted as offset.
     - moderate
     - The input moves as track begins, and a fourth sample is held while the input steps 1.2 V, which gives the feedthrough as its own figure.
     - offset bench, ``offset.feedthrough_mv`` tested in both signs, project row ``feedthrough`` (at most 0.25 mV). The drawn switch coupled vin to hold through 2.60 fF. A vss track between the vin and hold tracks and hold taken out on met3 leave 2.06 fF, 1.84 fF of which are the switch device's own facing strips (Hold-mode feedthrough of the drawn switch). A series-shunt switch, whose middle node is tied to the well in hold, gave 0.064 mV on the schematic at tt, but its four times larger gate area left -4.35 mV of pedestal at ff and widened the aperture spread, and it was not drawn (Series-shunt sampling switch). Whole run: 1.12 / 1.00 / 1.13 mV against 0.05 mV on the schematic, with the hold node's leakage droop, which is about 4 uV/ns at ff, taken out. Missed and listed in signoff/pending, with three attempts recorded.
   * - C6
     - The model took the aperture from rising ramps only.
     - moderate
     - The track run passes each level by a rising and then a falling ramp, and the model takes the aperture of the input's direction at each hold edge.
     - model bench, tested on a tone with the aperture in one direction only. Project rows ``transistor_tone`` (at least 62 dB) and ``tone_model_gap`` (at most 3 dB) at tt. Whole run: the transistors' short tone 49.2 dB, the model 49.1 dB for the same tone. The tone is missed and listed in signoff/pending with the SFDR stretch row, whose three attempts are recorded (SFDR near Nyquist below the stretch row).
   * - C7
     - A 30 ns tail after the DAC kick in one direction.
     - moderate
     - Found, not removed: the kick moves the gm loop's control by 19 mV and the cascode gate lines by a few mV, and they return with 30 to 35 ns; the input's feedthrough is not the cause (Slow tail after the DAC kick). A stiffer cascode bias lets more noise through, and a faster gm loop costs its margin.
     - settle bench at every corner and at the ends of supply and temperature. Whole run: 58.9 / 42.5 / 35.2 ns at tt / ss / ff and 65.7 ns at worst over the supply and temperature ends, against 80 ns. Listed in signoff/pending as open.
   * - C8
     - A whole .ci/run took 247 to 276 CPU minutes on the slower machine, more than 2 cores can give in CI's 120 minutes.
     - serious
     - The stability and gm benches sweep by altering sources instead of rebuilding the circuit and save only the probed nodes; psr, wake and function take a 0.5 ns step limit where the truncation error sets the step (Sign-off benches too slow for CI). Every figure is the same within 0.3 deg, 2% of ripple and 1 ns.
     - The README's CPU table, remeasured on a .ci/run of a clean clone with the machine otherwise idle: 5930 s of user and system time against 6760 s for the build before the linearity rows (fe893c1) on the same machine, 88% of it, and 6272 and 6606 s on two later runs of the same build, where 60% is aimed at. Listed in signoff/pending as open.
   * - C9
     - dac_history misses at a skewed process corner with the passives at one extreme.
     - moderate
     - Not mended. The buffer's description traces it to the gm loop: after a track step down from 1.5 V its control returns slowly to the clamp near 0.9 V, and its drift during hold moves the N pair's gate charge on the hold node. The same slow control carries the tail of C7.
     - settle bench. Whole run: 0.45 / 0.08 / 0.39 mV against 0.5 mV. The skewed corners were not run again. Listed in signoff/pending as open.
   * - C10
     - The N path's offset differs from the P path's from die to die, so the bend where the pairs hand over is random.
     - serious
     - Measured, not mended. A 1 mV source in series with each device's gate, weighted by the kit's threshold mismatch, gives the P pair 60% of the bend's variance, the N pair 32% and the top mirror 6%. Five candidates with larger pairs gained at most 4.0 dB of mean minus three sigma on the schematic, and each that gained missed settling or dac_history, because the larger pairs lower the non-dominant pole and add gate charge on the hold node (Buffer static bend from mismatch). A trim of the N path against the P path is not built.
     - static bench over 30 fixed mismatch samples at tt, which prints each sample's residual at 0.2, 0.6, 1.0, 1.2, 1.35, 1.5 and 1.6 V, stretch row ``static_sfdr_mismatch``: the tone through the buffer's bend alone gives 56.0 to 88.8 dB, 39.3 dB as mean minus three sigma. The per-sample tone holds the static error of each sample and not its aperture, which the 30 samples do not run. Listed in signoff/pending.
   * - C11
     - The documents claimed a clear at time zero in ngspice, dac_history as the converter's case, and settling independent of level.
     - moderate
     - Reworded; circuit, logic and benches unchanged.
     - Scratch decks only, no bench; the converter's case stays open under review:c9.

Open
----

Every binding row of the specification is met. The stretch rows (SFDR on the model, the held noise estimate and the tone through the buffer's bend over mismatch) are missed, and the project rows ``aperture_spread``, ``static_error``, ``feedthrough`` and ``transistor_tone`` are missed. They are listed in signoff/pending with C7, C8 and C9, which CI prints.
