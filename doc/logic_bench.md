# Logic bench

The control logic is checked inside the real-number model by bench/logic_tb.sv, which runs unchanged in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing -Wall`, one build job). The reset is checked by bench/reset_tb.sv in Icarus. tools/logic_bench.py builds and runs all three in its work folder (signoff's run folder in CI) and prints two figures: logic.failures, the failed checks of logic_tb in Icarus and in Verilator and of reset_tb added together, and logic.x_outputs. A failed build or run, a missing, repeated or garbled count line, or a case without its line stops the command with a non-zero status and no figure.

    make logic                                           # into build/logic
    signoff sim signoff/bamchanmux.toml logic -j 1       # as CI runs it

## Cases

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

## Reset test

reset_tb drives rst_n low 1 ns in from an initial block, releases it after three cycles and runs 90 cycles with channel changes. It reads on, cal, sp, eq, bypass, trim and cal_done of ctrl, cal_done of the model and out 1 ns after every rising edge and at every falling edge, and counts the outputs ever found unknown (x or z, or out not a finite real). It counts a failure when cal_done is not high at the end of the 90 cycles. A unit test (tests/test_logic_bench.py) runs reset_tb in Icarus on a copy of the logic with tests/faults/cal_done_held_low.patch, which writes cal_done low where it should rise, and expects that failure.

## Figures

From `signoff sim signoff/bamchanmux.toml logic -j 1` on commit 122884d on 2026-12-25, model and RTL. Both simulators found the same codes.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 (Icarus 0, Verilator 0) | at most 0 |
| x_outputs | 0 | at most 0 |

The command took 34 s of wall time on one core. Its steps, timed one by one on the same commit, took 26 s for the Verilator build, 9.0 s for logic_tb in Icarus, 0.2 s for the Verilator run and 0.7 s for reset_tb. CI runs it once more for the logic fault.

## Planted faults

The planted logic fault (tests/faults/decision_inverted.patch) clears the bit on trial where it should keep it. On a copy of commit 122884d with the patch applied, the same command printed failures = 1924 (962 in each simulator) and x_outputs = 0, and every calibration that prints its code ended at 0 or 63, on the wrong side of its expected code. This was checked with `signoff sim` on the patched copy. In the CI run on commit f01b717, signoff's own fault check applied the patch and logic_bench failed with 1924 failed checks.

## Lint

Verilator lints the bench, the model and the RTL clean with -Wall, with two waivers. The case module, logic_case, shares the file of logic_tb, so DECLFILENAME is switched off around it. The model reads nothing from bypass, so UNUSEDSIGNAL is switched off around its declaration.
