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
