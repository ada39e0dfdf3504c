# Sequencer flow

The sequencer (rtl/sequencer.sv) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the sky130hd platform. The settings are in flow/config.mk and the constraints in flow/constraint.sdc. scripts/flow.py runs the flow, times the routed block at the slow and the fast corner, and prints three figures:

    python3 scripts/flow.py

| figure | source | limit |
|---|---|---|
| route_violations | violations listed in the detailed router's report (5_route_drc.rpt), which must equal the router's last count in its log (5_2_route.log) | at most 0 |
| setup_slack_ns | least "worst slack max" of the two corners | at least 0 |
| hold_slack_ns | least "worst slack min" of the two corners | at least 0 |

Everything the flow writes is kept under build/flow/ (WORK_HOME), never in $FLOW_HOME. The outputs are reused while rtl/sequencer.sv, flow/config.mk and flow/constraint.sdc hash to the value in build/flow/sources.sha256, and are deleted before the flow runs again otherwise. The flow's own make rules do not see a change to the configuration, which is why the hash is kept. The timing and the parsing run every time. The script exits non-zero when the flow fails, a report or a count is missing, a line is not understood, an endpoint is unconstrained or the router's report and log disagree.

The script is the command bench flow of the project's sign-off configuration, with no corners of its own because it covers slow and fast itself.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's built-in read_slang |
| CORNERS | slow fast | the flow repairs both corners, not only the typical one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | 1.60 V and 100 C, beyond the slow end of the specified 1.71 V and 85 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | 1.95 V and -40 C, beyond the fast end of the specified 1.89 V and 0 C |
| DIE_AREA, CORE_AREA | 60 x 60 um, core 49.2 x 49.0 um | the platform's met4 and met5 straps are 27 um apart, and three of each cross this core |
| PLACE_DENSITY | 0.5 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns each | repair aims past zero |
| OR_SEED | 7 | fixed seed for the detailed router |
| NUM_CORES | 2 | |

The kit has no Liberty at 1.71 or 1.89 V, so both corners are taken from outside the specified range.

## Constraints

| constraint | value | reason |
|---|---|---|
| clk | 200 ns (5 MHz), uncertainty 0.2 ns setup and 0.05 ns hold | sample clock |
| derate | 0.95 early and 1.05 late, on cell and net delays | on-chip variation |
| input drivers | sky130_fd_sc_hd__buf_2 on clk and en | clk arrives through the macro's clock buffer |
| output load | 20 fF on bias_en and ready | the kit inverters and PMOS gates that bias_en switches in the bias, buffer and switch, with their wiring |
| output delay | 40 ns max, 0 min, against clk | a fifth of the period is left to the blocks that read ready and bias_en |
| en | set_max_delay 10 ns with -ignore_clock_latency, and set_false_path -hold | see below |

En only drives the asynchronous clears. Its release is caught by the two-flop synchroniser, whose first stage has its D input tied high. Every other flop has its D input at its cleared value while bias_en is low, so a recovery miss at release cannot change any state. En therefore gets a bound in place of a clocked budget, and its hold and removal checks are dropped. The bound keeps en's net short, so every flop clears within a few nanoseconds of the fall of en.

## Timing

Each corner is timed in its own OpenSTA session (openroad -no_init) on the final database (6_final.odb) with that corner's Liberty, the project's SDC, propagated clocks and the flow's parasitics (6_final.spef). The reports are build/flow/sta/slow.rpt and build/flow/sta/fast.rpt. The flow extracts the parasitics once with the platform's single OpenRCX rule set, so both corners see nominal wire RC.

## Results

These come from scripts/flow.py, run through signoff sim at tt from an empty build/flow, which took 1 min 46 s of wall time. A second run reuses the flow's outputs and takes about 10 s. Both gave the same figures.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 9.771 | 9.873 |
| worst hold slack (ns) | 0.627 | 0.156 |
| setup slack of the clocked paths (ns) | 157.3 | 159.0 |

The worst setup path at both corners is en's 10 ns bound into a flop's clear, and the worst hold path is sync[0] to sync[1]. The figures are route_violations = 0, setup_slack_ns = 9.771 and hold_slack_ns = 0.156. The detailed router left one violation after its first pass and none after its second.

| netlist | cells | area (um2) |
|---|---|---|
| synthesised (1_2_yosys.v) | 22, six of them sky130_fd_sc_hd__dfrtp_1 | 264 |
| routed (6_final.v) | 28, the 22 above with 3 clkbuf_8 in the clock tree and 3 clkdlybuf4s15_1 at the ports | 373, 15% of the core |

The tap and filler cells are not counted.

## Sleep current with the sequencer's cells

The sleep bench uses build/flow/sequencer_cells.spice in place of the d_cosim wrapper, so that the sequencer's clock and leakage currents are counted. scripts/verilog_to_spice.py writes that file from the routed netlist (6_final.v), because the clock tree that the flow adds switches in sleep as well. `make flow` runs the flow and writes it, and `make test` does so before the sign-off runs. The subcircuit has the wrapper's ports (clk en bias_en ready vdd vss) and its sky130_fd_sc_hd__buf_2 drivers on bias_en and ready. Each instance takes the port order of the kit's SPICE subcircuit, with VPWR and VPB on vdd and VGND and VNB on vss. An output that the netlist leaves open gets a net of its own. An unknown cell, an open input or a line that is not understood stops the script. The bench builds the macro from isahold_core, the kit clock buffer and sequencer_cells, connected as in isahold.

These figures come from signoff sim on the sleep bench at each corner, with the drawn core extracted and the bias from its schematic. The d_cosim row is the same bench with the sequencer_cosim wrapper, the synthesised row a copy of the deck with the subcircuit written from 1_2_yosys.v, and the routed row is the bench as it stands. The sign-off run's figures are in the datasheet.

| sequencer | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| d_cosim (no current) | 0.39 | 0.71 | 1.42 |
| synthesised kit cells | 0.80 | 1.08 | 1.89 |
| routed kit cells, clock tree included | 1.45 | 1.69 | 2.73 |

The limit is 5 uA. Note that the synthesised netlist has no clock tree, and the routed one adds 0.6 to 0.8 uA. Its three clkbuf_8 switch with the clock in sleep too, while the three port buffers sit on en and the outputs, which are static in sleep.

In the sleep run ngspice warns that sky130_fd_sc_hd__inv_1 is defined twice, because signoff adds the kit's subcircuit once for the bias and once for the sequencer's cells. Both copies are the kit's own, and ngspice keeps the first, so the figure is not affected.
