# Real-number model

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

## Equations

The model's equations:

| Part | Equation |
|---|---|
| channel driver | channel k closes TURN_ON_NS after on[k] rises and opens TURN_OFF_NS after it falls, so a change of channel leaves mx held for the difference |
| selected node | mx settles to the input less the leakage drop, `vin - I_leak(vin) * SOURCE_OHMS`, with a time constant of `(SOURCE_OHMS + CHANNEL_OHMS) * MX_FARADS`; SP pulls it to vref in calibration |
| leakage | piecewise linear between LEAK_LOW_A, LEAK_MID_A and LEAK_HIGH_A (0.1, 0.4 and 0.7 V), times `2^((TEMPERATURE_C - LEAK_REFERENCE_C) / LEAK_DOUBLING_C)` |
| follower | out settles to `mx + OFFSET_V + TRIM_STEP_V * (code - 32) + GAIN_ERROR * (mx - 0.4) + BOW_PER_V * (mx - 0.4)^2`, clipped to OUT_FLOOR_V and OUT_CEILING_V, with one pole at BUFFER_POLE_HZ and a slew limit of SLEW_V_PER_US |
| comparator in calibration | out moves from READ_THRESHOLD_V towards `READ_THRESHOLD_V + OPEN_GAIN * vd` with the time constant `OPEN_GAIN / (2 pi OPEN_UNITY_HZ)`, where `vd = (mx - vref) + CAL_OFFSET_V + CAL_STEP_V * (code - 32)`; eq sets it back to READ_THRESHOLD_V, and cmp is low while out is above READ_THRESHOLD_V |

## Parameters

The defaults are the block figures of the typical corner (tt, 1.8 V, 27 C, nominal devices), from the model bench's run at tt (`signoff sim signoff/bamchanmux.toml model --corner tt --samples 0` on commit 0325b38, blocks as schematics with the extracted array; the CI run on commit f01b717 printed the same parameters). They predate the mended buffer and were not renewed from the CI run on commit a603eea, whose model bench prints the current ones in model_parameters.txt of each corner's run folder. The model bench sets every parameter from block runs at its corner, except TIME_STEP_NS, the range limits and LEAK_DOUBLING_C, whose 12 C comes from the datasheet's leakage sweeps between 85 and 105 C. A chip simulation at another corner can take the parameters from that bench's record of the corner (model_parameters.txt, and model_parameters.svh as a parameter list, in its run folder).

## Limits

The model leaves out the following, and a chip simulation that depends on one of them needs the transistors:
- Mismatch. The defaults are nominal devices, with a systematic offset of -0.357 mV before trim at tt. A sample of the chip can be modelled by moving OFFSET_V and CAL_OFFSET_V together.
- Offset drift. TEMPERATURE_C moves only the leakage, while the transistors' trimmed offset drifts by up to 3.9 uV/C (offset_drift, 20 draws at tt).
- Supply rejection, noise (50 uV rms at out at tt, datasheet), the bias start-up and the first 16 cycles after reset. bypass of ctrl is connected and moves nothing in the model. vdd only clips the comparator and raises a warning outside 1.62 to 1.98 V.
- mx while no channel conducts. The model holds it, while the extracted array takes 12.5 to 19.9 mV of charge injection from the switch that opens (model bench at ss_cold and ff_hot, CI) and then droops, by about 0.3 mV/ns at tt as measured before the buffer's rework (not measured since). The ADC must not convert with en low.
- The second pole of the buffer and any ringing. The phase margin is at least 60.7 deg at the CI corners and 60.2 deg at the crossings.
- Errors outside 0.1 to 0.7 V. The static error is a parabola through the figures at 0.1, 0.4 and 0.7 V, and the model counts and warns once each time the selected input leaves that range (range_warnings).
- One source resistance serves every input.

## Model bench

model_agreement compares the model with the transistors at each CI corner. The model bench (tools/model_bench.py) runs these steps at each corner:
1. It characterises the blocks from their own netlists, wired by the bench rather than through the top.
2. It calibrates the model in Icarus through the RTL.
3. It calibrates the transistors once, the whole top with the logic in d_cosim.
4. It prints both codes, and compares each side's settled output at its own code, at every channel and at 0.1, 0.4 and 0.7 V. model.error_mv is the largest difference.

The comparator's offset comes from an operating point of the blocks in the calibration configuration, in which a servo holds the NAND2 read-out at its threshold.
