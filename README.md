# bamchanmux

bamchanmux is an eight-channel input multiplexer with a unity-gain buffer for the housekeeping ADC of an optical-transceiver chip. It is built in SKY130 on the 1.8 V devices and works from 1.62 to 1.98 V and from -40 to 105 C. Each channel is a T switch (two series transmission gates with a grounded shunt between them), so an off channel has a grounded node between its input and the shared node. The buffer is a two-stage Miller op-amp with an lvt PMOS input pair folded into NMOS cascodes, which follows inputs from 0.1 to 0.7 V into the 2 pF sampler of the ADC. After reset the buffer calibrates its own offset: a six-bit current DAC at the fold is set by a successive-approximation search in SystemVerilog, with the op-amp used as a comparator. The buffer's three filtered bias lines are bypassed from reset until calibration starts, so the search runs on settled bias.

```
 in0 ---[S1]--+--[S2]---+
              |         |
             [SH]       |                 vref
              |         |                  |
             vss        |        +--[SP]---+---[SN]--+
  ...  eight channels   +-- mx --+                   |
 in7 ---[S1]--+--[S2]---+        |   +---------+     |
                                 +---| +       |     |
                                     |  opamp  |-----+---[SF]---+-- out --> ADC sampler
                           trim ---->| -       |                |
                           (fold)    +---------+ <--------------+
                                          ^
                                     bias (beta multiplier with start-up)

 clk, rst_n, sel[2:0], en --> control logic (SAR) --> on[7:0], sp, cal, eq, bypass, trim[5:0], cal_done
                         <-- cmp (NAND2 of out and cal)
```

## Results

The figures were printed by the `signoff run` inside `.ci/run` on a clean clone of commit a603eea, made beside the specification's shared folder so that the lock was compared, with an empty HOME, on 2026-12-25. The rows marked extracted array simulate tarray as its Magic extraction (capacitance only) with the other blocks as schematics. The rows marked schematic use the schematics of the blocks that the bench holds, with kit device models and junction areas, and the extracted array wherever the bench includes tarray. The calibration rows and the drift row are the worst of 20 fixed-seed mismatch draws at each corner. The rows marked own are the project's own, beyond the specification, and they gate like its rows.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function_typical, scan error (mV) | at most 0.67 | 0.056 | | | schematic, extracted array | met |
| function_corners, scan error (mV) | at most 0.67 | 0.056 | 0.044 | 0.143 | schematic, extracted array | met |
| offset_cal, offset after calibration (mV) | at most 0.6 | 0.157 | 0.111 | 0.183 | schematic, extracted array | met |
| offset_untrimmed, offset before trim (mV) | stretch, no limit | 2.50 | 2.36 | 2.66 | schematic, extracted array | reported |
| cal_time, reset release to cal_done (us) | at most 100 | 68.3 | 68.3 | 68.3 | schematic, extracted array | met |
| offset_drift, 20 draws (uV/C) | stretch, at most 5 | 3.47 | | | schematic, extracted array | met |
| leak_shift, 105 C, worse of 1.62 and 1.98 V (uV) | at most 70 | 1.76 | 1.36 | 2.38 | extracted array | met |
| settle, 0.6 V channel change (us) | at most 2 | 1.00 | 1.30 | 0.85 | extracted array | met |
| xtalk, 10 MHz (dB) | at most -80 | -151.8 | -153.0 | -148.2 | extracted array | met |
| xtalk_stretch (dB) | stretch, at most -90 | -151.8 | -153.0 | -148.2 | extracted array | met |
| psrr, 100 kHz (dB) | at least 36 | 46.5 | 45.8 | 47.0 | schematic, extracted array | met |
| phase_margin, worst of 0.1, 0.4, 0.7 V and two sources (deg) | at least 55 | 66.5 | 70.4 | 60.6 | schematic, extracted array | met |
| bias_startup, every bias current and filtered line within 1 % (us) | at most 20 | 12.7 | 14.2 | 12.3 | schematic | met |
| supply_current while scanning (uA) | at most 360 | 195.3 | | | schematic, extracted array | met |
| model_agreement, settled output, model against transistors (mV) | at most 0.1 | 0.0090 | 0.0108 | 0.0151 | model; schematic, extracted array | met, both sides at codes 31, 31 and 30 |
| logic_bench, failed checks in Icarus and Verilator | at most 0 | 0 | | | model and RTL | met |
| logic_reset, unknown outputs after reset in Icarus | at most 0 | 0 | | | model and RTL | met |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 9.1384, 0.5926 | | | routed logic, the flow's extraction | met |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 9.6468, 0.1559 | | | routed logic, the flow's extraction | met |
| flow_violations | at most 0 | 0 | | | routed logic | met |
| follower_range, own, error at 0.05 and 0.75 V against 0.4 V (uV) | at most 70 | 11.9 | 10.5 | 12.9 | schematic, extracted array | met |
| follower_static, own stretch, error at 0.1 and 0.7 V (uV) | stretch, at most 50 | 9.72 | 8.40 | 10.8 | schematic, extracted array | met |
| trim_window, own, codes 0 and 63 at 0.4 V, smaller side (mV) | at least 6.0 | 8.26 | 7.36 | 9.21 | schematic, extracted array | met |
| trim_tracking, own, error at 0.1 and 0.7 V of a 2.9 mV offset trimmed at 0.4 V (uV) | at most 160 | 73.8 | 126.5 | 63.3 | schematic, extracted array | met |
| noise, own, at out, 10 Hz to 1 GHz, source noiseless (uV rms) | at most 70 | 51.4 | 41.6 | 64.0 | schematic, extracted array | met |

