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
| Scan error | eight channels from 10 kohm into 2 pF after calibration, settled output against each input, three corners | 0.018 | 0.091 | 0.091 | mV | extracted array, CI |
| Scan error, mismatch | the same, five fixed-seed mismatch draws at each of ss_cold and ff_hot | | | 0.125 | mV | extracted array, SM |
| Offset after calibration | 0.4 V common mode, 20 mismatch draws at each of three corners | | 0.092 | 0.146 | mV | extracted array; typ DS (nominal devices), max CI |
| Offset before trim | the same draws, code 32 | | 0.312 | 2.80 | mV | extracted array; typ DS (nominal devices), max CI |
| Trim window | codes 0 and 63 against code 32 at 0.4 V, nominal devices, three corners, the smaller side | 7.37 | 8.23 | | mV | extracted array, CI |
| Trim tracking | error left at 0.1 and 0.7 V by a 2.9 mV pair offset trimmed at 0.4 V, three corners | | 73.7 | 126.3 | uV | extracted array, CI |
| Offset drift after calibration | -40 to 105 C, 20 draws at tt | | | 3.90 | uV/C | extracted array, CI |
| Follower static error | 0.1 and 0.7 V against 0.4 V, 10 kohm, three corners | | 11.7 | 15.9 | uV | extracted array, CI |
| Follower error at the range ends | 0.05 and 0.75 V against 0.4 V, 10 kohm, three corners | | 16.1 | 18.9 | uV | extracted array, CI |
| Output noise | 10 Hz to 1 GHz, channel at 0.4 V on a noiseless 10 kohm, 2 pF, three corners | 41.5 | 50.0 | 61.2 | uV rms | extracted array, CI |
| Output noise, source included | the same with the 10 kohm source's noise, three corners | 46.5 | 56.7 | 70.3 | uV rms | extracted array, DS |
| Input-referred noise density | 100 kHz, source noiseless, three corners | 16.4 | 17.6 | 18.7 | nV/rtHz | extracted array, DS |
| Leakage shift | 0 to 10 kohm on the selected channel, seven off channels at the other end of the range, 105 C, 1.62 and 1.98 V, three corners | 1.36 | 1.76 | 2.38 | uV | extracted array, CI |
| Largest source resistance for 73 uV of leakage shift | 105 C, 1.62 and 1.98 V, tt, ss, ff, sf and fs | 248 | 415 | 624 | kohm | extracted array, DS |
| Series resistance, input to mx | worst of 0.1, 0.4 and 0.7 V, three corners | 3.29 | 4.08 | 11.2 | kohm | extracted array alone, CI |
| Settling to 70 uV | 0.6 V channel change from 10 kohm into 2 pF, three corners | 0.91 | 1.06 | 1.39 | us | extracted array, CI |
| Crosstalk at 10 MHz | off channel from 50 ohm, selected channel on 10 kohm at 0.1, 0.4 and 0.7 V, three corners | -154.7 | -153.7 | -150.3 | dB | extracted array, CI |
| Crosstalk, 1 kHz to 100 MHz | the same, tt and ff_hot | | | -147.3 | dB | extracted array, DS |
| Supply rejection at out | 100 kHz, three corners | 45.0 | 46.0 | 46.6 | dB | extracted array, CI |
| Phase margin | into 2 pF, at 0.1, 0.4 and 0.7 V and two sources, three corners | 60.7 | 65.1 | 69.0 | deg | extracted array, CI |
| Loop crossing (GBW) | follower into 2 pF at 0.4 V, three corners | 1.88 | 2.37 | 2.99 | MHz | schematic, DS |
| Slew rate | the slower edge, three corners | 0.71 | 1.12 | 1.63 | V/us | schematic, DS |
| Open-loop gain | 0.4 V, three corners | 97.9 | 101.7 | 103.2 | dB | schematic, DS |
| Common-mode rejection | offset at 0.1 against 0.7 V, three corners | 88.5 | 88.5 | 92.2 | dB | schematic, DS |
| Bias start-up | from the start of a 10 us supply ramp to the bias current within 1 %, three corners | 7.1 | 10.0 | 10.0 | us | schematic, CI |
| Calibration time | reset release to cal_done, 1 MHz clock, every draw at three corners | 68.3 | 68.3 | 68.3 | us | extracted array, CI |
| Supply current | average while scanning, tt | | 193.9 | | uA | extracted array, CI |
| Output error against the input | 0.1 to 0.7 V on channel 0 from 10 kohm, after calibration, nominal devices, three corners, typ at 0.4 V | -100.6 | -88.9 | 53.8 | uV | model, DS |
| Model against the transistors | settled output at every channel and at 0.1, 0.4 and 0.7 V, each side at its own trim code, three corners | | 0.0090 | 0.0151 | mV | model, and schematic with the extracted array, CI |

