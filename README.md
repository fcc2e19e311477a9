# bamchanmux

bamchanmux is an eight-channel input multiplexer with a unity-gain buffer for the housekeeping ADC of an optical-transceiver chip. It is built in SKY130 on the 1.8 V devices and works from 1.62 to 1.98 V and from -40 to 105 C.

Each channel is a T switch (two series transmission gates with a grounded shunt between them), so an off channel has a grounded node between its input and the shared node. The buffer is a two-stage Miller op-amp with an lvt PMOS input pair folded into NMOS cascodes, and it follows inputs from 0.1 to 0.7 V into the 2 pF sampler of the ADC. After reset the buffer calibrates its own offset. A six-bit current DAC at the fold is set by a successive-approximation search in SystemVerilog, with the op-amp used as a comparator. The buffer's three filtered bias lines are bypassed from reset until calibration starts, so the search runs on settled bias. A timed real-number model of the whole IP is provided for chip-level simulation ([Real-number model](doc/model.md)).

A sixteen-channel version, bamchanmux16, reads the monitors of a four-lane module on one ADC. It has the same buffer, trim DAC, bias, calibration switches and control logic (with CHANNELS = 16), and a sixteen-channel array whose shunts are sized for three classes of source: stiff (in0 to in3, 1 kohm), standard (in4 to in11, 10 kohm) and high (in12 to in15, 100 kohm with 1 pF on the pin). Its ports are in0 to in15 and sel0 to sel3, the others as below.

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

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function_typical, scan error (mV) | at most 0.67 | 0.057 | | | schematic, extracted array | met |
| function_corners, scan error (mV) | at most 0.67 | 0.057 | 0.043 | 0.138 | schematic, extracted array | met |
| offset_cal, offset after calibration (mV) | at most 0.6 | 0.140 | 0.112 | 0.174 | schematic, extracted array | met |
| offset_untrimmed, offset before trim (mV) | stretch, no limit | 2.48 | 2.32 | 2.67 | schematic, extracted array | reported |
| cal_time, reset release to cal_done (us) | at most 100 | 68.3 | 68.3 | 68.3 | schematic, extracted array | met |
| offset_drift, 20 draws (uV/C) | stretch, at most 5 | 3.21 | | | schematic, extracted array | met |
| leak_shift, 105 C, worse of 1.62 and 1.98 V (uV) | at most 70 | 1.76 | 1.36 | 2.38 | extracted array | met |
| settle, 0.6 V channel change (us) | at most 2 | 0.825 | 1.095 | 0.65 | extracted array | met |
| xtalk, 10 MHz (dB) | at most -80 | -151.8 | -153.0 | -148.2 | extracted array | met |
| xtalk_stretch (dB) | stretch, at most -90 | -151.8 | -153.0 | -148.2 | extracted array | met |
| psrr, 100 kHz, channel at 0.4 V on 10 kohm (dB) | at least 36 | 46.5 | 45.8 | 47.0 | schematic, extracted array | met |
| phase_margin, worst of 0.1, 0.4, 0.7 V and two sources (deg) | at least 55 | 66.4 | 70.3 | 60.6 | schematic, extracted array | met |
| bias_startup, every bias current and filtered line within 1 % (us) | at most 20 | 12.6 | 14.0 | 12.2 | schematic | met |
| supply_current while scanning (uA) | at most 360 | 195.6 | | | schematic, extracted array | met |
| model_agreement, settled output at 0.1, 0.25, 0.4, 0.55 and 0.7 V, model against transistors (mV) | at most 0.1 | 0.0090 | 0.0106 | 0.0151 | model; schematic, extracted array | met, both sides at codes 31, 31 and 30 |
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
| dead_time, own, shortest time from one channel opening to the next closing (ns) | at least 5 | 18.4 | 27.8 | 14.3 | model on the switching times of the extracted array | met |
| model_leakage, own, model's leakage at 95 C against the transistors' at 0.1, 0.4 and 0.7 V (%) | at most 10 | 0.75 | 0.43 | 1.46 | model; schematic, extracted array | met |

From `signoff run` in `.ci/run` on a clean clone of commit ae1e548 with an empty HOME, 2026-12-26. Extracted array means the array as its Magic extraction (capacitance only), and schematic means the other blocks as schematics with kit device models and junction areas.

The calibration rows and the drift row are the worst of 20 fixed-seed mismatch draws at each corner. Rows marked own are the project's own, beyond the specification, and they gate like its rows. The logic and flow rows have no analog corner, and signoff prints them at tt.

