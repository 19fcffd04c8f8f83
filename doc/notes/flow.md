# Counter flow

The counter is placed and routed by the stock OpenROAD flow (ORFS at $FLOW_HOME) on sky130hd. flow/run.sh runs ORFS up to `finish` with flow/config.mk, then reads the routed layout once at each corner in its own OpenROAD session (flow/report.tcl) and prints the figures of the flow bench through flow/figures.py. `make flow` runs it into build/flow, and the flow bench (signoff's `flow` bench, rows logic_routed, logic_setup and logic_hold) runs it into its own folder. Nothing is written into the project's sources or into $FLOW_HOME.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Front end | SYNTH_HDL_FRONTEND = slang | Reads the SystemVerilog as the simulators do |
| Adders | ADDER_MAP_FILE empty, ABC_CLOCK_PERIOD_IN_PS = 10000 | The kit's ripple half adders left the counts' path 4.1 ns over at the slow corner, while ABC's own adders meet it |
| Corners | CORNERS = slow fast | The flow repairs both corners, not only the typical one |
| Slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60 | The slowest ss view near the 1.62 V supply floor (its flip-flops are slower at -40 °C than at 100 °C) |
| Fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95 | The fastest ff view at the 1.98 V supply ceiling |
| Margins | HOLD_SLACK_MARGIN = 0.1 ns, SETUP_SLACK_MARGIN = 0.2 ns | Repair leaves some slack for sign-off's own extraction |
| Repair after the tree | SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl | The SDC is read again once the tree is built, so the port delays count from the tree's mean arrival, and repair and legalisation follow |
| Tie cell | conb_1 padded by one site each side before every legalisation (flow/pad_ties.tcl) | Its neighbours can break npc.2 in the kit's DRC |
| Clock tree buffers | clkbuf_2, clkbuf_4, clkbuf_8 | The tree drives 75 flip-flops, 66 of them behind the clock gate, and the default clkbuf_16 cost about 90 µW more |
| Floorplan | CORE_UTILIZATION = 40, PLACE_DENSITY = 0.60 | |
| Cores | NUM_CORES = 2 | |

Note that the kit's Liberty views stop at 100 °C, so no view covers the specification's 125 °C. At 1.95 V and light loads the ff flip-flops are faster at -40 °C than at 100 °C, so hold is judged at -40 °C.

## Constraints

flow/constraint.sdc sets a 10 ns clock on clk with 0.25 ns of setup and 0.1 ns of hold uncertainty, a 5% derate on every cell and net (early 0.95, late 1.05), a buf_2 driver on each input, 10 fF on each output and a maximum transition of 1.5 ns. The port delays count from the mean clock arrival at the registers, through signoff's sdc.tcl (`at_mean_arrival clk`).

| Port | Constraint |
|---|---|
| start, speed | input delay 3.0 ns max, 0.5 ns min |
| every output | output delay 3.0 ns max, 0.0 ns min |
| osc | false path, because it only feeds the first stage of the two synchronisers on each clock edge |
| rst_n | false path, because it only clears the reset synchroniser, which releases the rest of the logic on the clock |

The falling-edge sample of osc moves to the rising edge through one flip-flop, so that path has half a cycle, and it is timed as such. Every other path is a whole cycle. The synchronised reset's recovery and removal checks are timed.

The counter's clock gate (sky130_fd_sc_hd__dlclkp_1) needs no constraint of its own. OpenSTA takes its enable as a clock-gating check against the rising clock at the gate's CLK pin, from the cell's setup and hold arcs, and the clock tree builder builds a second tree below the gate. The enable comes from start through the request decode, so it has the input delay of start.

## Figures

run.sh reads 6_final.odb with the RCX parasitics of 6_final.spef, each corner with its Liberty alone and the derate of the SDC.

| Figure | Meaning |
|---|---|
| violations | The detailed router's remaining DRC violations (its report and its log must agree) plus the antenna violations of check_antennas |
| setup_slack_ns, hold_slack_ns | Worst slack of the slow and the fast session, recovery and removal included |
| cells | Instances other than fill, tap, decap and diode cells |
| area_um2 | The block's outline |
| power_uw | report_power at the typical corner (tt_025C_1v80, 1.8 V, 25 °C) at 100 MHz, with OpenSTA's default activity of 0.1 on every input, which OpenSTA propagates through the logic and the clock gate (converting) |
| power_idle_uw | report_power at the same corner with activity 0 on the output of every clock gate, 0 on start, speed and rst_n, and 0.002 per cycle on osc (idle) |

OpenSTA's power ignores case analysis on a clock gate's enable or output, and still gives the gated tree the clock's activity, so the idle state is set as zero activity on the gate's output instead. The register outputs behind it then propagate to zero activity. Each session writes the idle figure to its own file (figures_typical_idle.txt for the typical one), which figures.py reads with the same parser as the corner files.

A missing result, report or log, a failed session, a power report without its total, a layout without a clock gate or a worst slack with no timed path makes the script exit non-zero. tests/test_flow_figures.py tests the parsing and the choice of the worst corner with pytest.

## Results

From `make flow` (which runs `SIGNOFF_DIR=build/flow sh flow/run.sh`), on the routed layout with extracted parasitics, with the clock gate in the RTL. The flow took about 2 minutes 40 s of wall time on 2 cores (ORFS 146 s, the three reading sessions a few seconds).

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_ns | 1.651 (slow corner, start to count_low[13]) |
| hold_slack_ns | 0.105 (fast corner, removal of the synchronised reset at count_high[4]) |
| cells | 560 |
| area_um2 | 11,207 |
| power_uw | 1120 (converting) |
| power_idle_uw | 155 (idle) |

The slow setup slack is 1.651 ns and the fast one 4.331 ns. The slow hold slack is 0.590 ns. The clock gate's enable has 3.098 ns of setup slack at the slow corner and 0.780 ns of hold slack at the fast corner (from start and from pending).

Of the 1120 µW while converting, 369 µW is the clock network, 389 µW the flip-flops (mostly their internal clock power) and 362 µW the logic at the assumed activity. Of the 155 µW while idle, 118 µW is the free clock tree, 36 µW the nine free flip-flops and the gate, and the logic almost nothing. Before the gate, the same run gave 1106 µW, with 538 cells, 0.874 ns of setup slack and 0.105 ns of hold slack.