The runs are:
- CI: `signoff run signoff/bamchanmux.toml` and `signoff run signoff/tarray.toml` inside `.ci/run` on a clean clone of commit f01b717 on 2026-12-25 (the project's Results table gives every figure by corner).
- DS: `make datasheet` on commit 43ff3af on 2026-12-25, which runs tools/datasheet.py. Its runs took 24 min on 3 cores. The script stopped on the noise runs' folder names after the last run, and the tables and plots were drawn from the same runs with `tools/datasheet.py --draw` on commit f01b717 (design notes, datasheet sweeps). The figures are its tables in build/datasheet/tables.md. The buffer deck (datasheet/buffer.sp) holds the opamp, bias, trim DAC and calibration switch without the array.
- SM: `make scan-mismatch` on commit 43ff3af on 2026-12-25, the scan at ss_cold and ff_hot on five of signoff's fixed-seed mismatch draws each. The worst draw reads 0.1245 mV at ff_hot and 0.1234 mV at ss_cold.

The follower rows over 0.05 to 0.75 V, the trim rows and the noise row are the project's own rows, met at the three corners in CI and at the nine crossings (crossings record). The output noise without the source's share is the IP's figure and meets half an LSB of 12 bits on 0.6 V (70 uV). A 10 kohm source adds its own thermal noise through the follower, and at ff_hot the sum reaches 70.3 uV. All noise figures are .noise of the continuous-time follower, so they leave out the sampler's kT/C and any aliasing of the ADC.

## Noise

![Noise density at out](datasheet-noise.png)

Drawn by tools/datasheet.py from the DS run (extracted array). The noise deck (bench/noise.sp) holds the whole top in its follower state: channel 3 selected at 0.4 V on 10 kohm, the other inputs on their sources, 2 pF on out and trim code 32. It is ngspice's .noise of that continuous-time circuit from 10 Hz to 1 GHz, with the kit's noise models, and the integral runs over the same span. The solid curves leave the source's noise out (the noise row), the dashed ones include the 10 kohm source.

| Corner | At out, source noiseless (uV rms) | At out, 10 kohm source included (uV rms) | Input-referred at 100 kHz (nV/rtHz) |
|---|---|---|---|
| tt | 50.0 | 56.7 | 17.6 |
| ss_cold | 41.5 | 46.5 | 16.4 |
| ff_hot | 61.2 | 70.3 | 18.7 |

- Above 10 kHz the density is flat (16.4 to 18.7 nV/rtHz at 100 kHz over the corners) up to a rise just below the loop's crossing at 1.9 to 3.0 MHz, and it falls above the crossing. Flicker noise rises below 10 kHz, and the band from 10 Hz to 10 kHz holds 3.4 to 3.8 uV rms, under 1 % of the noise power (integrated from the DS spectra).
- At tt the five largest contributors at out are the output device xdrive (24.2 uV), the two halves of the input pair (14.5 uV each), the output current source (12.6 uV) and one fold sink's degeneration resistor (12.5 uV), from the noise row's own run (`signoff sim signoff/bamchanmux.toml noise --corner tt` on commit 0325b38, its post.log).
- ff_hot is the noisiest corner, because the loop is fastest there and the band is widest.

## Buffer

From the DS run, with the buffer deck (datasheet/buffer.sp): the opamp as a follower into 2 pF with its bias, the trim DAC at code 32 and the calibration switch, driven from an ideal source in place of the array, nominal devices.

| Corner | Loop crossing (MHz) | Slew rate, slower edge (V/us) | Open-loop gain at 0.4 V (dB) | CMRR over 0.1 to 0.7 V (dB) |
|---|---|---|---|---|
| tt | 2.37 | 1.12 | 101.7 | 88.5 |
| ss_cold | 1.88 | 0.71 | 103.2 | 92.2 |
| ff_hot | 2.99 | 1.63 | 97.9 | 88.9 |

- The loop is broken at the inverting input as in the stability bench, and the loop crossing, the buffer's GBW as a follower, is the first frequency where the loop gain falls below unity with 2 pF on out. The open-loop gain is the loop gain at 1 Hz.
- The slew rate is the steepest part of each edge of a 0.6 V step between 0.1 and 0.7 V with 1 ns edges. The rising and falling edges at tt are 1.14 and 1.12 V/us, at ss_cold 0.84 and 0.71 V/us, at ff_hot 1.63 and 2.26 V/us.
- The CMRR is 0.6 V over the change of the offset from 0.1 to 0.7 V (-346.2 to -368.8 uV at tt, -182.6 to -197.3 uV at ss_cold, -604.9 to -626.4 uV at ff_hot, nominal devices, code 32).

## Source resistance

The output moves when the selected channel's leakage currents flow through its source, and that shift is linear in the source resistance. The table gives the largest source resistance that keeps the shift within half an LSB of 12 bits on 0.6 V (73 uV). Each figure is the worse of the two ends of the input range: the selected channel at 0.1 V with the seven off channels at 0.7 V, and the reverse. The datasheet's leak deck steps the selected source from 1 mohm through 10 kohm to 100 Gohm in decades (operating points), and the crossing of 73 uV is interpolated on log scales. All runs are at gmin 1e-15 S, because ngspice's default of 1e-12 S across each junction adds more current than the devices leak below 85 C.

| Process | vdd (V) | 25 C | 85 C | 105 C |
|---|---|---|---|---|
| tt | 1.62 | 55.8 Mohm | 1.28 Mohm | 415 kohm |
| tt | 1.98 | 11.6 Mohm | 1.28 Mohm | 415 kohm |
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
| tt | 0.1 | -293.8 | -154.8 | -149.1 |
| tt | 0.4 | -293.2 | -154.2 | -148.9 |
| tt | 0.7 | -292.3 | -153.7 | -148.9 |
| ff_hot | 0.1 | -262.0 | -151.8 | -147.3 |
| ff_hot | 0.4 | -260.9 | -150.5 | -147.3 |
| ff_hot | 0.7 | -259.7 | -150.3 | -147.3 |

The worst point of the sweep is -147.3 dB at 100 MHz, at ff_hot at all three levels. The worst 10 MHz figures, -153.7 dB at tt and -150.3 dB at ff_hot, equal the CI run's. With the reworked buffer the curves at 100 MHz sit 18.0 to 19.9 dB lower than in the earlier run on commit 4f28f2f. Figures this far down could be rounding in the linear solver. On the buffer of that earlier run, the tt deck with the selected channel at 0.1 V and channel 0 as the aggressor was repeated in ngspice with the KLU solver in place of Sparse, and the two curves agreed within 1e-8 dB at every point. That check was not repeated on the present buffer.

## Settling

![Settling after a 0.6 V channel change](datasheet-settle.png)

Drawn by tools/datasheet.py from the DS run (extracted array), with the settling deck's own waveform. Channel 2 (0.1 V) hands over to channel 5 (0.7 V) at a clock edge and back 8 us later, both from 10 kohm into 2 pF. The error is taken against the mean of the last microsecond of each dwell, and the solid line is the 70 uV band.

| Corner | Rise (us) | Fall (us) |
|---|---|---|
| tt | 1.06 | 1.015 |
| ss_cold | 1.285 | 1.39 |
| ff_hot | 0.91 | 0.82 |

## Calibration

![Calibration sequence](datasheet-cal.png)

Drawn by tools/datasheet.py from the DS run at tt with nominal devices (extracted array). The trim code and the levels of cal and cal_done are read from the control logic's outputs just before each rising clock edge. The code stays at 32 while the bias settles, cal rises at cycle 16, and the search sets one bit every eight cycles from the most significant down. It ends at code 31, and cal_done rises at cycle 69, 68.3 us after reset release. The offset is 0.312 mV before trim and 0.092 mV after it.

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

Drawn by tools/datasheet.py from the DS run, with the real-number model. The model bench is run at each corner first, which sets the model's parameters from block runs of the transistors, and bench/model_tb.sv (with +sweep) then calibrates the model through the control logic and steps channel 0 from 0.1 to 0.7 V in 10 mV, 5 us a step, from 10 kohm with the other inputs at 0.4 V. The record is too long for the transistors. At 0.1, 0.4 and 0.7 V the model agrees with the transistors within 0.016 mV at every channel (model_agreement in CI).

| Corner | Code | Lowest (uV) | Highest (uV) |
|---|---|---|---|
| tt | 31 | -100.6 | -77.9 |
| ss_cold | 31 | 38.9 | 53.8 |
| ff_hot | 30 | -24.9 | -2.6 |

The error is the residual after trim (within half a trim step of 0.24 to 0.30 mV) plus the buffer's static error over the range and the leakage drop on the source. Nominal devices leave -88.9, +46.6 and -8.9 uV at 0.4 V at tt, ss_cold and ff_hot, so the curves sit apart by offsets that any mismatch draw moves within the same half step. Over the range each curve moves by 15 to 23 uV.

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
- The noise and buffer sweeps were run at tt, ss_cold and ff_hot with nominal devices and no mismatch draws. No transient noise and no noise of the calibration configuration were run.
- Every figure of this datasheet comes from runs made before the buffer's bias lines got their start-up bypass and its fold and load cascode were resized for headroom (design notes, buffer mended). The sign-off rows of the mended buffer are in the README, and the sweeps of `make datasheet` were not run again on it.
- No figure of this datasheet was run at the nine crossings of process, supply, temperature and passives. Those runs of the sign-off benches, the noise row among them, are recorded in the crossings record.
