Design review
=============

The plan of the macro was read by reviewers who had no part in it, with only the requirements and the plan in hand. Each fault below comes with the case that shows it, the fix that went into the plan and the bench or run that covers it now. The cases R1 to R12 came from the first reading. S1 to S4 came from a second reading of the plan. S1 to S3 were each shown with a short scratch simulation of the plan before the fix went into the circuit, and S4 by the psr bench itself.

Figures are schematic simulations. Corner figures are given as tt / ss / ff and come from one whole ``signoff run signoff/isahold.toml``. A run named "scratch" is a one-off deck at one corner that is not part of the project's benches.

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
     - startup bench, ``startup.settle_ns`` 241 / 310 / 196 ns against 1000 ns after release and after a 3 us vdd ramp. The d_cosim wrapper was checked with a 2 ns en runt at tt, ss and ff (ready stayed low). The Icarus reset test is not built yet.
   * - R10
     - About 100 ngspice runs at 3 CPU minutes each exceed the 240 CPU minutes that CI can spend.
     - moderate
     - CPU budget per run: a mismatch sample 1 minute, a whole-macro transient 3, any other run 2.
     - The CPU time of each run of one whole sign-off run is recorded in the README.
   * - R11
     - The sequencer in d_cosim draws no current, so the sleep bench misses its clocked flops (about 0.8 uA at ff).
     - minor
     - The sleep bench moves to the synthesised kit-cell netlist once it exists.
     - sleep bench, ``sleep.idd_ua`` 0.37 / 0.69 / 1.36 uA against 5 uA with the sequencer in d_cosim. The run with the sequencer's cells waits for the synthesised netlist and is listed in signoff/pending.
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

Open
----

The rows that are not met yet, the parts that are not built yet and their reasons are listed in signoff/pending, which CI prints.
