# Verification

bamchanmux is signed off by `signoff run` at three corners (tt, ss_cold and ff_hot) on four configurations: signoff/bamchanmux.toml for the whole eight-channel circuit, signoff/bamchanmux16.toml for the sixteen-channel one, and signoff/tarray.toml and signoff/tarray16.toml for the two drawn arrays. `make test`, which `.ci/run` calls, runs the arrays' configurations after the unit tests of the scripts, and then the two whole circuits side by side. The rows and their figures are in the [README](../README.md#results), and the run times of CI are in the [design notes](design_notes.md#run-times).

## Planted faults

Each patch in tests/faults/ must make its row fail. In the CI run on commit ae1e548 (`signoff run` in `.ci/run` on a clean clone, 2026-12-26), signoff's fault check applied each patch in turn and caught it. The figures come from the same models as the row that caught the fault.

| Fault | Configuration | Patch | Caught by | Worst figure |
|---|---|---|---|---|
| miller_quarter | bamchanmux | each of the six Miller capacitor units at a quarter of its area | phase_margin | 11.8 deg at ff_hot, all three corners outside |
| input_beside_mx | bamchanmux | the input of channel 0 in the metal3 track beside mx | xtalk | -54.4 dB at ff_hot, all three corners outside |
| trim_outputs_crossed | bamchanmux | fp and fn crossed at the trim DAC's instance in the top | model_agreement | 10.0 mV at ff_hot, the transistors' search runs to a rail |
| decision_inverted | bamchanmux | the search clears the bit on trial where it should keep it | logic_bench | 2452 failed checks |
| bypass_swapped | bamchanmux | the gates of the bias-line bypass switches swapped, so they are open while the bias starts | bias_startup | 27.4 us at ss_cold, 23.4 us at best |
| standard_s2_short | bamchanmux16 | the standard class's S2 typed at L = 0.15 um in the table of switch sizes, the array typed out and drawn again | leak_shift | 133.95 uV at ff_hot and 1.98 V (58.0 uV at tt and 30.0 uV at ss_cold, inside the row) |

The decision_inverted count rose from 1924 in earlier runs, because the logic bench's channel walk now also checks out against each input (logic bench manual). The standard_s2_short fault fails the row at ff_hot only, where the short devices leak most, and the design notes give its figure at each corner and supply.

One more patch, tests/faults/cal_done_held_low.patch, writes cal_done low where it should rise. It is not a fault of the sign-off, because logic_tb fails on it as well (595 failed checks in Icarus on a patched copy of commit 06d87ed). A unit test applies it to a copy of the logic and runs the reset test alone in Icarus, which must count the missing cal_done as a failure ([Logic bench](logic_bench.md)).

## Checks outside CI

These targets run outside CI, and none of them counts towards the verdict.

- **Crossings.** `make crossings` runs every short bench once at nine crossings of process, supply, temperature and passives, and types out the tables into build/. Every row of the specification and every own row is met at all nine, with the extracted array and the other blocks as schematics (`make crossings` on commit 6b1398b, calibration and scan rerun on commit 972699a, 2026-12-25). The crossings and their tables are in [Crossings](crossings.md).
- **Headroom.** `make headroom` reads vds - vdsat of the buffer's first-stage devices at 0.1, 0.4 and 0.7 V and the poles of its three filtered bias lines, at the three CI corners and the nine crossings, on HEADROOM_CORES cores (4 by default), and types out build/headroom-table.md. It runs on the schematic, because signoff gives device operating points only there. It fails on a margin below 30 mV and on any value that is missing, unparsed or taken from a failed operating point. On the circuit of commit 972699a (2026-12-25, schematic) every first-stage device had at least 34.2 mV above its saturation voltage.
- **Scan on mismatch.** `make scan-mismatch` runs the scan on five fixed-seed mismatch draws at ss_cold and at ff_hot on 4 cores into build/scan-mismatch. On the mended buffer (its `signoff sim` line with -j 3 on commit 6bed6fa, 2026-12-25, schematic with the extracted array) the worst of the ten read 0.1265 mV at ff_hot against the scan's 0.67 mV, in 11 min 56 s on 3 cores.
- **Datasheet.** `make datasheet` runs the datasheet's sweeps on the extracted array (source resistance, crosstalk against frequency with the array's ground ideal and on 300 ohm and 3 kohm, settling and turn-on, calibration, against vref, capacitances, charge and droop, supply current, T channel against a single switch), the device area estimate, the model's output error over the input range, the buffer's noise with and without the source's, and its GBW, slew rate, open-loop gain and CMRR. It types out the tables into build/datasheet/tables.md and redraws the plots of the [datasheet](datasheet.md), which gives its own runs. It took 30 min 26 s on 3 cores on commit ec19501. It installs python3-matplotlib with apt-get when /usr/bin/python3 lacks it.
