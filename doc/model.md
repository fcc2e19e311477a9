# Real-number model

model/bamchanmux.sv is a timed SystemVerilog model of the whole IP for chip-level simulation, and model/bamchanmux16.sv is its sixteen-channel top. The ports of each are those of its netlist (cells/bamchanmux.spice, cells/bamchanmux16.spice) in the same order, with the supplies, inputs, vref and out as `real` and the logic as `logic`.

Both tops hold only the parameter defaults and the wiring. The equations are in one module, bamchanmux_model (model/bamchanmux_model.sv), which takes the channel count and is placed in either top as `model`, so its internal signals (closed, range_warnings, overlaps) are found under that instance. It instantiates rtl/bamchanmux_ctrl.sv at the same channel count, so calibration, channel selection and cal_done follow the logic's own cycles. A chip simulation compiles the top it uses, model/bamchanmux_model.sv and rtl/bamchanmux_ctrl.sv. The model steps every TIME_STEP_NS (2 ns), 0.5 ns off the whole nanoseconds (STEP_PHASE_NS), so a step never falls on a clock edge of a whole-nanosecond grid. It works in Icarus Verilog (-g2012) and Verilator (--timing).

A chip simulation takes the parameters of one corner from model/corners/ and sets its own source resistance and temperature:

```systemverilog
bamchanmux #(
`include "model/corners/ff_hot.svh"
    , .SOURCE_OHMS  (4.7e3),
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

The sixteen-channel top uses the eight-channel parameters as they stand, corner files included. Its leakage is therefore that of the eight-channel array with seven channels off, not fifteen.

## Corners

model/corners/tt.svh, ss_cold.svh and ff_hot.svh hold the parameters that the model bench measures at each CI corner, typed out by tools/model_bench.py to five significant digits. `make model-corners` types them out afresh into build/model/corners/ (the blocks and switching runs of the bench alone, through `signoff sim model/corners.toml corner_file`, 82 s on 3 cores). `make signoff` runs it first, and signoff's rebuilt check then fails when a committed file differs from the one just built, so a change to a block that moves a parameter must come with the renewed files (copy them over from build/model/corners/). The model bench in the sign-off runs the model on the files just built, so the characterisation runs once. The defaults of both tops are the tt file's, and a unit test holds them equal.

The files leave out SOURCE_OHMS and TEMPERATURE_C, which belong to the chip. TEMPERATURE_C moves only the leakage, and every other parameter is the corner's own (tt at 27 C, ss_cold at -40 C, ff_hot at 105 C). The leakage of each file is characterised at 27, 85 and 105 C at that corner's process and supply.

## Equations

| Part | Equation |
|---|---|
| channel driver | channel k closes TURN_ON_NS after on[k] rises and opens TURN_OFF_NS after it falls, so a change of channel leaves mx held for the difference |
| selected node | mx settles to the input less the leakage drop, `vin - I_leak(vin, TEMPERATURE_C) * SOURCE_OHMS`, with a time constant of `(SOURCE_OHMS + CHANNEL_OHMS) * MX_FARADS`; SP pulls it to vref in calibration |
| leakage at 27, 85 and 105 C | piecewise linear in vin between LEAK_LOW, LEAK_MID and LEAK_HIGH of that temperature (0.1, 0.4 and 0.7 V), held beyond |
| leakage between them | linear in temperature in `asinh(I / 1 pA)` between the two nearest characterised temperatures, which is logarithmic for a large current of either sign and linear through zero; above 105 C the 85 to 105 C line is extended, and below 27 C the 27 C value halves every LEAK_DOUBLING_C (12 C); a warning outside -40 to 105 C |
| follower | out settles to `mx + OFFSET_V + TRIM_STEP_V * (code - 32) + GAIN_ERROR * (mx - 0.4) + BOW_PER_V * (mx - 0.4)^2`, clipped to OUT_FLOOR_V and OUT_CEILING_V, with one pole at BUFFER_POLE_HZ and a slew limit of SLEW_V_PER_US |
| comparator in calibration | two stages. The input is `vd = (mx - vref) + CAL_OFFSET_V + CAL_STEP_V * (code - 32)`. o1, counted from its level at the read-out threshold, moves towards `FIRST_GAIN * vd` with a pole at FIRST_POLE_HZ, and out towards `READ_THRESHOLD_V + SECOND_GAIN * o1` with a pole at SECOND_POLE_HZ, within the rails. eq sets out to EQ_OUT_V and o1 to `(EQ_OUT_V - READ_THRESHOLD_V) / SECOND_GAIN`, so each trial starts where eq leaves the transistors. cmp is low while out is above READ_THRESHOLD_V |

The selected channel's leakage is the sum of the off channels' S2 currents into their grounded middles, the junctions of its own switches and those of the calibration switch, and at the low end of the range these change sign near room temperature. At tt and 0.1 V it is -0.91 pA at 27 C and +148 pA at 105 C, so a single value scaled by a doubling temperature has the wrong sign above about 50 C.

