# bamchanmux datasheet

bamchanmux is an eight-channel analog input multiplexer with a unity-gain buffer, made for the housekeeping ADC of an optical-transceiver chip. It is built in SKY130 on the 1.8 V devices. Each channel is a T switch (two series transmission gates with a grounded shunt between them), so an off channel reaches the shared node only across a grounded middle node. The buffer is a two-stage Miller op-amp with an lvt PMOS input pair folded into NMOS cascodes, and it drives the 2 pF sampler of the ADC. After reset the buffer trims its own offset with a six-bit current DAC, set by a successive-approximation search in the control logic with the op-amp used as a comparator. The switch array is drawn in Magic and covers 3716.6 um2.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in7 | analog input | channel inputs |
| vref | analog input | 0.4 V calibration reference |
| out | analog output | buffer output into the ADC sampler |
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| sel0 to sel2, en | input | channel address and enable, taken on every rising clock edge once calibration is done |
| cal_done | output | high once the trim code is set and the buffer follows the selected channel |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Input range | 0.1 | | 0.7 | V |
| Source resistance of the selected channel | | | 10 | kohm |
| Load on out | | 2 | | pF |
| vref | | 0.4 | | V |
| Clock | | 1 | | MHz |

## Electrical characteristics

Min and max are the extremes over the corners that the conditions name, and typ is the tt figure. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Every figure other than the model's comes from ngspice with the kit's device models. "Extracted array" means that tarray is its Magic extraction (capacitance only) and the other blocks of the bench are their schematics, with junction areas on every device. The last column names the run, listed under the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist, run |
|---|---|---|---|---|---|---|
| Scan error | eight channels from 10 kohm into 2 pF after calibration, settled output against each input, three corners | 0.070 | 0.078 | 0.135 | mV | extracted array, CI |
| Offset after calibration | 0.4 V common mode, 20 mismatch draws at each of three corners | | 0.075 | 0.173 | mV | extracted array; typ DS (nominal devices), max CI |
| Offset before trim | the same draws, code 32 | | 0.146 | 3.35 | mV | extracted array; typ DS (nominal devices), max CI |
| Offset drift after calibration | -40 to 105 C, 20 draws at tt | | | 8.47 | uV/C | extracted array, CI |
| Follower static error | 0.1 and 0.7 V against 0.4 V, 10 kohm, three corners | | 11.5 | 68.7 | uV | extracted array, CI |
| Leakage shift | 0 to 10 kohm on the selected channel, seven off channels at the other end of the range, 105 C, 1.62 and 1.98 V, three corners | 1.36 | 1.76 | 2.38 | uV | extracted array, CI |
| Largest source resistance for 73 uV of leakage shift | 105 C, 1.62 and 1.98 V, tt, ss, ff, sf and fs | 248 | 415 | 624 | kohm | extracted array, DS |
| Series resistance, input to mx | worst of 0.1, 0.4 and 0.7 V, three corners | 3.29 | 4.08 | 11.2 | kohm | extracted array alone, CI |
| Settling to 70 uV | 0.6 V channel change from 10 kohm into 2 pF, three corners | 0.395 | 0.53 | 0.865 | us | extracted array, CI |
| Crosstalk at 10 MHz | off channel from 50 ohm, selected channel on 10 kohm at 0.1, 0.4 and 0.7 V, three corners | -149.6 | -149.6 | -146.1 | dB | extracted array, CI |
| Crosstalk, 1 kHz to 100 MHz | the same, tt and ff_hot | | | -128.5 | dB | extracted array, DS |
| Supply rejection at out | 100 kHz, three corners | 51.0 | 54.6 | 56.7 | dB | extracted array, CI |
| Phase margin | into 2 pF, at 0.1, 0.4 and 0.7 V and two sources, three corners | 67.3 | 71.9 | 76.6 | deg | extracted array, CI |
| Bias start-up | from the start of a 10 us supply ramp to the bias current within 1 %, three corners | 7.0 | 10.0 | 10.0 | us | schematic, CI |
| Calibration time | reset release to cal_done, 1 MHz clock, every draw at three corners | 68.3 | 68.3 | 68.3 | us | extracted array, CI |
| Supply current | average while scanning, tt | | 106.5 | | uA | extracted array, CI |
| Output error against the input | 0.1 to 0.7 V on channel 0 from 10 kohm, after calibration, nominal devices, three corners | -91.7 | 89.6 | 139.6 | uV | model, DS |
| Model against the transistors | settled output at every channel and at 0.1, 0.4 and 0.7 V, each side at its own trim code, three corners | | 0.0115 | 0.0264 | mV | model, and schematic with the extracted array, CI |

