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
| vref | 0.38 | 0.4 | 0.42 | V |
| Clock | | 1 | | MHz |

## Electrical characteristics

Min and max are the extremes over the corners that the conditions name, and typ is the tt figure. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Every figure other than the model's comes from ngspice with the kit's device models. "Extracted array" means that tarray is its Magic extraction (capacitance only) and the other blocks of the bench are their schematics, with junction areas on every device. The last column names the run, listed under the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist, run |
|---|---|---|---|---|---|---|
| Scan error | eight channels from 10 kohm into 2 pF after calibration, settled output against each input, three corners | 0.044 | 0.056 | 0.143 | mV | extracted array, CI |
| Scan error, mismatch | the same, five fixed-seed mismatch draws at each of ss_cold and ff_hot | | | 0.126 | mV | extracted array, SM |
| Offset after calibration | 0.4 V common mode, 20 mismatch draws at each of three corners | | 0.0565 | 0.183 | mV | extracted array; typ DS (nominal devices), max CI |
| Offset before trim | the same draws, code 32 | | 0.321 | 2.66 | mV | extracted array; typ DS (nominal devices), max CI |
| Trim window | codes 0 and 63 against code 32 at 0.4 V, nominal devices, three corners, the smaller side | 7.36 | 8.26 | | mV | extracted array, CI |
| Trim tracking | error left at 0.1 and 0.7 V by a 2.9 mV pair offset trimmed at 0.4 V, three corners | | 73.8 | 126.5 | uV | extracted array, CI |
| Offset drift after calibration | -40 to 105 C, 20 draws at tt | | | 3.47 | uV/C | extracted array, CI |
| Follower static error | 0.1 and 0.7 V against 0.4 V, 10 kohm, three corners | | 9.72 | 10.8 | uV | extracted array, CI |
| Follower error at the range ends | 0.05 and 0.75 V against 0.4 V, 10 kohm, three corners | | 11.9 | 12.9 | uV | extracted array, CI |
| Output noise | 10 Hz to 1 GHz, channel at 0.4 V on a noiseless 10 kohm, 2 pF, three corners | 41.6 | 51.4 | 64.0 | uV rms | extracted array, CI |
| Output noise, source included | the same with the 10 kohm source's noise, three corners | 46.7 | 58.3 | 73.4 | uV rms | extracted array, DS |
| Input-referred noise density | 100 kHz, source noiseless, three corners | 17.2 | 18.5 | 19.4 | nV/rtHz | extracted array, DS |
| Leakage shift | 0 to 10 kohm on the selected channel, seven off channels at the other end of the range, 105 C, 1.62 and 1.98 V, three corners | 1.36 | 1.76 | 2.38 | uV | extracted array, CI |
| Largest source resistance for 73 uV of leakage shift | 105 C, 1.62 and 1.98 V, tt, ss, ff, sf and fs | 248 | 415 | 624 | kohm | extracted array, DS |
| Series resistance, input to mx | worst of 0.1, 0.4 and 0.7 V, three corners | 3.29 | 4.08 | 11.2 | kohm | extracted array alone, RON |
| Input capacitance, off channel | pin to ground at 100 kHz, pin at 0.1 to 0.7 V, channel 3 selected, three corners | 3.91 | 4.28 | 4.75 | fF | extracted array, DS |
| Input capacitance, selected channel | pin to ground at 100 kHz in follower operation, the same levels, three corners | 727 | 809 | 935 | fF | extracted array, DS |
| Capacitance on mx | mx to ground at 100 kHz in follower operation with every channel off, the same levels, three corners | 688 | 771 | 901 | fF | extracted array, DS |
| Fall of mx when a channel opens | en taken low with the channel at 0.1 to 0.7 V on 10 kohm, mx left open, read 0.3 us after the edge, three corners | 2.97 | 17.0 | 38.0 | mV | extracted array, DS |
| Charge a channel takes from mx when it opens | the same with mx held at the channel's level | 2.80 | 13.1 | 24.9 | fC | extracted array, DS |
| Droop of mx with every channel off | 0.3 to 1.3 us after the channel opens, the same levels, three corners, positive upward | -0.303 | 0.0106 | 0.0131 | mV/us | extracted array, DS |
| Latency from sel to out | clock edge that takes sel to out within 70 uV of its final value, 0.6 V channel change from 10 kohm into 2 pF, three corners | 0.85 | 1.00 | 1.30 | us | extracted array, CI |
| Crosstalk at 10 MHz | off channel from 50 ohm, selected channel on 10 kohm at 0.1, 0.4 and 0.7 V, ideal ground, three corners | | below -151 | below -148 | dB | extracted array, CI |
| Crosstalk, array ground on 3 kohm | the same, the array's vss and substrate on 3 kohm to ground, peak over 10 kHz to 100 MHz, three corners | | -102.6 | -100.0 | dB | extracted array, DS |
| Supply rejection at out | 100 kHz, channel at 0.4 V on 10 kohm, three corners; lower toward 0.7 V | 45.8 | 46.5 | 47.0 | dB | extracted array, CI |
| Phase margin | into 2 pF, at 0.1, 0.4 and 0.7 V and two sources, three corners | 60.6 | 66.5 | 70.4 | deg | extracted array, CI |
| Loop crossing (GBW) | follower into 2 pF at 0.4 V, three corners | 2.00 | 2.51 | 3.35 | MHz | schematic, DS |
| Slew rate | the slower edge, three corners | 0.767 | 1.20 | 1.70 | V/us | schematic, DS |
| Open-loop gain | 0.4 V, three corners | 102.3 | 105.1 | 105.2 | dB | schematic, DS |
| Common-mode rejection | offset at 0.1 against 0.7 V, three corners | 90.4 | 90.4 | 96.7 | dB | schematic, DS |
| Bias start-up | from the start of a 10 us supply ramp to every bias current and filtered line within 1 %, three corners | 12.3 | 12.7 | 14.2 | us | schematic, CI |
| Calibration time | rising clock edges from the release of rst_n to the one that raises cal_done | | 69 | | cycles | RTL |
| vref current, follower operation | SP and SN open, 0.4 V, nominal devices, three corners, magnitude | | 3.06 | 3.06 | pA | extracted array, DS |
| vref current, calibration | mean over the search, magnitude, three corners | | 0.833 | 485 | nA | extracted array, DS |
| Offset and scan error against vref | vref at 0.38 and 0.42 V against 0.4 V, nominal devices, three corners, largest change | | | 0.05 | uV | extracted array, DS |
| Supply current, follower | channel at 0.1 or 0.7 V on 10 kohm, the higher of the two, three corners | 149.1 | 200.3 | 274.5 | uA | extracted array, DS |
| Supply current, scanning | average over the sixteen dwells of the scan, three corners | 144.1 | 195.3 | 269.7 | uA | extracted array, DS |
| Output error against the input | 0.1 to 0.7 V on channel 0 from 10 kohm, after calibration, nominal devices, three corners, typ at 0.4 V | -62.8 | -53.1 | 141.0 | uV | model, DS |
| Turn-on time | on line of the closing channel to 1 uA in its source, through the top's interface buffer, three corners | 14.8 | 19.1 | 28.7 | ns | extracted array, MB |
| Turn-off time | on line of the opening channel to half of its charge injected into mx, three corners | 0.49 | 0.63 | 0.93 | ns | extracted array, MB |
| Dead time between channels | shortest time from one channel opening to the next closing, in the model on the two times above, three corners | 14.3 | 18.4 | 27.8 | ns | model, MB |
| Model against the transistors | settled output at every channel at 0.1, 0.4 and 0.7 V and at channels 0 and 7 at 0.25 and 0.55 V, each side at its own trim code, three corners | | 0.0090 | 0.0150 | mV | model, and schematic with the extracted array, MB |
| Model leakage against the transistors | selected channel's leakage at 95 C, between the characterised 85 and 105 C, at 0.1, 0.4 and 0.7 V, three corners | | 0.75 | 1.46 | % | model, and schematic with the extracted array, MB |

