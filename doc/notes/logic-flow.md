# Logic: OpenROAD flow

## 1 Flow

The logic (rtl/liaripple_logic.sv) is placed and routed by the stock OpenROAD-flow-scripts flow of the PDK's ihp-sg13g2 platform. flow/run.sh runs the flow to its final stage with two threads, times the routed block at the slow and fast standard-cell corners, and prints the four figures of the flow bench. It writes everything under the folder it is given, build/flow by default and the run folder under sign-off. Yosys reads the SystemVerilog through its slang frontend.

The files are listed below.

| File | Content |
|---|---|
| flow/run.sh | runs the flow, the corner reports and the figures |
| flow/config.mk | the flow's settings |
| flow/constraint.sdc | clock, ports and on-chip variation derate |
| flow/post_cts.tcl | timing repair after the clock tree, with propagated clocks |
| flow/make_tracks.tcl | routing tracks on the cells' grid |
| flow/fastroute.tcl | global routing layers and capacity |
| flow/report.tcl | slack and derate at one corner |
| layout/picture.py | PNG of the routed block (KLayout, style routed, `make flow-plot`) |
| python/liaripple/flow.py | reads the reports and prints the figures |

The flow repairs setup and hold at both corners (CORNERS = slow fast). Timing repair in the clock tree stage is skipped, and post_cts.tcl reads the SDC again once the tree is built, so that the clocks are propagated before repair_timing runs with margins of 0.05 ns. The Liberty fanout limit of 8 holds on the clock tree as well, so the tree is clustered by 8 sinks at most. Metal1 to Metal5 tracks follow the 0.48 um site and the 0.42 um row grid, global routing keeps 30% of each layer's capacity free, and the fill uses no decap cells.

The kit's library has no falling-edge flip-flop. Yosys maps each word register to sg13g2_dfrbpq_1 behind an inverter, and the clock tree stage gives every such register an inverter of its own.

## 2 Constraints

The constraints are listed below.

| Item | Value |
|---|---|
| clk | 5 ns, uncertainty 0.05 ns, propagated after the tree |
| ph input delay | 1.5 ns max, 0.2 ns min, from the rising edge at the clk port |
| output delay | 1.0 ns max, 0 ns min |
| rst_n | max delay 5 ns without clock latency, no hold or removal check |
| drive and load | sg13g2_buf_4 on every input, 10 fF on every output |
| derate | 0.95 early and 1.05 late, on cell and net delays of clock and data |

The path from the falling-edge word register to the rising-edge register is timed by OpenSTA from the two edges as a half-cycle path, with no exception on it. The ph inputs are captured by the falling edge, so they carry the 1.0 ns between the settled samplers and that edge. The input delay counts from the clock at the clk port, where the sampler bank takes its clock too.

## 3 Figures

After the flow, each corner is timed in an OpenROAD session of its own, with only that corner's Liberty loaded. The session reads the final database, the committed SDC and the final SPEF. The platform has one OpenRCX rule set, so both corners carry the same wiring parasitics. Each report gives the worst setup and hold slack over every path group (clock, asynchronous and path delay), and the full paths go beside it.

The derate is measured and not read from the SDC. The arrivals at the clock and output pins of the 49 rising-edge registers all count from the edge at 0 ns, so their sum scales exactly with the derate. The report gives the late and the early sums with the SDC's derate and again with none. flow.py takes the late derate as the ratio less one and the early derate as one less the ratio, and derate_pct is the least of the four at the two corners, rounded to 0.01%.

The routing figure is the violation count of the detailed router's last iteration, from its log (DRT-0199). flow.py fails when the flow's exit status is not 0, or when a report, a corner, a figure or the violation count is missing or cannot be read.

## 4 Results

The run below is flow/run.sh on two threads, with the flow's fixed seeds. Two runs gave the same databases.

| Corner | Liberty | Setup slack | Hold slack | Half-cycle setup slack |
|---|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.086 ns | 0.223 ns | 1.991 ns |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.015 ns | 0.068 ns | 2.263 ns |

The worst setup path at both corners runs from ph[15] to its word register, and the worst hold path from fill[0] to fill[1]. The measured derate is 5.00% early and late, and detailed routing ended with no violation after four iterations (65, 32, 21 and 0). The block holds 448 instances with 6688 um^2 of cells, 47% of a 14230 um^2 core, on a die of 157 um by 157 um. flow/run.sh took 81 to 94 s of wall time in five runs, three by hand and two as the flow bench under signoff sim. Detailed routing is the longest stage, at 31 to 36 s.

The library corners are the kit's. They enclose the converter's slow and fast corners (1.14 V and 1.26 V, -40 to 105 C).

## 5 Traps met

The flow goes on past an SDC name that matches nothing. A copy of the project whose SDC named a port rst_nx ran to the end with the same four figures, and only warned (STA-0366) in its logs. report.tcl therefore stops when reading the SDC prints any message or check_setup finds anything, and the same copy then failed.

The flow's read_liberty.tcl unsets the global Tcl variable corner. report.tcl first kept its corner there and stopped with "can't read corner", so it now uses another name.

get_property of a pin's arrival stopped OpenROAD with signal 11 when no timing had been updated in the session. report.tcl reports its paths first.

rst_n with a max delay but no input delay is listed by check_setup as an input without set_input_delay. The SDC gives it an input delay of 0, which only starts the path, and the max delay remains its bound.