The runs are:
- CI: `signoff run signoff/bamchanmux.toml` and `signoff run signoff/tarray.toml` inside `.ci/run` on a clean clone of commit 88adbb7 (the project's Results table gives every figure by corner). The CI run on commit 235dedf, before the model was added, printed the same analog figures.
- DS: `make datasheet` on commit 4f28f2f on 2026-12-25, which runs tools/datasheet.py. The figures are its tables in build/datasheet/tables.md. An earlier run on commit f27c4f6, before the model's sweep was added, drew the same PNGs byte for byte.

Outside the input range the buffer's error grows. At 0.05 V and ff_hot it is 237 uV against 0.4 V, and the project's own row of 70 uV at 0.05 and 0.75 V is missed there and at five crossings. The follower static error at ff_hot (68.7 uV) misses its own 50 uV target, and the offset drift misses the specification's stretch limit of 5 uV/C. No noise figure is given, because ngspice has no periodic noise analysis and none was estimated.

## Source resistance

The output moves when the selected channel's leakage currents flow through its source, and that shift is linear in the source resistance. The table gives the largest source resistance that keeps the shift within half an LSB of 12 bits on 0.6 V (73 uV). Each figure is the worse of the two ends of the input range: the selected channel at 0.1 V with the seven off channels at 0.7 V, and the reverse. The datasheet's leak deck steps the selected source from 1 mohm through 10 kohm to 100 Gohm in decades (operating points), and the crossing of 73 uV is interpolated on log scales. All runs are at gmin 1e-15 S, because ngspice's default of 1e-12 S across each junction adds more current than the devices leak below 85 C.

| Process | vdd (V) | 25 C | 85 C | 105 C |
|---|---|---|---|---|
| tt | 1.62 | 55.8 Mohm | 1.28 Mohm | 415 kohm |
| tt | 1.98 | 11.6 Mohm | 1.29 Mohm | 415 kohm |
| ss | 1.62 | 93.4 Mohm | 1.8 Mohm | 539 kohm |
| ss | 1.98 | 10.8 Mohm | 1.81 Mohm | 539 kohm |
| ff | 1.62 | 33.2 Mohm | 886 kohm | 308 kohm |
| ff | 1.98 | 13.1 Mohm | 886 kohm | 307 kohm |
| sf | 1.62 | 23.1 Mohm | 683 kohm | 248 kohm |
| sf | 1.98 | 15.5 Mohm | 683 kohm | 248 kohm |
| fs | 1.62 | 133 Mohm | 2.21 Mohm | 623 kohm |
| fs | 1.98 | 10.6 Mohm | 2.22 Mohm | 624 kohm |

![Rmax against temperature](datasheet-rmax.png)

Drawn by tools/datasheet.py from the DS run (extracted array). The dotted line is the specification's 10 kohm source.

- At 85 and 105 C the 0.7 V end sets the figure and the supply hardly matters. From 85 to 105 C the figure falls 2.8 to 3.6 times, so the leakage doubles about every 11 to 14 K.
- At 25 C and 1.98 V the 0.1 V end sets the figure, with a current that pushes the output up and grows with the supply. The 25 C figures at 1.98 V are 10.6 to 15.5 Mohm, where those at 1.62 V (set by the 0.7 V end) are 23.1 to 133 Mohm.
- In this kit's parameter files the section named sf has the faster NMOS and the slower PMOS. ss and ff carry high and low resistors and capacitors, sf and fs typical ones.
- The 10 kohm source of the specification is at least 24 times inside the figure at every corner.

gmin was checked once. The 25 C runs (all five processes, both supplies) were repeated at gmin 1e-16 S, and every figure agrees within 0.41 % with the one at 1e-15 S. A single run at ngspice's default of 1e-12 S (tt, 25 C, 1.62 V, `signoff sim datasheet/bamchanmux.toml rsource --corner tt --at temp=25 --at vdd=1.62 --at leak_gmin=1e-15,1e-12` on the tree of commit 5f1bd08) gives 4.47 Mohm where 1e-15 S gives 55.8 Mohm, because the 0.1 V end then reads +16.3 pA in place of -0.58 pA.

## Crosstalk

![Crosstalk against frequency](datasheet-xtalk.png)

Drawn by tools/datasheet.py from the DS run (extracted array). Each curve is the highest of the seven off channels at each frequency, each driven in turn from 50 ohm with the others at 0.4 V on 10 kohm. The seven agree within 0.001 dB at every point. The solid line is the specification's -80 dB.

| Corner | Selected at (V) | 1 kHz (dB) | 10 MHz (dB) | 100 MHz (dB) |
|---|---|---|---|---|
| tt | 0.1 | -284.8 | -151.1 | -129.8 |
| tt | 0.4 | -284.2 | -150.5 | -129.4 |
| tt | 0.7 | -283.4 | -149.6 | -129.0 |
| ff_hot | 0.1 | -262.1 | -148.3 | -129.3 |
| ff_hot | 0.4 | -261.0 | -146.5 | -128.7 |
| ff_hot | 0.7 | -259.8 | -146.1 | -128.5 |

The worst point of the sweep is -128.5 dB at 100 MHz, at ff_hot with the selected channel at 0.7 V. The 10 MHz figures equal the CI run's. Figures this far down could be rounding in the linear solver, so we repeated the tt deck with the selected channel at 0.1 V and channel 0 as the aggressor by hand in ngspice with the KLU solver in place of Sparse. The two curves agree within 1e-8 dB at every point.

## Settling

![Settling after a 0.6 V channel change](datasheet-settle.png)

Drawn by tools/datasheet.py from the DS run (extracted array), with the settling deck's own waveform. Channel 2 (0.1 V) hands over to channel 5 (0.7 V) at a clock edge and back 8 us later, both from 10 kohm into 2 pF. The error is taken against the mean of the last microsecond of each dwell, and the solid line is the 70 uV band.

| Corner | Rise (us) | Fall (us) |
|---|---|---|
| tt | 0.53 | 0.51 |
| ss_cold | 0.865 | 0.78 |
| ff_hot | 0.395 | 0.385 |

## Calibration

![Calibration sequence](datasheet-cal.png)

Drawn by tools/datasheet.py from the DS run at tt with nominal devices (extracted array). The trim code and the levels of cal and cal_done are read from the control logic's outputs just before each rising clock edge. The code stays at 32 while the bias settles, cal rises at cycle 16, and the search sets one bit every eight cycles from the most significant down. It ends at code 31, and cal_done rises at cycle 69, 68.3 us after reset release. The offset is 0.146 mV before trim and 0.075 mV after it.

| Cycle | Code | cal | cal_done |
|---|---|---|---|
| 1 | 32 | 0 | 0 |
| 16 | 32 | 1 | 0 |
| 25 | 16 | 1 | 0 |
| 33 | 24 | 1 | 0 |
| 41 | 28 | 1 | 0 |
| 49 | 30 | 1 | 0 |
| 57 | 31 | 1 | 0 |
| 65 | 31 | 0 | 0 |
| 69 | 31 | 0 | 1 |

## Output error over the input range

![Output error of the model over the input range](datasheet-model.png)

Drawn by tools/datasheet.py from the DS run, with the real-number model. The model bench is run at each corner first, which sets the model's parameters from block runs of the transistors, and bench/model_tb.sv (with +sweep) then calibrates the model through the control logic and steps channel 0 from 0.1 to 0.7 V in 10 mV, 5 us a step, from 10 kohm with the other inputs at 0.4 V. The record is too long for the transistors. At 0.1, 0.4 and 0.7 V the model agrees with the transistors within 0.026 mV at every channel (model_agreement).

| Corner | Code | Lowest (uV) | Highest (uV) |
|---|---|---|---|
| tt | 31 | 70.5 | 89.6 |
| ss_cold | 34 | -91.7 | -14.3 |
| ff_hot | 29 | 69.5 | 139.6 |

The error is the residual after trim (within half a trim step of 0.22 to 0.26 mV) plus the buffer's static error over the range and the leakage drop on the source. Nominal devices leave +78, -62 and +138 uV at 0.4 V, so the curves sit apart by offsets that any mismatch draw moves within the same half step.

## T channel against a single switch

![T channel against a single series switch](datasheet-topology.png)

Drawn by tools/datasheet.py from the DS run. The extracted array, with channel 3 selected by its own drivers, sits in one deck beside an array of single series switches. Each single switch is S1's transmission gate (NMOS W=3, PMOS W=1, L=0.5) with its gates at the rails, from a schematic in the deck. Both are read at tt and 1.8 V with the same stiff source on the selected channel, seven off channels on 10 kohm at the other end of the range, and gmin 1e-15 S. The current in the selected source, times 10 kohm, gives the shift, and each curve is the worse of the two ends. Neither array carries the buffer or the calibration switch.

| Temperature (C) | T channel (uV) | Single switch (uV) |
|---|---|---|
| -30 | 0.0194 | 0.0195 |
| 0 | 0.0180 | 0.0195 |
| 25 | 0.0130 | 0.0197 |
| 50 | 0.0706 | 0.0190 |
| 85 | 0.568 | 0.107 |
| 105 | 1.75 | 0.518 |
| 125 | 5.36 | 2.22 |

The two cross at 30.7 C. Below that the T channel leaks less (1.5 times less at 25 C), and above it the selected channel's middle node makes it the worse, by 3.4 times at 105 C. From -30 to 0 C both read 1.8 to 1.95 pA at the 0.1 V end, a current that barely moves with temperature and is nearly the same in both arrays. Above that the T channel's own leakage, of the other sign, first cancels part of it (the dip near 20 C) and then takes over. At 105 C the T channel alone gives 1.75 uV, close to the 1.76 uV of the whole circuit at tt in CI, so the array makes nearly all of the leakage shift. The sweep stops at -30 C, because the extracted array loses its operating point at gmin 1e-15 S below that. The T channel's value lies in its isolation at high frequency, which this DC sweep does not show.

## Not run

- The source resistance was swept at 25, 85 and 105 C only, with nominal devices and no mismatch draws.
- The crosstalk curve was run at tt and ff_hot, the settling waveform at tt, ss_cold and ff_hot, and the calibration sequence at tt with nominal devices.
- The comparison of the T channel with a single switch was run at tt and 1.8 V alone, from -30 to 125 C. The single-switch array is not drawn.
- No figure of this datasheet was run at the nine crossings of process, supply, temperature and passives. Those runs of the sign-off benches are recorded in the crossings record.