The runs are:
- CI: `signoff run signoff/bamchanmux.toml` and `signoff run signoff/tarray.toml` inside `.ci/run` on a clean clone of commit 06d87ed on 2026-12-25 (the project's Results table gives every figure by corner).
- RON: `signoff sim signoff/tarray.toml ron --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 505d74a on 2026-12-25 (3 s).
- DS: `make datasheet` on commit ec19501 on 2026-12-25, 30 min 26 s on 3 cores and 4536 s of CPU, with the tables and plots drawn by `tools/datasheet.py --draw` on commit 6bed6fa, because the noise reader stopped after the last run.
- SM: the scan of `make scan-mismatch` at ss_cold and ff_hot on five of signoff's fixed-seed draws each, run as its `signoff sim` line with -j 3 on commit 6bed6fa on 2026-12-25 (11 min 56 s, 2073 s of CPU). The worst draws read 0.1265 mV at ff_hot and 0.1240 mV at ss_cold, and the nominal devices 0.1434 and 0.0438 mV.
- MB: the model bench, `signoff sim signoff/bamchanmux.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 36589bb on 2026-12-25, with the blocks as schematics and the extracted array; the model manual gives its figures by corner.
- RTL: cal_done rises on the 69th rising edge after reset is released (rtl/bamchanmux_ctrl.sv). The CI benches release rst_n 0.3 us before an edge and read 68.3 us.

The buffer gained a clamp on each fold node after these runs (design notes, settling of the high class). It draws a few nA in follower operation and acts only in a large step, so the DC and small-signal figures above stand, but the slew rate and the settling figures of the DS and MB runs are those of the buffer without it. In `signoff sim` on the tree of commit f0d3151 the settle row reads 0.825, 1.095 and 0.65 us at tt, ss_cold and ff_hot, against 1.00, 1.30 and 0.85 us before, and `make model-corners` on that tree types out a slew rate of 1.22, 0.88 and 1.75 V/us for the model.

The follower rows over 0.05 to 0.75 V, the trim rows and the noise row are the project's own rows, met at the three corners in CI and at the nine crossings (crossings record). The output noise without the source's share is the IP's figure and meets half an LSB of 12 bits on 0.6 V (70 uV). A 10 kohm source adds its own thermal noise through the follower, and at ff_hot the sum reaches 73.4 uV. All noise figures are .noise of the continuous-time follower, so they leave out the sampler's kT/C and any aliasing of the ADC.

## Power-up and reference

vdd, vref and clk must be up and steady before rst_n is released. From reset, SP holds mx at vref and ctrl holds bypass high, which shorts the buffer's three bias line filters. On release ctrl counts 16 cycles, then raises cal and opens the bypass, and the search runs against vref. The bias start-up row reads every bias current and filtered line within 1 % 12.7, 14.2 and 12.3 us after the start of a 10 us supply ramp at tt, ss_cold and ff_hot, with rst_n released at the end of the ramp (CI). With a 1 MHz clock that leaves more than 10 us before cal rises. A calibration with a 10 us ramp and rst_n released at its end was run at ss_cold on two mismatch draws (design notes, buffer mended). It gave 0.057431 and 0.056343 mV of offset after calibration, against 0.057431 and 0.056341 mV with the benches' 2 us ramp and release at 3.2 us, so the slow ramp cost nothing. That run was made on commit bb2ff8d, before the output replica of eq was changed, and was not repeated on the present buffer. A release before the supply is steady was not run.

vref sees SP and SN and the plate of the compensation capacitor that is held at vref during calibration. The table gives what the pin draws in the vref deck (datasheet/vref.sp), with vref from 0.4 V through 1 kohm and 10 pF as in the other benches and nominal devices. Positive charge flows into the pin.

| Corner | Supply ramp to the edge that raises cal (fC) | Cycle in which cal rises (fC) | Largest search cycle (fC) | Mean in the search (nA) | Follower operation (pA) |
|---|---|---|---|---|---|
| tt | -2042 | 38.1 | 64.5 (cycle 25) | -0.833 | -3.06 |
| ss_cold | -2786 | 59.7 | 61.9 (cycle 25) | 0.037 | -2.46 |
| ff_hot | -884 | 27.5 | -1033 (cycle 27) | -485 | 1.50 |

- Between power-up and the edge that raises cal the pin gives up 0.9 to 2.8 pC in all, and at tt the charge is still from 4.5 us on.
- When cal rises, SN closes onto the inverting input and the capacitor's plate moves to vref, and the pin draws 28 to 60 fC in that cycle.
- At ff_hot the pin delivers a mean of 485 nA during the search, and up to 1.03 pC in one cycle, while out sits at a rail as a comparator. At tt it is below 1 nA. The current most likely is the leakage of the open lvt switch between out and the held plate at 105 C, which was not checked device by device. A source of 1 kohm then moves vref by about 0.5 mV during the search, which both inputs see alike.
- In follower operation SP and SN are open, and the pin draws a few pA.

The tolerance of vref was run as a calibration with vref at 0.38, 0.40 and 0.42 V (0.4 V and 5 %) at each corner, followed by 4 us dwells on channels at 0.4, 0.1 and 0.7 V from 10 kohm. Both inputs sit on vref during the search, so vref sets only the common mode at which the offset is trimmed.

| Corner | Offset after calibration at 0.38, 0.40, 0.42 V (mV) | Worst settled error at 0.1, 0.4 and 0.7 V, same order (mV) |
|---|---|---|
| tt | 0.021005, 0.020961, 0.020916 | 0.056169, 0.056204, 0.056241 |
| ss_cold | 0.086667, 0.086630, 0.086593 | 0.043744, 0.043741, 0.043740 |
| ff_hot | 0.24368, 0.24363, 0.24359 | 0.14344, 0.14343, 0.14343 |

Over the 40 mV the offset moves by at most 0.09 uV and the error by 0.072 uV, far below a trim step of 0.24 to 0.30 mV, so each corner ends on the same code. A draw whose offset sits near a code boundary could end one code apart at another vref level. The run had nominal devices only, so that case was not run.

## Channel selection and latency

sel and en are taken on every rising clock edge from the 66th after the release of rst_n, when the first channel closes, and cal_done rises on the 69th. A channel change then takes one edge, the turn-on of the array and the buffer's settling. The settling deck (bench/settle.sp, and datasheet/settle.sp for the waveform) measures from the rising clock edge that takes the new channel. It has no control logic, so it moves the on lines 3 ns after that edge with 0.5 ns edges, through the interface buffers of the top. The flow constrains the logic's outputs to settle within 20 ns of the edge ([Control logic layout](flow.md)), so the logic may add up to 17 ns to the figures below.

| Corner | Edge to mx a tenth of the way, rise and fall (ns) | Edge to out within 70 uV, rise (us) | Fall (us) |
|---|---|---|---|
| tt | 23.8, 24.3 | 1.00 | 0.955 |
| ss_cold | 33.8, 34.5 | 1.225 | 1.30 |
| ff_hot | 19.2, 19.5 | 0.85 | 0.755 |

The first column holds the 3 ns of the bench's register, the array's dead time (a new channel's series gates close only once its shunt has opened, through a long-channel delay) and the first part of mx's step. The rest, nearly all of the latency, is the buffer's slewing and settling into 2 pF. Figures are from the DS run and equal CI's settle row. Between channels mx is left to itself for the dead time, and each opening channel pulls mx down by the charge in the table below.

## Capacitance and charge

The capacitance deck (datasheet/capacitance.sp) drives one node from an ideal source in an AC run of the whole top in follower operation and takes the imaginary part of the current. The figures are the range over 0.1, 0.4 and 0.7 V on the driven node.

| Corner | Off pin (fF) | Selected pin, 100 kHz (fF) | Selected pin, 10 MHz (fF) | mx, every channel off, 100 kHz (fF) | mx, 10 MHz (fF) |
|---|---|---|---|---|---|
| tt | 4.14 to 4.53 | 774 to 854 | 864 to 901 | 734 to 818 | 830 to 917 |
| ss_cold | 4.33 to 4.75 | 829 to 935 | 651 to 915 | 789 to 901 | 843 to 956 |
| ff_hot | 3.91 to 4.28 | 727 to 788 | 890 to 934 | 688 to 752 | 856 to 929 |

- An off pin sees its S1 junction and wiring, about 4 fF, flat over frequency.
- A selected pin sees its own channel and everything on mx, and mx is mostly the buffer's input (the array's own wiring on mx is 48.2 fF, design notes, switch array layout). The input pair's gate-to-well capacitance (the well is on vdd) is not bootstrapped, and the part that the loop does bootstrap returns above the loop crossing, so the figure rises by 10 to 25 % at 10 MHz. At ss_cold and 0.7 V the series resistance of the channel hides part of it at 10 MHz.
- A source of 10 kohm and the selected pin's 0.8 pF form a pole near 20 MHz.

The charge deck (datasheet/inject.sp) takes en low with channel 3 at 0.1, 0.4 or 0.7 V on 10 kohm, so every channel is off. With mx open it reads the step on mx 0.3 us after the edge and the droop over the next microsecond. With an ideal source holding mx at the channel's level it integrates the source's current from 20 ns before the edge to 300 ns after it.

| Corner | Level (V) | Step on mx (mV) | Charge (fC) | Droop (mV/us) |
|---|---|---|---|---|
| tt | 0.1 | -28.86 | -21.53 | 0.0131 |
| tt | 0.4 | -16.98 | -13.14 | 0.0106 |
| tt | 0.7 | -7.35 | -5.73 | 0.0027 |
| ss_cold | 0.1 | -20.89 | -17.06 | 0.0094 |
| ss_cold | 0.4 | -10.33 | -8.93 | 0.0072 |
| ss_cold | 0.7 | -2.97 | -2.80 | 0.0014 |
| ff_hot | 0.1 | -38.02 | -24.94 | -0.2610 |
| ff_hot | 0.4 | -24.78 | -16.70 | -0.2955 |
| ff_hot | 0.7 | -13.48 | -9.16 | -0.3032 |

- The opening channel takes negative charge from mx, most at the bottom of the range, where the NMOS of S2 carries the signal. About nine tenths of the step comes within a few ns, and the rest within 0.2 us while out follows mx.
- With every channel off mx barely moves at tt and ss_cold. At ff_hot leakage pulls it down by about 0.3 mV/us, so an ADC must not sample out with en low.

## Supply current

From the DS run. The follower figures are the mean supply current over the last microsecond of an 8 us dwell in the settling deck, with the channel at 0.7 or 0.1 V. The scanning figures are the scan deck's (bench/scan.sp), run again at each corner under a bench name that no row reads, because the specification's supply row reads tt alone. Neither includes the control logic, which runs in Icarus.

| Corner | Follower at 0.7 V (uA) | Follower at 0.1 V (uA) | Scanning (uA) |
|---|---|---|---|
| tt | 190.0 | 200.3 | 195.3 |
| ss_cold | 138.7 | 149.1 | 144.1 |
| ff_hot | 264.1 | 274.5 | 269.7 |

The tt scan reads 195.3 uA, as in CI, and the scans' errors (0.0565, 0.0438 and 0.1434 mV) equal CI's function rows.

## Area

Only the switch array is drawn. Its box is read from build/layout/tarray.gds with KLayout, and the other blocks are an estimate by tools/block_area.py, which sums W times L of every transistor, MIM capacitor and poly resistor in their netlists. The estimate is device area alone and not a drawn area: it leaves out spacing, wells, guard rings, contacts and wiring. For the array the same sum gives 190.7 um2 against its drawn 3716.6 um2, so small devices take many times their own area once drawn. The MIM units are large and set most of the buffer's figure.

| Block | Gates (um2) | MIM (um2) | Poly resistors (um2) | Total (um2) | Kind |
|---|---|---|---|---|---|
| tarray | | | | 3716.6 (139.20 by 26.70 um) | drawn box |
| opamp | 5648.4 | 14400.0 | 886.3 | 20934.7 | device estimate |
| trimdac | 3890.4 | 1024.0 | 58.0 | 4972.3 | device estimate |
| bias | 614.7 | 0.0 | 58.0 | 672.6 | device estimate |
| calsw | 10.6 | 0.0 | 0.0 | 10.6 | device estimate |
| control logic | | | | 2238.4 cells on a 67.96 by 67.96 um die | the flow's placed cells |

The array's box and the device estimates come from the DS run (tools/datasheet.py runs tools/block_area.py under $PYTHON_EXE). The control logic's figure is the flow's, from [Control logic layout](flow.md), and was not run again here. The estimates add up to 26590 um2 for the four analog blocks.

## Noise

![Noise density at out](datasheet-noise.png)

Drawn by tools/datasheet.py from the DS run (extracted array). The noise deck (bench/noise.sp) holds the whole top in its follower state: channel 3 selected at 0.4 V on 10 kohm, the other inputs on their sources, 2 pF on out and trim code 32. It is ngspice's .noise of that continuous-time circuit from 10 Hz to 1 GHz, with the kit's noise models, and the integral runs over the same span. The solid curves leave the source's noise out (the noise row), the dashed ones include the 10 kohm source.

| Corner | At out, source noiseless (uV rms) | At out, 10 kohm source included (uV rms) | Input-referred at 100 kHz (nV/rtHz) |
|---|---|---|---|
| tt | 51.4 | 58.3 | 18.5 |
| ss_cold | 41.6 | 46.7 | 17.2 |
| ff_hot | 64.0 | 73.4 | 19.4 |

- Above 10 kHz the density is flat (17.2 to 19.4 nV/rtHz at 100 kHz over the corners) up to a rise just below the loop's crossing at 2.0 to 3.4 MHz, and it falls above the crossing. Flicker noise rises below 10 kHz, and the band from 10 Hz to 10 kHz holds 3.55 to 3.64 uV rms, under 1 % of the noise power (integrated from the DS spectra).
- At tt the five largest contributors at out are the output device xdrive (24.3 uV), the fold sink xsinkp (15.3 uV), the two halves of the input pair (15.1 and 15.0 uV) and the fold sink xsinkn (14.7 uV). At ss_cold the sinks' degeneration resistors take the last two places. These come from tools/noise_parts.py run over the DS run's noise folders without the source's noise.
- ff_hot is the noisiest corner, because the loop is fastest there and the band is widest.

## Buffer

From the DS run, with the buffer deck (datasheet/buffer.sp): the opamp as a follower into 2 pF with its bias, the trim DAC at code 32 and the calibration switch, driven from an ideal source in place of the array, nominal devices.

| Corner | Loop crossing (MHz) | Slew rate, slower edge (V/us) | Open-loop gain at 0.4 V (dB) | CMRR over 0.1 to 0.7 V (dB) |
|---|---|---|---|---|
| tt | 2.51 | 1.20 | 105.1 | 90.4 |
| ss_cold | 2.00 | 0.767 | 105.2 | 91.7 |
| ff_hot | 3.35 | 1.70 | 102.3 | 96.7 |

- The loop is broken at the inverting input as in the stability bench, and the loop crossing, the buffer's GBW as a follower, is the first frequency where the loop gain falls below unity with 2 pF on out. The open-loop gain is the loop gain at 1 Hz.
- The slew rate is the steepest part of each edge of a 0.6 V step between 0.1 and 0.7 V with 1 ns edges. The rising and falling edges at tt are 1.22 and 1.20 V/us, at ss_cold 0.88 and 0.77 V/us, at ff_hot 1.70 and 2.20 V/us.
- The CMRR is 0.6 V over the change of the offset from 0.1 to 0.7 V (-312.9 to -330.9 uV at tt, -187.1 to -202.8 uV at ss_cold, -463.4 to -472.2 uV at ff_hot, nominal devices, code 32).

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

gmin was checked once. The 25 C runs (all five processes, both supplies) were repeated at gmin 1e-16 S in the DS run, and every figure agrees within 0.41 % with the one at 1e-15 S. A single run at ngspice's default of 1e-12 S (tt, 25 C, 1.62 V, `signoff sim datasheet/bamchanmux.toml rsource --corner tt --at temp=25 --at vdd=1.62 --at leak_gmin=1e-15,1e-12` on the tree of commit 5f1bd08) gives 4.47 Mohm where 1e-15 S gives 55.8 Mohm, because the 0.1 V end then reads +16.3 pA in place of -0.58 pA.

## Crosstalk

![Crosstalk against frequency](datasheet-xtalk.png)

Drawn by tools/datasheet.py from the DS run (extracted array). Each curve is the highest, at each frequency, of the seven off channels, each driven in turn from 50 ohm with the others at 0.4 V on 10 kohm, and of the selected channel at 0.1, 0.4 and 0.7 V. The seven aggressors agree within 0.002 dB at every point. The solid horizontal line is the specification's -80 dB. The crosstalk deck (datasheet/xtalk.sp) holds the array's vss and substrate on their own node, which reaches the ideal ground through a resistance: 1 mohm for the ideal ground, and 300 ohm and 3 kohm in two further sweeps.

| Corner | Array ground | 10 MHz, worst level (dB) | Highest, 10 kHz to 100 MHz (dB) | At (MHz) |
|---|---|---|---|---|
| tt | ideal | -151.8 | -148.7 | 100 |
| ss_cold | ideal | -153.0 | -149.8 | 100 |
| ff_hot | ideal | -148.2 | -147.0 | 100 |
| tt | 300 ohm | -122.4 | -122.1 | 7.9 |
| ss_cold | 300 ohm | -123.7 | -122.6 | 6.3 |
| ff_hot | 300 ohm | -119.7 | -119.5 | 7.9 |
| tt | 3 kohm | -103.0 | -102.6 | 7.9 |
| ss_cold | 3 kohm | -104.3 | -103.0 | 6.3 |
| ff_hot | 3 kohm | -100.3 | -100.0 | 7.9 |

With an ideal ground the crosstalk at 10 MHz is below -148 dB at every corner, and the 10 MHz figures equal the CI run's. They only say that the extraction holds no coupling from an input to mx. Magic prints no capacitor below 0.0012 fF (design notes, extracted coupling and wiring), and below that the extraction cannot tell.

A shared ground sets the real floor. The aggressor's current returns through the junction of its own input and through its shunt into the array's vss and substrate, and that node reaches mx through the grounded shields around mx and the off S2 devices. With 3 kohm from that node to ground the crosstalk is -100.0 dB at ff_hot, at 7.9 MHz, and with 300 ohm -119.5 dB, about 20 dB for each decade of resistance. The curve falls by 20 dB a decade below its peak, so the ground path exceeds the ideal figure at every frequency of the sweep. The 3 kohm model puts the whole of the array's vss on that resistance, the rails of its drivers and the shields included, while the slice rings join vss in metal, so it is the pessimistic case. Both stay inside the specification's -80 dB.

The ideal ground's figures at 100 MHz, -147.0 to -150.1 dB, hold only as far as the ground is ideal. On the buffer of commit 4f28f2f the tt deck was once repeated with the KLU solver in place of Sparse, and the two curves agreed within 1e-8 dB. That check was not repeated on the present buffer.

## Settling

![Settling after a 0.6 V channel change](datasheet-settle.png)

Drawn by tools/datasheet.py from the DS run (extracted array), with the settling deck's own waveform. Channel 2 (0.1 V) hands over to channel 5 (0.7 V) at a clock edge and back 8 us later, both from 10 kohm into 2 pF, and time runs from that edge (channel selection and latency, above). The error is taken against the mean of the last microsecond of each dwell, and the solid line is the 70 uV band.

| Corner | Rise (us) | Fall (us) |
|---|---|---|
| tt | 1.00 | 0.955 |
| ss_cold | 1.225 | 1.30 |
| ff_hot | 0.85 | 0.755 |

## Calibration

![Calibration sequence](datasheet-cal.png)

Drawn by tools/datasheet.py from the DS run at tt with nominal devices (extracted array). The trim code and the levels of cal and cal_done are read from the control logic's outputs just before each rising clock edge. The code stays at 32 while the bias settles, cal rises at cycle 16, and the search sets one bit every eight cycles from the most significant down. It ends at code 31, and cal_done rises at cycle 69, 68.3 us after the bench releases reset 0.3 us before an edge. The offset is 0.321 mV before trim and 0.0565 mV after it.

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

Drawn by tools/datasheet.py from the DS run, with the real-number model. The model bench is run at each corner first, which sets the model's parameters from block runs of the transistors, and bench/model_tb.sv (with +sweep) then calibrates the model through the control logic and steps channel 0 from 0.1 to 0.7 V in 10 mV, 5 us a step, from 10 kohm with the other inputs at 0.4 V. The record is too long for the transistors. At 0.1, 0.4 and 0.7 V at every channel, and at 0.25 and 0.55 V at channels 0 and 7, the model agrees with the transistors within 0.016 mV (model_agreement, MB run). This sweep ran the model of commit ec19501, whose comparator started each trial at the read threshold. It ended at the same codes as the present model, and the follower's equation, which sets the curve, is unchanged.

| Corner | Code | Lowest (uV) | Highest (uV) |
|---|---|---|---|
| tt | 31 | -62.8 | -44.7 |
| ss_cold | 31 | 33.4 | 49.2 |
| ff_hot | 30 | 129.2 | 141.0 |

The error is the residual after trim (within half a trim step of 0.24 to 0.30 mV) plus the buffer's static error over the range and the leakage drop on the source. Nominal devices leave -53.1, +41.9 and +140.1 uV at 0.4 V at tt, ss_cold and ff_hot, so the curves sit apart by offsets that any mismatch draw moves within the same half step. Over the range each curve moves by 12 to 18 uV.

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
- The crosstalk curves, the settling waveform, the capacitance, the charge and droop, the calibration against vref, the charge into vref and the supply current were run at tt, ss_cold and ff_hot with nominal devices. The calibration sequence was run at tt alone.
- The substrate resistance is one lumped resistor on the array's whole vss. No substrate extraction was run, and the other blocks keep an ideal ground. A resistance on the array's substrate alone, with the shunts and shields on an ideal ground, was not run.
- The comparison of the T channel with a single switch was run at tt and 1.8 V alone, from -30 to 125 C. The single-switch array is not drawn.
- The noise and buffer sweeps were run at tt, ss_cold and ff_hot with nominal devices and no mismatch draws. No transient noise and no noise of the calibration configuration were run.
- Only the array is drawn, so the other blocks' areas are device estimates, and no figure comes from their extraction.
- No figure of this datasheet was run at the nine crossings of process, supply, temperature and passives. Those runs of the sign-off benches, the noise row among them, are recorded in the crossings record.
