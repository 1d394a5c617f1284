# Self-test flow

The self-test logic in rtl/selftest.sv counts div8 over 32 cycles of ref_clk and judges the count against the pass limits. This folder takes it through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the sky130hd platform, from Yosys's built-in read_slang to a routed, filled layout, and reads the routing violations and the worst setup and hold slack from the flow's own reports.

## Running it

You run `make flow`, or `python3 flow/run.py` with any extra make arguments such as `NUM_CORES=1`. The script empties its work folder, runs the flow there and prints each stage as it starts. It then prints three figures, and exits non-zero if the flow failed or a figure could not be read from its report.

Sign-off runs the same script as the command bench `flow` in signoff/slitone.toml, in the bench's own folder. You run that bench alone with `signoff sim signoff/slitone.toml flow --corner tt`. The flow never writes into the repository. Outside sign-off its work folder is build/flow/orfs.

| File | Contents |
|---|---|
| config.mk | design, corners, floorplan and repair settings |
| constraint.sdc | clocks, derates, port budgets and asynchronous paths |
| post_cts.tcl | reads the constraints again after the clock tree, then repairs timing |
| run.py | runs the flow and prints the figures |

## Corners

The flow times and repairs both corners in one session, and every figure is the worse of the two.

| Corner | Liberty in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60.lib |
| fast | sky130_fd_sc_hd__ff_n40C_1v95.lib |

At 1.6 V the ss cells are slower cold than hot, so ss at -40 C is the slow corner. Synthesis maps with the platform's typical Liberty.

## Constraints

| Item | Value | Why |
|---|---|---|
| ref_clk | 8 ns | 125 MHz tester reference |
| div8 | 2.75 ns | 2.9 GHz / 8 at the top of the highest band, with margin |
| Clock groups | ref_clk and div8 asynchronous | the window crosses through a two-flop synchroniser, and ref_clk takes the count once it has stood still |
| Derate | 0.95 early, 1.05 late, cells and nets | |
| count_min, count_max | 0 to 2.0 ns after ref_clk | counted from the mean clock arrival at the registers once the tree is built |
| count, done, pass, fail | 0 to 2.0 ns before ref_clk | the same |
| rst_n, test_en | at most 4.0 ns, no hold check | asynchronous, each into a two-flop synchroniser |
| Drive and load | sky130_fd_sc_hd__buf_2 on inputs, 10 fF on outputs | |

counter_run clears the div8 domain from ref_clk. The clock groups leave that clear untimed against div8, which is safe because counter_run releases while the window is low. Every div8 register then has its reset value on D, so a recovery miss changes nothing, and the window opens a ref_clk period and two div8 edges later.

## Settings

These differ from the platform's defaults.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the logic is SystemVerilog |
| ADDER_MAP_FILE | empty | half-adder chains left the div8 counter 0.47 ns short at slow |
| ABC_CLOCK_PERIOD_IN_PS | 2750 | the div8 period |
| CORE_UTILIZATION, CORE_MARGIN | 40%, 3 um | with the default 1 um margin, one run had the div8 pin meet the top rail, and the router took 16 iterations to clear it |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, post_cts.tcl | repair once the port budgets follow the tree |
| NUM_CORES | 2 | |

## Results

The figures below come from `signoff sim signoff/slitone.toml flow --corner tt --out /tmp/flow/run`, run at 07:00 UTC on 2026-12-24 on two cores. The flow took 90 s from synthesis to the final report. The layout is 73 by 73 um with 206 cells besides fill and taps, 40 of them registers.

| Row | Figure | Limit | Result | Where |
|---|---|---|---|---|
| routed | flow.violations | at most 0 | 0 | detailed routing and the antenna check |
| setup_slack | flow.setup_slack_ns | at least 0 | 0.38 ns | slow, counter_carry to counter_overflow in the div8 domain |
| hold_slack | flow.hold_slack_ns | at least 0 | 0.14 ns | fast, removal of the synchronised reset at count[1] |

The setup figure is the report's worst slack over both corners, and the hold figure the least slack of its hold paths. The script reads them from reports/.../6_finish.rpt, and the violations from the router's log and its DRC report, which must agree.
