# Logic flow on ASAP7

surf_ctrl (rtl/surf_ctrl.sv) goes through the stock OpenROAD-flow-scripts flow of $FLOW_HOME on the ASAP7 platform,
from synthesis to a routed and finished block (6_final.odb and 6_final.gds). flow/run.sh runs the flow on one core
and then times the routed block itself, one corner at a time, with the flow's extracted parasitics (6_final.spef)
and the same SDC, derate included. The folder flow/ holds exactly three files: the script, flow/config.mk and
flow/constraint.sdc.

You run it by hand with `make flow` or `bash flow/run.sh`, which writes into build/run/flow. Under sign-off it is
the command bench "flow", with no corner, and writes into the bench's own folder. The script copies the config and
the SDC into the run folder, points the flow's DESIGN_CONFIG and WORK_HOME there, and writes nothing under
$FLOW_HOME, nor in the source tree outside build/. LVS is not run, because the flow's `make lvs` fails as installed.

## Output

The script prints these figures, each on a line "name = value":

| figure | what it is |
|---|---|
| route_violations | the detailed router's last violation count in 5_2_route.log, which its DRC report 5_route_drc.rpt must list as many of |
| setup_slack_slow_ps, hold_slack_slow_ps | worst setup and hold slack at slow, recovery and removal among them |
| setup_slack_fast_ps, hold_slack_fast_ps | the same at fast |
| derate_pct | the smaller of the early and late derates, read from the constraints that the timer writes back with write_sdc after reading the SDC |

Lines that begin with "# " give the cell count (without fill, decap and tap cells), the core area, the utilisation,
the endpoint of the worst setup and hold path at each corner, the wall time and, last, the CPU seconds of the whole
bench with its children. A flow that stops, a missing file or report, a count or slack that does not read as a
number, a slack that is not finite, two slacks for one check, or derates that differ between the corners end the
script with a message and no figure. The readers have known-answer tests (`make flow-test`, part of `make test`)
on the report excerpts in tests/cases/flow.

Each timing session loads one corner alone: the flow's own SLOW_LIB_FILES or FAST_LIB_FILES (the platform's NLDM
libraries, asked of the flow with print-), 6_final.odb, the SDC, propagated clocks and 6_final.spef. It stops
unless the libraries' time unit is 1 ps, the SDC's unit.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's built-in read_slang |
| CORNER | WC | synthesis maps against the slow libraries, where the platform's default is the fast corner |
| CORNERS | slow fast | every repair step sees both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | the platform's slow and fast NLDM lists, RVT |
| HOLD_SLACK_MARGIN | 20 ps | a margin for the difference between the flow's two-corner session and the one-corner timing after it |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 45 %, 1, 1 µm | a small square block with room for the hold and port buffers |
| PLACE_DENSITY | 0.60 | the platform's default |
| NUM_CORES | 1 | the bench shares CI with seven others, each given one core |
| clock period | 1500 ps | 10 % under the period of the 600 MHz logic clock |
| derate | early 0.95, late 1.05 | on every cell and net delay, clock and data |

The derate is set in the SDC, so the flow repairs against it. OpenSTA takes -early and -late in separate
set_timing_derate commands.

## I/O constraints

clk_logic enters on the port clk from the stage's divider and is propagated through the block's own tree. Every
port delay counts from the clock at that port. The data inputs are driven by BUFx2_ASAP7_75t_R, and every output has a
2 fF load.

| port | max | min | what the delay stands for |
|---|---|---|---|
| reg_addr, reg_wdata, reg_write | 450 ps (30 %) | 0 | the tile's registers on clk_logic, their clock-to-Q, decode and wire, and at the earliest a register with nothing between |
| late | 375 ps (25 %) | 225 ps (15 %) | the detector's hold latch, which changes 1.5 to 1.8 divider input cycles (19 to 23 % of the period) after clk_logic rises and holds for the rest of the cycle (the note on the logic clock divider) |
| rst_n_async | | | not timed, because reset is asserted asynchronously and released through the two-register synchroniser, whose recovery and removal paths are timed |
| reg_rdata, locked, lock_lost, out_of_range | 450 ps (30 %) | 0 | the tile's wire and logic ahead of its registers' setup, and their hold taken as zero |
| coarse, fine | 450 ps (30 %) | 0 | the settling allowance of the line's gate drivers within the cycle |

The read path from reg_addr to reg_rdata is combinational, so the register port's input and output budgets share
one cycle with the read mux and leave it 40 % of the period.

## Results

Run by hand on commit d2740fd (`bash flow/run.sh`, build/run/flow), routed layout with the flow's extracted
parasitics:

| figure | value |
|---|---|
| cells (without fill, decap and tap cells) | 896: 78 registers, 116 buffers (among them 65 for hold, 14 on inputs, 19 on outputs and 9 in the clock tree), 79 tie cells and 623 other logic cells |
| cell area, core area, utilisation | 102.45 µm², 200.91 µm², 51.0 % |
| die | 16.35 µm square |
| route violations | 0, after counts of 207, 5 and 2 in the router's iterations |
| derate read back | 5.00 % (early 0.95, late 1.05) |
| clock latency, slow and fast | 81 to 100 ps and 42 to 52 ps |
| wall time and CPU time of flow/run.sh | 202 s and 202 s (the flow 197 s, of which detailed routing 93 s and global routing 24 s) |
| peak memory | 0.97 GB, in detailed routing |

