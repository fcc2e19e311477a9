# Control logic layout

The control logic goes through the stock OpenROAD-flow-scripts for sky130hd, from rtl/bamchanmux_ctrl.sv to a routed, filled and extracted layout. tools/flow.py runs the flow's Makefile with the design files of flow/ in a work folder of its own, which must be empty, and reads the figures of the flow bench from the flow's reports and metrics. It never calls the flow's `make lvs`, which fails as installed.

    make flow                                            # into build/flow
    signoff sim signoff/bamchanmux.toml flow -j 1        # as CI runs it

## Timing

Both Liberty corners are timed in one session, the kit's slow view (ss, 1.60 V, 100 C) and its fast view (ff, 1.95 V, -40 C), with a 5 % derate, early and late, on cells and nets. The timing repair after the clock tree is the flow's own, run from a post-CTS hook once the constraints are read again with the tree built, and hold is repaired with a 0.1 ns margin. The slack of each corner is taken in the final report's session on the flow's own extraction (OpenRCX), and their worst must equal the flow's metric.

| Port | Constraint |
|---|---|
| clk | 1 MHz, driven by a buf_2, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| sel0 to sel2, en | input delay from 0 to 500 ns after the rising edge, driven by a buf_2 |
| cmp, rst_n | asynchronous, at most 10 ns to every register and no hold or removal check, cmp driven by the comparator's nand2_1 |
| on0 to on7, cal, sp, eq, bypass, trim0 to trim5, cal_done | settled within 20 ns of the rising edge, 0.02 pF load (a buf_1 and about 100 um of wire) |

rst_n is not released through a synchroniser of the block's own. On the first rising edge after its release only count[0] and the comparator synchroniser's first stage can change, so a release inside a recovery window costs one cycle and nothing else.

## Figures

From `make flow` on commit 122884d on 2026-12-25, routed logic with the flow's extraction. `signoff sim signoff/bamchanmux.toml flow -j 1` on the same commit printed the same figures.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 9.1384 | at least 0 |
| hold_slack_slow_ns | 0.5926 | at least 0 |
| setup_slack_fast_ns | 9.6468 | at least 0 |
| hold_slack_fast_ns | 0.1559 | at least 0 |
| violations | 0 | at most 0 |

The CI run on commit f01b717, before the bypass register, gave 9.1636, 0.6003, 9.6549 and 0.1595 ns.

violations adds the detailed router's DRC errors and antenna nets to the final report's slew, capacitance and fanout violators and its setup and hold endpoint counts. The worst setup path runs from rst_n to a reset pin against its 10 ns bound, and the worst hold path is the comparator synchroniser's second stage at the fast corner. Register-to-register paths have 995.7 ns of setup slack at the slow corner (OpenSTA on the final database and its extraction).

The layout holds 301 cells: 37 flip-flops, 166 logic gates, 8 clock tree cells, 40 buffers added by the flow (8 of them for hold) and 50 tap cells, with 2238.4 um2 of cell area on a die of 67.96 um by 67.96 um (54.8 % of the core), and 391 fill cells. The run of `make flow` took 69 s of wall time and 77 s of user CPU on this machine, of which detailed routing took 18.5 s, and the `signoff sim` of the bench took 68 s.
