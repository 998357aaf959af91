# trim_sar through the OpenROAD flow

trim_sar goes through the stock OpenROAD flow on sky130_fd_sc_hd from `flow/flow.tcl`, with its design settings in `flow/config.mk` and its constraints in `flow/constraint.sdc`. The script runs synthesis to the final layout into a work folder, then times the routed design in one OpenROAD session per corner. Each session reads that corner's Liberty and the final database, extracts parasitics with the kit's OpenRCX rules, applies a 5 % derate (0.95 early, 1.05 late) and propagates the clocks.

| corner | Liberty | extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The flow repairs both corners during placement and clock tree synthesis (`CORNERS = slow fast`), with a hold margin of 0.1 ns. Ports are buffered with buf_2.

## Constraints

clk is 10 MHz. start and cmp arrive 20 ns after the rising edge and cal, done and code must leave 20 ns before the next one. rst_n is false-pathed at the port, because it enters a two-flop synchroniser. The registers behind the synchroniser still get recovery and removal checks.

strobe is clk gated by the strobe_enable register, which changes on the falling edge. OpenSTA does not time a gate whose output only drives a port, so the SDC puts a combinational generated clock on strobe and a data check on the gate. The enable must settle before the gate's clk pin rises (setup) and must not change before it falls (hold). The gate is found from the strobe_enable net at every read, because its instance name changes from run to run. Both checks appear at the top of each corner's timing report. OpenSTA warns that the enable pin is not a valid endpoint for the multicycle lines (STA-1551), but without those lines it pairs the wrong edges, so the warning is expected.

## Results

| figure | value |
|---|---|
| cells, without fill and tap cells | 107 |
| design area, um2 | 1202 |
| utilization of the 57.5 x 54.4 um core | 38 % |
| route and antenna violations | 0 |
| worst setup slack, ns | 48.359 (slow) |
| worst hold slack, ns | 0.145 (fast) |

| check | slow, ns | fast, ns |
|---|---|---|
| worst setup, busy to strobe_enable (half cycle to the falling edge) | 48.36 | 49.53 |
| strobe gate setup, strobe_enable before clk rises | 48.85 | 49.61 |
| strobe gate hold, strobe_enable after clk falls | 0.83 | 0.27 |
| worst removal, reset_sync to code and done | 0.28 | 0.15 |
| worst hold between registers | 0.67 | 0.21 |

The setup slack is large because the design runs at 10 MHz and its longest path is half a cycle. Hold is what binds, and the smallest margins are the synchronised reset release and the strobe gate's hold at the fast corner, where the enable register's clock and the gate's clock come from separate branches of the tree.

The figures come from the flow bench (`signoff sim signoff/channel.toml flow --corner tt`), which prints cells, area_um2, violations, setup_slack_ns and hold_slack_ns and stops with a non-zero exit when a report is missing or does not parse. The run takes about one minute. `make flow` runs the same script into build/flow.

## Parallel make

The first clean-clone run of `.ci/run` stopped the flow in floorplan with "No rule to make target 2_1_floorplan.sdc". `make -j 8 test` hands its job server down through MAKEFLAGS, and the flow's make then ran the stages named on its command line side by side. The script now removes the inherited make flags and runs each stage in a make of its own, and `make -j 8 flow` gives the figures above.