All four configurations ended in SIGNOFF PASS. signoff/pending holds four rows: the trim DAC's reference capacitor, for its drawing (it is one MIM larger than the kit's generator draws), the sixteen-channel flow and model agreement, which are not built yet, and the CI time, over the project's 30 minutes and 200 core-minutes in the three runs of 2026-12-26 (design notes, run times). The drawn arrays' own configurations (signoff/tarray.toml and signoff/tarray16.toml) found no error in Magic's full rules or the kit's KLayout deck and an LVS match in netgen. Their series resistance from a selected input to mx (worst of 0.1, 0.4 and 0.7 V, in tarray16 one channel of each class) is 4.08, 11.2 and 3.29 kohm at tt, ss_cold and ff_hot against 20 kohm (extracted arrays). The density and antenna rules were not run on the arrays, because signoff runs density only on finished tiles and runs no antenna rules. The planted faults, the crossings and the other checks outside CI are described in [Verification](doc/verification.md).

### Sixteen channels

The rows of signoff/bamchanmux16.toml are the project's own, at the specification's limits, from the same CI run. The function scan calibrates, then dwells once on each channel on its class's source (1 kohm, 10 kohm, or 100 kohm with 1 pF on the pin), into 2 pF.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function_typical, scan error (mV) | at most 0.67 | 0.057 | | | schematic, extracted array | met |
| function_corners, scan error (mV) | at most 0.67 | 0.057 | 0.043 | 0.139 | schematic, extracted array | met |
| supply_current over the sixteen dwells (uA) | at most 360 | 195.4 | | | schematic, extracted array | met |
| leak_shift, one channel of each class, fifteen off at the other end, 105 C, worse of 1.62 and 1.98 V (uV) | at most 70 | 33.9 | 25.7 | 46.4 | extracted array | met, the high class in each case |
| settle, 0.6 V onto a high channel with 1 pF and onto a standard channel, both directions (us) | at most 2 | 1.62 | 1.75 | 1.535 | extracted array | met, the high class in each case |
| xtalk, stiff channel off from 50 ohm into a selected high channel, peak over 1 kHz to 100 MHz (dB) | at most -80 | -149.2 | -150.2 | -148.0 | extracted array | met |
| xtalk_stretch (dB) | stretch, at most -90 | -149.2 | -150.2 | -148.0 | extracted array | met |
| logic_bench, CHANNELS = 16, Icarus and Verilator | at most 0 | 0 | | | model and RTL | met |
| logic_reset, CHANNELS = 16 | at most 0 | 0 | | | model and RTL | met |

The leakage onto a high source is almost all the fifteen off S2 devices (434 of 463 pA at ff_hot on the schematic array, design notes), so the number of off channels, not the class, sets it. Its flow and the model's agreement at sixteen channels are two of the open rows of signoff/pending named above, and the datasheet has no section for it yet.

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, Verilator 5, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with its Yosys and OpenROAD), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. The project needs `signoff` for its benches and its verdict. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

Two commands do the whole set-up on a fresh machine:

    make main     # builds the logic and the array's layout, calibrates and scans at tt, prints scan.error_mv and scan.idd_ua
    .ci/run       # installs what is missing, prints signoff/pending, runs make test and prints its time