The logic rows and the flow rows have no analog corner, and signoff prints them at tt.

Two commands do the whole set-up on a fresh machine:

    make main     # builds the logic and the array's layout, calibrates and scans at typical, prints scan.error_mv and scan.idd_ua
    .ci/run       # installs what is missing, prints signoff/pending, runs the tests (make test) and signoff

The whole `.ci/run` on commit a603eea took 23 min 44 s on 8 cores and 136 core-minutes of CPU and ended in SIGNOFF PASS for both configurations. `make main` on a fresh clone of commit 99504ec with an empty HOME ended with status 0 after 95 s and printed scan.error_mv = 0.0565 at tt, as in CI.

The drawn array has its own configuration, signoff/tarray.toml, which ended in SIGNOFF PASS in the same CI run: no error in Magic's full rules or the kit's KLayout deck, an LVS match in netgen, and its series resistance from a selected input to mx (worst of 0.1, 0.4 and 0.7 V) within 20 kohm at every corner (4.08, 11.2 and 3.29 kohm at tt, ss_cold and ff_hot, extracted array). The array covers 3716.6 um2. The density and antenna rules were not run on it, because signoff runs density only on finished tiles and runs no antenna rules.

The verdict of the whole circuit is SIGNOFF PASS: every row of the specification and every own row is met at the three corners, and signoff/pending is empty. The five planted faults were caught, each at every corner where its row runs:

| Fault | Patch | Caught by | Worst figure |
|---|---|---|---|
| miller_quarter | each of the six Miller capacitor units at a quarter of its area | phase_margin | 12.0 deg at ff_hot |
| input_beside_mx | the input of channel 0 in the metal3 track beside mx | xtalk | -54.4 dB at ff_hot |
| trim_outputs_crossed | fp and fn crossed at the trim DAC's instance in the top | model_agreement | 10.0 mV at ff_hot, the transistors' search runs to a rail |
| decision_inverted | the search clears the bit on trial where it should keep it | logic_bench | 1924 failed checks |
| bypass_swapped | the gates of the bias-line bypass switches swapped, so they are open while the bias starts | bias_startup | 27.4 us at ss_cold, 23.5 us at best |

At the nine crossings of process, supply, temperature and passives outside CI, every row of the specification and every own row is met as well, with the extracted array (doc/crossings.md). The scan on five fixed-seed mismatch draws at ss_cold and at ff_hot (`make scan-mismatch`) read at most 0.125 mV before the mend and was not run again. `make headroom` gives every first-stage device of the buffer at least 34.2 mV above its saturation voltage at the three corners and the nine crossings. The datasheet (doc/datasheet.md) gives the sign-off figures with the sweeps of `make datasheet`, the noise spectrum and the buffer's GBW, slew rate, open-loop gain and CMRR.

## Control logic layout