| corner | check | worst path | slack |
|---|---|---|---|
| slow | setup | late to retry_count[3] (through the trim accumulator's adder) | 199.96 ps |
| slow | hold | reg_addr[2] to preset[6] | 61.23 ps |
| fast | setup | reg_addr[1] to reg_rdata[2] (the read mux) | 429.25 ps |
| fast | hold | reg_wdata[3] to preset[3] | 22.86 ps |
| slow | recovery, removal | rst_sync[1] to trim_sum[9], and to state[2] | 1194.8 ps, 90.5 ps |
| fast | recovery, removal | the same registers | 1354.6 ps, 39.6 ps |

The flow's own final report (6_finish.rpt, both corners in one session) gives 199.96 ps of setup slack at slow, as
the script does, and 22.36 ps of hold slack at fast against the script's 22.86 ps.

Both slack limits of the specification's flow rows are met at both corners with the 5 % derate, with no routing
violation.

With the run rule of the loss of lock and the relock from the last code (the note Stage controller), the flow was
run again by hand on commit cecca6b (`bash flow/run.sh` into a run folder outside the tree, routed layout with the
flow's extracted parasitics). It placed 1,028 cells, without fill, decap and tap cells, at 51.0 % utilisation on
223.73 µm² of core, with no route violation. The worst setup path at slow ends at late_votes[3] with 169.57 ps of
slack, and the hold slack reads 51.52 ps at slow, with setup 418.28 ps and hold 23.64 ps at fast, so every flow row
is still met. The bench took 267 s of wall time and 263 CPU seconds.

## Layout

doc/plots/layout.py draws doc/plots/layout.png from 6_final.gds of a run folder
(`$PYTHON_EXE doc/plots/layout.py build/run/flow`). Registers are blue, buffers orange, other logic green and fill,
decap and tap cells pale grey. M2 is green, M3 red, M4 purple, M5 orange and M6 teal, and vias are left out. The
committed picture comes from the run on commit d2740fd above.

![Routed surf_ctrl on ASAP7](../plots/layout.png)

## Failures met

The first run of the flow stopped in synthesis with STA-0110, because the SDC gave -early and -late in one
set_timing_derate command. OpenSTA takes one of them a command, so the SDC now gives two.

The first I/O budget gave the register port 40 % of the period on each side. The routed block met it, but the
combinational read path from reg_addr[1] to reg_rdata[1] had only 19.72 ps of setup slack at slow, because the two
budgets left the read mux 20 % of the period. Each side now takes 30 %, and the read path's worst setup slack at
slow is 248.63 ps (reg_addr to reg_rdata[3]).

Inside the flow, the repair at floorplan found 8 setup endpoints at up to −20.9 ps at slow (retry_count[7], before
placement) and cleared them by resizing one gate. After clock tree synthesis, 15 endpoints missed hold by up to
69 ps, because the register port's earliest input is zero while the clock tree adds 42 to 100 ps, and the flow
inserted 65 hold buffers. Both are the flow's own repairs, and nothing in the final block misses.

The route reader first stopped with no message when the router's log held no count, because the failed grep ended
the script inside its pipeline. The test with the missing count caught it, and the reader now says what it missed.

## Planted fault

The planted fault of the layout, derate_early_late_swapped (tests/faults/derate_early_late_swapped.patch), exchanges
the SDC's two derates, so that early delays are taken at 1.05 and late ones at 0.95. Setup and hold are then judged
more optimistically than with no derate, and the flow repairs against that. No slack shows the slip, because every
one of them still passes. The timer writes the derates back as it holds them, so derate_pct reads −5.00 and the
flow_derate row fails.

The fault was run by hand on commit 1f70227, on a copy of the project with the patch applied (`bash flow/run.sh`),
routed layout with the flow's extracted parasitics. The column without the patch is the run on commit d2740fd under
Results, and the flow's inputs have not changed since.

| figure | without the patch | with the patch |
|---|---|---|
| route_violations | 0 | 0 |
| setup and hold slack at slow | 199.96 ps, 61.23 ps | 261.63 ps, 53.65 ps |
| setup and hold slack at fast | 429.25 ps, 22.86 ps | 460.76 ps, 23.32 ps |
| derate_pct | 5.00 | −5.00 |

Two slips were weighed before this one. Repair at the slow corner alone (CORNERS = slow), a known trap of the stock
flow, was run by hand on the same commit (routed layout). The flow inserted 49 hold buffers in place of 65, and the
block still met hold at fast with 9.71 ps (31.46 ps at slow, and setup 197.29 ps at slow and 431.79 ps at fast), so
no row failed. A missing or wrong minimum input delay on late or on the register port was not run. The flow and the
timer read the same SDC, so a missing or larger minimum loosens the hold check for the timer as well as for the
repair, and a smaller one goes to the repair like any other hold path.

## Not covered

The GDS is not checked by KLayout DRC or LVS, and only the detailed router's DRC count is read. ASAP7 has one set
of extraction rules, so both corners share one SPEF with no RC spread. The I/O delays count from the clock at the
port and do not follow the mean clock arrival at the registers.
