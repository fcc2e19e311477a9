# Logic bench

The control logic is checked inside the real-number model by bench/logic_tb.sv, which runs unchanged in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing -Wall`, one build job). The reset is checked by bench/reset_tb.sv in Icarus. Both benches take CHANNELS, 8 by default, and place bamchanmux or, at 16, bamchanmux16. tools/logic_bench.py builds and runs all three in its work folder (signoff's run folder in CI) and prints two figures: logic.failures, the failed checks of logic_tb in Icarus and in Verilator and of reset_tb added together, and logic.x_outputs. A failed build or run, a missing, repeated or garbled count line, or a case without its line stops the command with a non-zero status and no figure.

    make logic                                           # into build/logic
    signoff sim signoff/bamchanmux.toml logic -j 1       # as CI runs it

## Cases

Every case is a model instance of its own with its own reset, and the eight run side by side on one 1 MHz clock. The inputs start at 0.15 V and rise by 0.56 V / CHANNELS a channel (70 mV at eight channels). Each case sets CAL_OFFSET_V and a CAL_STEP_V of -0.22 mV a code, and works out the expected trim code from the comparator's equation (the bit on trial is kept when the offset at the trial code is positive). At every falling edge, the outputs of ctrl and the model's switch states are compared with a reference that counts rising edges from reset release:

- cal is high from edge 16 until edge 65, and eq for the cycle after edge 17 and after every eighth edge from there up to 57;
- trim holds the expected trial code after every edge, and the final code from edge 65;
- bypass is high until edge 16 and low from there;
- sp is high until edge 66, and from edge 66 on is the channel that sel gives on each edge, or zero when en is low;
- closed equals on, and cal_done of ctrl and of the model rise on edge 69.

On every change, on must be one-hot or zero, bypass may rise only while rst_n is low, closed must hold at most one channel and none before edge 66, and out must lie within the rails. The model's overlaps counter must read zero at the end of each case. Every case also checks that ctrl has $clog2(CHANNELS) select bits and CHANNELS channel outputs.

| Case | Stimulus | Checked beyond the reference |
|---|---|---|
| positive_offset | CAL_OFFSET_V of +2.31 mV | code 42 at edge 69 |
| negative_offset | CAL_OFFSET_V of -1.43 mV | code 25 at edge 69 |
| comparator_stuck_high | cmp forced high | code 0, cal_done on edge 69 |
| comparator_stuck_low | cmp forced low | code 63, cal_done on edge 69 |
| reset_in_calibration | rst_n low 250 ns after edge 40 (bit 3 on trial) for four edges | reset values of on, cal, sp, eq, bypass, trim and cal_done 1 ns after the fall, every channel open, then a whole calibration (code 35) |
| select_in_calibration | sel and en changed at every falling edge | no channel before edge 66, then channel 4, which sel gave on edge 66 |
| channel_walk | every ordered pair of channels, one cycle each, then each channel for three cycles, then en low and en toggling | all 56 changes seen on closed, never two channels closed, out within 2 mV of each input after the three cycles |
| input_out_of_range | selected input at 0.05, 0.85, 2.5 and -0.3 V, an off input (channel CHANNELS - 2) at 2.5 V | range_warnings counts each entry once and nothing from the off input, out within the rails |

## Reset test

reset_tb drives rst_n low 1 ns in from an initial block, releases it after three cycles and runs 90 cycles with channel changes. It reads on, cal, sp, eq, bypass, trim and cal_done of ctrl, cal_done of the model and out 1 ns after every rising edge and at every falling edge, and counts the outputs ever found unknown (x or z, or out not a finite real). It counts a failure when cal_done is not high at the end of the 90 cycles. A unit test (tests/test_logic_bench.py) runs reset_tb in Icarus on a copy of the logic with tests/faults/cal_done_held_low.patch, which writes cal_done low where it should rise, and expects that failure.

## Figures

From `signoff sim signoff/bamchanmux.toml logic --corner tt -j 1` on commit d71ec2e on 2026-12-26, model and RTL. Both simulators found the same codes.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 (Icarus 0, Verilator 0) | at most 0 |
| x_outputs | 0 | at most 0 |

The command took 30 s of wall time on one core. Its steps, timed one by one on the same commit, took 19.5 s for the Verilator build, 8.2 s for logic_tb in Icarus, 0.2 s for the Verilator run and 0.5 s for reset_tb. CI runs it once more for the logic fault.

## Sixteen channels

`python3 tools/logic_bench.py --channels 16 build/logic16` runs the same builds on bamchanmux16, with ctrl at CHANNELS = 16, and prints the same two figures. sel then has four bits, the channel walk covers all 240 changes between the sixteen channels, the inputs step by 35 mV from 0.15 to 0.675 V, and channel 14 is the off input taken out of range. The model's leakage and every equation are those of the eight-channel top ([Real-number model](model.md)), so the run checks the logic and the wiring of the top, not its analog figures. No sign-off configuration runs it yet.

On commit d71ec2e on 2026-12-26 it printed failures = 0 (Icarus 0, Verilator 0, reset_tb 0) and x_outputs = 0, and both simulators found the same codes as at eight channels. It took 62 s of wall time on one core. Timed one by one on the same commit, logic_tb took 38.6 s in Icarus, the Verilator build 25.1 s, the Verilator run 0.6 s and reset_tb 0.8 s.

The whole run is too long for the unit tests, which instead run reset_tb at sixteen channels in Icarus and lint logic_tb at sixteen channels with Verilator (-Wall).

## Planted faults

The planted logic fault (tests/faults/decision_inverted.patch) clears the bit on trial where it should keep it. On a copy of commit d71ec2e with the patch applied, the eight-channel command above printed failures = 2452 (1226 in each simulator) and x_outputs = 0, and every calibration that prints its code ended at 0 or 63, on the wrong side of its expected code. This was checked with `signoff sim` on the patched copy. In the CI run on commit f01b717, before the channel walk held each channel for three cycles, signoff's own fault check applied the patch and logic_bench failed with 1924 failed checks.

## Lint

Verilator lints the bench, the model and the RTL clean with -Wall at eight and at sixteen channels, with two waivers. The case module, logic_case, shares the file of logic_tb, so DECLFILENAME is switched off around it. The model reads nothing from bypass, so UNUSEDSIGNAL is switched off around its declaration.