The control logic goes through the stock OpenROAD-flow-scripts for sky130hd, from rtl/bamchanmux_ctrl.sv to a routed, filled and extracted layout. tools/flow.py runs the flow's Makefile with the design files of flow/ in a work folder of its own, which must be empty, and reads the figures of the flow bench from the flow's reports and metrics. It never calls the flow's `make lvs`, which fails as installed. Both Liberty corners are timed in one session, the kit's slow view (ss, 1.60 V, 100 C) and its fast view (ff, 1.95 V, -40 C), with a 5 % derate, early and late, on cells and nets. The timing repair after the clock tree is the flow's own, run from a post-CTS hook once the constraints are read again with the tree built, and hold is repaired with a 0.1 ns margin. The slack of each corner is taken in the final report's session on the flow's own extraction (OpenRCX), and their worst must equal the flow's metric.

| Port | Constraint |
|---|---|
| clk | 1 MHz, driven by a buf_2, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| sel0 to sel2, en | input delay from 0 to 500 ns after the rising edge, driven by a buf_2 |
| cmp, rst_n | asynchronous, at most 10 ns to every register and no hold or removal check, cmp driven by the comparator's nand2_1 |
| on0 to on7, cal, sp, eq, bypass, trim0 to trim5, cal_done | settled within 20 ns of the rising edge, 0.02 pF load (a buf_1 and about 100 um of wire) |

rst_n is not released through a synchroniser of the block's own. On the first rising edge after its release only count[0] and the comparator synchroniser's first stage can change, so a release inside a recovery window costs one cycle and nothing else.

`make flow` on commit 122884d printed these figures, and `signoff sim signoff/bamchanmux.toml flow -j 1` on the same commit printed the same ones. The CI run on commit f01b717, before the bypass register, gave 9.1636, 0.6003, 9.6549 and 0.1595 ns.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 9.1384 | at least 0 |
| hold_slack_slow_ns | 0.5926 | at least 0 |
| setup_slack_fast_ns | 9.6468 | at least 0 |
| hold_slack_fast_ns | 0.1559 | at least 0 |
| violations | 0 | at most 0 |

violations adds the detailed router's DRC errors and antenna nets to the final report's slew, capacitance and fanout violators and its setup and hold endpoint counts. The worst setup path runs from rst_n to a reset pin against its 10 ns bound, and the worst hold path is the comparator synchroniser's second stage at the fast corner. Register-to-register paths have 995.7 ns of setup slack at the slow corner (OpenSTA on the final database and its extraction).

The layout holds 301 cells: 37 flip-flops, 166 logic gates, 8 clock tree cells, 40 buffers added by the flow (8 of them for hold) and 50 tap cells, with 2238.4 um2 of cell area on a die of 67.96 um by 67.96 um (54.8 % of the core), and 391 fill cells. The run of `make flow` took 69 s of wall time and 77 s of user CPU on this machine, of which detailed routing took 18.5 s, and the `signoff sim` of the bench took 68 s.

## Real-number model

model/bamchanmux.sv is a timed SystemVerilog model of the whole IP for chip-level simulation. Its ports are those of the top (cells/bamchanmux.spice) in the same order, with the supplies, inputs, vref and out as `real` and the logic as `logic`. It instantiates rtl/bamchanmux_ctrl.sv, so calibration, channel selection and cal_done follow the logic's own cycles. The model steps every TIME_STEP_NS (2 ns) and works in Icarus Verilog (-g2012) and Verilator (--timing).

```systemverilog
bamchanmux #(
    .SOURCE_OHMS  (4.7e3),
    .TEMPERATURE_C(85.0)
) monitor_mux (
    .vdd(vdda), .vss(0.0),
    .in0(v_temp), .in1(v_bias_laser), .in2(v_rssi), .in3(v_vcc),
    .in4(v_tx_power), .in5(v_aux0), .in6(v_aux1), .in7(v_aux2),
    .vref(v_ref_0v4), .out(v_adc_in),
    .clk(clk_1m), .rst_n(por_n), .sel0(mux_sel[0]), .sel1(mux_sel[1]), .sel2(mux_sel[2]),
    .en(mux_en), .cal_done(mux_cal_done)
);
```

The model's equations:

