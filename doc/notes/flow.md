# Flow notes

## 1 Design

pll_ctrl is taken from RTL to a routed and filled layout by the stock OpenROAD-flow-scripts flow on ihp-sg13g2, with the configuration, SDC and hooks in flow/. Synthesis reads rtl/*.sv through the read_slang frontend built into Yosys and flattens the design. The flow loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell together, so placement, the clock tree and every repair see both corners. The SDC applies 5% early and late derates on cells and nets at both corners.

The bench is the command bench flow of signoff/pll.toml, with no corners of its own, so every whole run of CI routes pll_ctrl again. `make flow` runs it outside sign-off. The bench starts the flow on 2 cores in a fresh run folder (build/flow, or flow/ under the sign-off folder) and reads the flow's own reports: the worst setup and hold paths of every path group at each corner after parasitic extraction, the DRC report of the detailed router and the antenna report. It prints the three figures in the following table. A failed flow step, a missing report or a report line that cannot be read stops the bench with an error. The route and antenna counts must also agree with the router's and the checker's own counts in the route log.

| Figure | Meaning | Row |
|---|---|---|
| setup_slack_ns | worst setup slack over the slow and fast corners | setup_slack, at least 0 |
| hold_slack_ns | worst hold slack over the slow and fast corners | hold_slack, at least 0 |
| violations | DRC markers after detailed routing plus nets with antenna violations | route_violations, at most 0 |

## 2 Constraints

The clocks, exceptions and port budgets of flow/pll_ctrl.sdc are listed in the following table.

| Item | Value | Note |
|---|---|---|
| clk | 20.000 ns (50 MHz) | reference clock |
| mon8 | 4.092 ns (244.4 MHz) | band 7 at the clamp, 1955 MHz at ff, -40 C, 1.26 V (oscillator notes, section 6), divided by 8 |
| Uncertainty | 0.200 ns setup, 0.050 ns hold | both clocks |
| Derate | 0.95 early, 1.05 late | cells and nets, both corners |
| Gray count, mon8 to clk | at most 2.000 ns, data path only, no hold check | half a mon8 period |
| clk to mon8 | false path | only rst_n into the reset synchroniser of the mon8 counter |
| Inputs rst_n, bus_we, bus_addr, bus_wdata | 6.000 ns max (30%), 1.000 ns min (5%) | from the mean clock arrival at the registers |
| Outputs | 6.000 ns max (30%), 0.000 ns min | from the mean clock arrival at the registers |
| Drive and load | sg13g2_buf_4 on every input, 10 fF on every output | |

The Gray count moves one bit per mon8 edge and is sampled by a two-flop synchroniser on clk, so only the spread of its bits matters. The bound keeps that spread well inside one mon8 period. OpenSTA has no -datapath_only option, so the bound is set by set_max_delay with -ignore_clock_latency, which times the data path alone. Asynchronous clock groups are not used, because OpenSTA drops a set_max_delay between clocks in different groups. On the synthesised netlist the Gray paths were reported under the bound, and no path was found once the groups were set. The direction from clk to mon8 is therefore cut by a false path. Every exception names clocks, so the SDC holds for the flat layout.

Port delays count from the mean clock arrival at the registers, through the at_mean_arrival procedure that the sign-off tool provides for SDC files. Before the tree they are plain delays on clk. After the tree, flow/post_cts.tcl reads the SDC again with ::clock_tree_built set, which adds a reference pin, and then repairs timing and legalises the placement. The stock repair after the tree is skipped.

## 3 Flow settings

The settings that differ from the platform's defaults are listed in the following table.

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast, from sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C | the stock flow repairs one corner otherwise |
| ABC_AREA | 1 | 4517 cells after synthesis against 5277 with the speed script, with the 20 ns period met |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.45 | cells spread evenly, fewer Metal2 conflicts in detailed routing |
| MAKE_TRACKS | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the site and row grid |
| FASTROUTE_TCL | adjustment 0.3 on Metal2 to Metal5, 0.6 on Metal2 | Metal2 also carries pin access |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns, 0.10 ns | margin at both corners |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port delays follow the built tree |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1 to sg13g2_fill_8, flow/fill_rows.tcl | no decap cells (rule M1.b), placed before detailed routing |
| POST_FINAL_REPORT_TCL | flow/corner_reports.tcl | worst path of each group at each corner |
| OR_SEED | 7 | repeatable detailed route |
| USE_FILL | 1 | metal density fill |

SYNTH_ARGS is left at its default, since the 20 ns period leaves wide margins.

## 4 Results

The figures below come from the routed netlist of the stock flow, from one run of `signoff sim signoff/pll.toml flow --out build/coord/flow` on commit a6d7d5d (run folder build/coord/flow/spec/flow/tt/flow). A second run on the configuration that lists the bench gave the same slacks and counts (823 s on 2 cores beside a whole CI run). The worst path of each corner is given in the following table.

| Check | Slow | Fast | Worst path |
|---|---|---|---|
| Setup slack | 0.9193 ns | 1.7794 ns | mon8 counter increment, counter.binary[0] to counter.binary[11], slow |
| Hold slack | 0.3187 ns | 0.1009 ns | registers.divide_ratio[3] to sequencer.active_ratio[3], fast |
| Gray count bound | 1.4448 ns | 1.7794 ns | counter.binary[11] to sync.gray_meta[11] |

The bench printed setup_slack_ns = 0.9193, hold_slack_ns = 0.1009 and violations = 0. The detailed router reached 0 markers in its fourth iteration (876, 244, 157 and 0), and the antenna checker found 0 nets and 0 pins in violation, so no diode was inserted.

## 5 Area and power

The area of the same run is given in the following table. Cell area counts every placed cell except the fill cells.

| Quantity | Value |
|---|---|
| Die | 405.3 x 405.3 um |
| Core | 369.6 x 366.7 um, 135517.5 um2 |
| Cell area | 58447 um2 (43% of the core) |
| Cells | 4672, of which 334 registers, 144 clock buffers and inverters and 255 repair buffers |
| Fill cells | 8335, 77070.3 um2 |

The power of the final report is given in the following table. It comes from OpenSTA's default switching activity, since no simulation activity was read, with clk at 50 MHz and the mon8 counter at its 244.4 MHz bound.

| Group | Slow (mW) | Fast (mW) |
|---|---|---|
| Sequential | 1.13 | 1.70 |
| Combinational | 1.94 | 2.97 |
| Clock | 0.97 | 1.53 |
| Total | 4.04 | 6.20 |

## 6 Run time

The flow took 723 s on 2 cores in the run of section 4, of which detailed routing took 421 s and global routing with its pin access 107 s. The machine carried a load average of about 14 on 8 cores from other work during the run. Earlier runs in build/flow with the same netlist took 22.4 minutes with the adjustment at 0.3 on every layer and PLACE_DENSITY at 0.60, and 15.4 minutes with Metal2 at 0.5. The aim of 10 minutes on 2 cores was not reached on the loaded machine.

## 7 Limits

The flow's GDS was not run through the kit's KLayout DRC deck or LVS, and the flow's `make lvs` is not used. Power is an estimate from default activity, not from a simulation of the calibration sequence.