`.ci/run` installs the missing Debian packages (make, python3, patch, Icarus Verilog, Verilator, netgen and KLayout) and stops if another tool is missing. It prints the open items of signoff/pending, or "(no open items)", and then calls `make test`. `make test` runs the unit tests of the project's scripts and builds the logic, the layout and the model's corner files (`make model-corners`). It then runs `signoff run signoff/tarray.toml` and `signoff run signoff/tarray16.toml` on the drawn arrays alone (Magic and KLayout DRC, netgen LVS and the series resistance row), and `signoff run signoff/bamchanmux.toml` and `signoff run signoff/bamchanmux16.toml` on the two whole circuits side by side, the second one niced and its log printed after the first. Its run times are kept in the [design notes](doc/design_notes.md#run-times).

`make main` on a fresh clone of commit e1afe50 with an empty HOME (2026-12-26, schematic with the extracted array) ended with status 0 after 93 s and printed scan.error_mv = 0.0572 at tt, as in CI.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws tarray and tarray16 with Magic from layout/tarray.tcl and cells/tarray_sizes.txt into build/layout/tarray.gds and build/layout/tarray16.gds |
| `make layout-png` | redraws doc/tarray.png and doc/tarray16.png from those GDS files with KLayout's Python module ($PYTHON_EXE) |
| `make model-corners` | types out the model's parameters at the three CI corners into build/model/corners, which `make signoff` compares with model/corners ([Real-number model](doc/model.md)) |
| `make flow` | runs the stock OpenROAD flow on the control logic into build/flow and prints the flow bench's figures ([Control logic layout](doc/flow.md)) |
| `make logic` | runs the logic bench in Icarus and Verilator and the reset test in Icarus into build/logic, and prints their figures ([Logic bench](doc/logic_bench.md)) |
| `make logic16` | the same at sixteen channels into build/logic16 |
| `make crossings` | runs every short bench of both tops at nine crossings of process, supply, temperature and passives, outside CI ([Crossings](doc/crossings.md)) |
| `make headroom` | reads the saturation margins of the buffer's first stage and the poles of its bias lines, outside CI ([Verification](doc/verification.md)) |
| `make scan-mismatch` | runs the scan on five fixed-seed mismatch draws at ss_cold and ff_hot, outside CI ([Verification](doc/verification.md)) |
| `make datasheet` | runs the datasheet's sweeps outside CI and redraws its plots ([Datasheet](doc/datasheet.md)) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in7 | analog input | channel inputs, 0.1 to 0.7 V, source up to 10 kohm |
| vref | analog input | 0.4 V calibration reference |
| out | analog output | buffer output into the ADC sampler (2 pF) |
| clk | input | 1 MHz |
| rst_n | input | asynchronous reset, active low, whose release starts the calibration |
| sel0 to sel2, en | input | channel address and enable, taken on every rising clock edge from the end of calibration |
| cal_done | output | high once the trim code is set and the buffer follows the selected channel |

## Layout

![tarray](doc/tarray.png)

The switch array tarray is the drawn block, because its parasitics set leak_shift, settle and xtalk. It holds eight slices of 31 transistors (a T channel with its drivers) at a 17.4 um pitch and is 139.2 um by 26.7 um (3716.6 um2). The inputs enter at the bottom edge on metal2 and on0 to on7 at the top edge. mx runs across the slices on metal3 between grounded lines, and no other wire of the array uses metal3. The drawing is described in the [design notes](doc/design_notes.md#switch-array-layout). The sixteen-channel array tarray16 is drawn by the same script from the same table of switch sizes, with one slice for each class of channel, and is 278.4 um by 26.7 um ([Sixteen channels](doc/design_notes.md#sixteen-channels)).

## Documents

| Document | Contents |
|---|---|
| [Control logic layout](doc/flow.md) | the OpenROAD flow on the control logic, its timing constraints and its figures |
| [Real-number model](doc/model.md) | the model for chip-level simulation, its equations, its parameters and what it leaves out |
| [Logic bench](doc/logic_bench.md) | the checks of the control logic inside the model, and the reset test |
| [Verification](doc/verification.md) | the planted faults and the checks outside CI |
| [Datasheet](doc/datasheet.md) | the figures beyond the rows (capacitances, charge injection, switching times, latency, power-up, vref, supply current, area), the sweeps of `make datasheet` and their plots |
| [Crossings](doc/crossings.md) | the nine crossings outside CI and the headroom table |
| [Design notes](doc/design_notes.md) | each design failure met, its cause and its fix, and the run times |
| [Design review](doc/design_review.rst) | the review of the plan and of the buffer, with the finding that covers each case |

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: tarray and tarray16 (typed out by tools/tarray.py from the table of switch sizes, tarray_sizes.txt), opamp, trimdac, bias, calsw, and the two tops (bamchanmux.spice, bamchanmux16.spice) |
| rtl/ | the control logic in SystemVerilog |
| model/ | the real-number timed model of the whole IP in SystemVerilog (the eight- and sixteen-channel tops over one module of equations), its parameters at the three CI corners (corners/, typed out by tools/model_bench.py) and the configuration that types them out |
| bench/ | one ngspice deck a row of the specification, the logic bench and the reset test in SystemVerilog, and the model's bench |
| layout/ | the Magic script that draws tarray and tarray16 |
| flow/ | the OpenROAD flow's design files for the control logic: config.mk, the SDC and the two hook scripts |
| tools/ | the flow script, the logic bench, the model bench, the drift command bench, the scripts that type out the regular netlists (tarray, trimdac), the coupling table of the extraction, the layout picture, the crossings and headroom tables and the datasheet's sweeps and plots |
| tests/ | unit tests of the scripts, and the planted faults |
| signoff/ | the locked limits, the sign-off configurations of the two whole circuits and of the two drawn arrays, and the pending list |
| crossings/ | the nine crossing corners and the two configurations that add them to the sign-off configurations, and the headroom deck with its own configuration on top of it |
| datasheet/ | the configuration and decks of the datasheet's sweeps, which add four process corners to the sign-off configuration |
| doc/ | the manuals (control logic layout, real-number model, logic bench, verification), the datasheet and its plots, the design review table, the design notes, the crossings record and the layout picture |