| Part | Equation |
|---|---|
| channel driver | channel k closes TURN_ON_NS after on[k] rises and opens TURN_OFF_NS after it falls, so a change of channel leaves mx held for the difference |
| selected node | mx settles to the input less the leakage drop, `vin - I_leak(vin) * SOURCE_OHMS`, with a time constant of `(SOURCE_OHMS + CHANNEL_OHMS) * MX_FARADS`; SP pulls it to vref in calibration |
| leakage | piecewise linear between LEAK_LOW_A, LEAK_MID_A and LEAK_HIGH_A (0.1, 0.4 and 0.7 V), times `2^((TEMPERATURE_C - LEAK_REFERENCE_C) / LEAK_DOUBLING_C)` |
| follower | out settles to `mx + OFFSET_V + TRIM_STEP_V * (code - 32) + GAIN_ERROR * (mx - 0.4) + BOW_PER_V * (mx - 0.4)^2`, clipped to OUT_FLOOR_V and OUT_CEILING_V, with one pole at BUFFER_POLE_HZ and a slew limit of SLEW_V_PER_US |
| comparator in calibration | out moves from READ_THRESHOLD_V towards `READ_THRESHOLD_V + OPEN_GAIN * vd` with the time constant `OPEN_GAIN / (2 pi OPEN_UNITY_HZ)`, where `vd = (mx - vref) + CAL_OFFSET_V + CAL_STEP_V * (code - 32)`; eq sets it back to READ_THRESHOLD_V, and cmp is low while out is above READ_THRESHOLD_V |

The defaults are the block figures of the typical corner (tt, 1.8 V, 27 C, nominal devices), from the model bench's run at tt (`signoff sim signoff/bamchanmux.toml model --corner tt --samples 0` on commit 0325b38, blocks as schematics with the extracted array; the CI run on commit f01b717 printed the same parameters). They predate the mended buffer and were not renewed from the CI run on commit a603eea, whose model bench prints the current ones in model_parameters.txt of each corner's run folder. The model bench sets every parameter from block runs at its corner, except TIME_STEP_NS, the range limits and LEAK_DOUBLING_C, whose 12 C comes from the datasheet's leakage sweeps between 85 and 105 C. A chip simulation at another corner can take the parameters from that bench's record of the corner (model_parameters.txt, and model_parameters.svh as a parameter list, in its run folder).

The model leaves out the following, and a chip simulation that depends on one of them needs the transistors:
- Mismatch. The defaults are nominal devices, with a systematic offset of -0.357 mV before trim at tt. A sample of the chip can be modelled by moving OFFSET_V and CAL_OFFSET_V together.
- Offset drift. TEMPERATURE_C moves only the leakage, while the transistors' trimmed offset drifts by up to 3.9 uV/C (offset_drift, 20 draws at tt).
- Supply rejection, noise (50 uV rms at out at tt, datasheet), the bias start-up and the first 16 cycles after reset. bypass of ctrl is connected and moves nothing in the model. vdd only clips the comparator and raises a warning outside 1.62 to 1.98 V.
- mx while no channel conducts. The model holds it, while the extracted array takes 12.5 to 19.9 mV of charge injection from the switch that opens (model bench at ss_cold and ff_hot, CI) and then droops, by about 0.3 mV/ns at tt as measured before the buffer's rework (not measured since). The ADC must not convert with en low.
- The second pole of the buffer and any ringing. The phase margin is at least 60.7 deg at the CI corners and 60.2 deg at the crossings.
- Errors outside 0.1 to 0.7 V. The static error is a parabola through the figures at 0.1, 0.4 and 0.7 V, and the model counts and warns once each time the selected input leaves that range (range_warnings).
- One source resistance serves every input.

model_agreement compares the model with the transistors at each CI corner. The model bench (tools/model_bench.py) runs these steps at each corner:
1. It characterises the blocks from their own netlists, wired by the bench rather than through the top.
2. It calibrates the model in Icarus through the RTL.
3. It calibrates the transistors once, the whole top with the logic in d_cosim.
4. It prints both codes, and compares each side's settled output at its own code, at every channel and at 0.1, 0.4 and 0.7 V. model.error_mv is the largest difference.

The comparator's offset comes from an operating point of the blocks in the calibration configuration, in which a servo holds the NAND2 read-out at its threshold.

## Logic bench