## Limits

The model leaves out the following, and a chip simulation that depends on one of them needs the transistors:
- Mismatch. The corner files are nominal devices, with a systematic offset of -0.321 mV before trim at tt. A sample of the chip can be modelled by moving OFFSET_V and CAL_OFFSET_V together.
- Offset drift. TEMPERATURE_C moves only the leakage, while the transistors' trimmed offset drifts by up to 3.9 uV/C (offset_drift, 20 draws at tt).
- Leakage between 27 and 85 C at the low end of the range. The interpolation there reads up to 11 pA low at 0.1 V (5.2 pA against 16.1 pA at ff_hot and 65 C), about 0.1 uV on 10 kohm. Between 85 and 105 C it is within 1.5 % (model_leakage).
- Supply rejection, noise (50 uV rms at out at tt, datasheet), the bias start-up and the first 16 cycles after reset. bypass of ctrl is connected and moves nothing in the model. vdd only clips the comparator and raises a warning outside 1.62 to 1.98 V.
- mx while no channel conducts. The model holds it, while the extracted array takes 12.5 to 19.8 mV of charge injection from the switch that opens (switching run of the model bench, ss_cold and ff_hot, tt between) and then droops. The ADC must not convert with en low.
- The second pole of the buffer and any ringing. The phase margin is at least 60.6 deg at the CI corners.
- Errors outside 0.1 to 0.7 V. The static error is a parabola through the figures at 0.1, 0.4 and 0.7 V, and the model counts and warns once each time the selected input leaves that range (range_warnings).
- One source resistance serves every input.

## Model bench

The model bench (tools/model_bench.py) runs these steps at each CI corner, the first two under `make model-corners` and the others in the sign-off:
1. It characterises the blocks from their own netlists, wired by the bench rather than through the top: the follower's static error, the output swing, the trim step, the comparator's trip point and the level that eq leaves at out (operating points), each stage's gain and pole at the trip point and the follower's poles (AC), and the selected channel's leakage from a stiff source at 27, 85, 95 and 105 C (operating points at gmin 1e-15 S).
2. A transient of channel 0 opening and channel 1 closing gives the turn-off and turn-on times and the slew rate.
3. It types out the corner's parameter file, then calibrates the model in Icarus through the RTL and reads its settled outputs, its shortest dead time between channels and its leakage at 95 C.
4. It calibrates the transistors once, the whole top with the logic in d_cosim, and reads their settled output at their own code.

| Figure | Row | What it is |
|---|---|---|
| code_model, code_transistors | | the trim code that each side's calibration ends at |
| error_mv | model_agreement, at most 0.1 mV | the largest difference of the settled outputs, each side at its own code, at every channel at 0.1, 0.4 and 0.7 V and at channels 0 and 7 at 0.25 and 0.55 V, which the fit does not use |
| dead_ns | dead_time, at least 5 ns (own) | the model's shortest time from one channel opening to the next closing, over the settled run's channel changes |
| leak_error_pct | model_leakage, at most 10 % (own) | the model's leakage at 95 C, between the characterised temperatures, against the transistors' at 0.1, 0.4 and 0.7 V |

`signoff sim signoff/bamchanmux.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 36589bb (blocks as schematics with the extracted array, model in Icarus) printed:

| Corner | Codes, model and transistors | error_mv | At 0.25 and 0.55 V (uV) | dead_ns | leak_error_pct |
|---|---|---|---|---|---|
| tt | 31, 31 | 0.00898 | 6.00, 0.67 | 18.45 | 0.75 |
| ss_cold | 31, 31 | 0.01062 | 7.05, 1.88 | 27.80 | 0.43 |
| ff_hot | 30, 30 | 0.01504 | 7.46, 2.32 | 14.34 | 1.46 |

The leakage at 95 C in the same run (pA, transistors against model):

| Corner | 0.1 V | 0.4 V | 0.7 V |
|---|---|---|---|
| tt | 83.7, 83.1 | 96.3, 96.0 | 100.3, 100.0 |
| ss_cold | 63.3, 63.1 | 71.7, 71.6 | 74.2, 74.0 |
| ff_hot | 112.5, 110.9 | 133.5, 132.9 | 140.3, 140.1 |

The equations moved into bamchanmux_model on commit 907e667. `signoff sim signoff/bamchanmux.toml model --corner tt --samples 0 -j 3` on commit d71ec2e, after `make model-corners` on the same commit, printed codes 31 and 31, error_mv = 0.00898, dead_ns = 18.446 and leak_error_pct = 0.75, as in the tt row above, and its model output was identical line for line to the same model step on commit 69e2dfd. That step (bench/model_tb.sv in Icarus on the committed corner files, with and without +sweep) gave identical output on both commits at all three corners.

The comparator's offset comes from an operating point of the blocks in the calibration configuration, in which a servo holds the NAND2 read-out at its threshold. The time of each step at each corner is in the design notes.