The control logic is checked inside the real-number model by bench/logic_tb.sv, which runs unchanged in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing -Wall`, one build job). The reset is checked by bench/reset_tb.sv in Icarus. tools/logic_bench.py builds and runs all three in its work folder (signoff's run folder in CI) and prints two figures: logic.failures, the failed checks of Icarus and Verilator added together, and logic.x_outputs. A failed build or run, a missing, repeated or garbled count line, or a case without its line stops the command with a non-zero status and no figure.

    make logic                                           # into build/logic
    signoff sim signoff/bamchanmux.toml logic -j 1       # as CI runs it

Every case is a model instance of its own with its own reset, and the eight run side by side on one 1 MHz clock. Each case sets CAL_OFFSET_V and a CAL_STEP_V of -0.22 mV a code, and works out the expected trim code from the comparator's equation (the bit on trial is kept when the offset at the trial code is positive). At every falling edge, the outputs of ctrl and the model's switch states are compared with a reference that counts rising edges from reset release:

- cal is high from edge 16 until edge 65, and eq for the cycle after edge 17 and after every eighth edge from there up to 57;
- trim holds the expected trial code after every edge, and the final code from edge 65;
- bypass is high until edge 16 and low from there;
- sp is high until edge 66, and from edge 66 on[7:0] is the channel that sel gives on each edge, or zero when en is low;
- closed[7:0] equals on[7:0], and cal_done of ctrl and of the model rise on edge 69.

On every change, on[7:0] must be one-hot or zero, bypass may rise only while rst_n is low, closed[7:0] must hold at most one channel and none before edge 66, and out must lie within the rails. The model's overlaps counter must read zero at the end of each case.

| Case | Stimulus | Checked beyond the reference |
|---|---|---|
| positive_offset | CAL_OFFSET_V of +2.31 mV | code 42 at edge 69 |
| negative_offset | CAL_OFFSET_V of -1.43 mV | code 25 at edge 69 |
| comparator_stuck_high | cmp forced high | code 0, cal_done on edge 69 |
| comparator_stuck_low | cmp forced low | code 63, cal_done on edge 69 |
| reset_in_calibration | rst_n low 250 ns after edge 40 (bit 3 on trial) for four edges | reset values of on, cal, sp, eq, bypass, trim and cal_done 1 ns after the fall, every channel open, then a whole calibration (code 35) |
| select_in_calibration | sel and en changed at every falling edge | no channel before edge 66, then channel 4, which sel gave on edge 66 |
| channel_walk | every ordered pair of channels, one cycle each, then en low and en toggling | all 56 changes seen on closed[7:0], never two channels closed |
| input_out_of_range | selected input at 0.05, 0.85, 2.5 and -0.3 V, an off input at 2.5 V | range_warnings counts each entry once and nothing from the off input, out within the rails |

reset_tb drives rst_n low 1 ns in from an initial block, releases it after three cycles and runs 90 cycles with channel changes. It reads on, cal, sp, eq, bypass, trim and cal_done of ctrl, cal_done of the model and out 1 ns after every rising edge and at every falling edge, and counts the outputs ever found unknown (x or z, or out not a finite real).

`signoff sim signoff/bamchanmux.toml logic -j 1` on commit 122884d printed these figures, from the model and the RTL. Both simulators found the same codes.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 (Icarus 0, Verilator 0) | at most 0 |
| x_outputs | 0 | at most 0 |

The command took 34 s of wall time on one core. Its steps, timed one by one on the same commit, took 26 s for the Verilator build, 9.0 s for logic_tb in Icarus, 0.2 s for the Verilator run and 0.7 s for reset_tb. CI runs it once more for the logic fault.

The planted logic fault (tests/faults/decision_inverted.patch) clears the bit on trial where it should keep it. On a copy of commit 122884d with the patch applied, the same command printed failures = 1924 (962 in each simulator) and x_outputs = 0, and every calibration that prints its code ended at 0 or 63, on the wrong side of its expected code. This was checked with `signoff sim` on the patched copy. In the CI run on commit f01b717, signoff's own fault check applied the patch and logic_bench failed with 1924 failed checks.

Verilator lints the bench, the model and the RTL clean with -Wall, with two waivers. The case module, logic_case, shares the file of logic_tb, so DECLFILENAME is switched off around it. The model reads nothing from bypass, so UNUSEDSIGNAL is switched off around its declaration.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in7 | analog input | channel inputs, 0.1 to 0.7 V, source up to 10 kohm |
| vref | analog input | 0.4 V calibration reference |
| out | analog output | buffer output into the ADC sampler (2 pF) |
| clk | input | 1 MHz |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| sel0 to sel2, en | input | channel address and enable, taken on every rising clock edge from the end of calibration |
| cal_done | output | high once the trim code is set and the buffer follows the selected channel |

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, Verilator 5, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with its Yosys and OpenROAD), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. The project needs `signoff` for its benches and its verdict. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

The two commands of the set-up are given under Results. `make test` runs the unit tests of the project's scripts, then `signoff run signoff/tarray.toml` on the drawn array alone (Magic and KLayout DRC, netgen LVS, its series resistance row) and `signoff run signoff/bamchanmux.toml` on the whole circuit. It builds the logic and the layout first. The whole run took 23 min 44 s on 8 cores on commit a603eea (design notes, run times).

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws tarray with Magic from layout/tarray.tcl into build/layout/tarray.gds |
| `make layout-png` | redraws doc/tarray.png from that GDS with KLayout's Python module ($PYTHON_EXE) |
| `make flow` | runs the stock OpenROAD flow on the control logic into build/flow and prints the flow bench's figures |
| `make logic` | runs the logic bench in Icarus and Verilator and the reset test in Icarus into build/logic, and prints their figures |
| `make crossings` | runs every short bench once at nine crossings of process, supply, temperature and passives, outside CI, and types out the tables of doc/crossings.md into build/ |
| `make headroom` | reads vds - vdsat of the buffer's first-stage devices at 0.1, 0.4 and 0.7 V and the poles of its three filtered bias lines at the three CI corners and the nine crossings, on the schematic and outside CI, on HEADROOM_CORES cores (4 by default), and types out build/headroom-table.md; it fails on a margin below 30 mV and on any value that is missing, unparsed or taken from a failed operating point |
| `make scan-mismatch` | runs the scan on five fixed-seed mismatch draws at ss_cold and at ff_hot into build/scan-mismatch, outside CI, on 4 cores in 14 min |
| `make datasheet` | runs the datasheet's sweeps on the extracted array outside CI (source resistance, crosstalk against frequency, settling, calibration, T channel against a single switch), the model's output error over the input range, the buffer's noise with and without the source's, and its GBW, slew rate, open-loop gain and CMRR, on 3 cores in 24 min (commit 43ff3af), types out their tables into build/datasheet/tables.md and redraws the PNGs of doc/datasheet.md; it installs python3-matplotlib with apt-get when /usr/bin/python3 lacks it |

## Layout

The switch array is the drawn block, because its parasitics set leak_shift, settle and xtalk. layout/tarray.tcl draws one slice (a T channel with its drivers, 31 transistors) from the kit's Magic device generators, with explicit wires, and places it eight times at a 17.4 um pitch in one orientation. The array is 139.2 um by 26.7 um.

![tarray](doc/tarray.png)

- Each input enters at the bottom edge on metal2 between grounded metal2 lines.
- mx runs across the slices on metal3 between grounded metal3 lines, over a grounded metal2 plane, and drops to each slice's S2 through a hole in the plane. No other wire uses metal3.
- The drivers sit above the mx band, and on0 to on7 enter at the top edge.
- Each slice has its own substrate tie ring, joined to vss in metal1, as are the shunts' sources. The PMOS wells are tied to vdd in metal.

The whole circuit's benches simulate the array's extraction (capacitance only, Magic) in place of its schematic. cells/tarray.spice, typed out by tools/tarray.py, keeps the devices with their junction areas and perimeters and is the LVS reference.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: tarray, opamp, trimdac, bias, calsw, and the top (bamchanmux.spice) |
| rtl/ | the control logic in SystemVerilog |
| model/ | the real-number timed model of the whole IP in SystemVerilog |
| bench/ | one ngspice deck a row of the specification, the logic bench and the reset test in SystemVerilog, and the model's bench |
| layout/ | the Magic script that draws tarray |
| flow/ | the OpenROAD flow's design files for the control logic: config.mk, the SDC and the two hook scripts |
| tools/ | the flow script, the logic bench, the model bench, the drift command bench, the scripts that type out the regular netlists (tarray, trimdac), the coupling table of the extraction, the layout picture, the crossings and headroom tables and the datasheet's sweeps and plots |
| tests/ | unit tests of the scripts, and the planted faults |
| signoff/ | the locked limits, the sign-off configurations of the whole circuit and of the drawn array, and the pending list |
| crossings/ | the configuration of the crossings, which adds nine corners to the sign-off configuration, and the headroom deck with its own configuration on top of it |
| datasheet/ | the configuration and decks of the datasheet's sweeps, which add four process corners to the sign-off configuration |
| doc/ | the datasheet and its plots, the design review table, the design notes, the crossings record and the layout picture |
