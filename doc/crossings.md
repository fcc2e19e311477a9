# Crossings

bamchanmux is closed at three CI corners (tt, ss_cold and ff_hot). Before those corners count as closed, every block's shortest bench was run once at the nine crossings below, which pair process, supply, temperature and passives in the ways the specification's ranges allow. The crossings are kept outside CI in their own configuration, which includes the sign-off configuration and adds only the corners.

| Crossing | Process | NMOS, PMOS | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_hot | ss | slow, slow | 1.62 | 105 | high |
| ff_hot_low | ff | fast, fast | 1.62 | 105 | low |
| ff_cold | ff | fast, fast | 1.98 | -40 | low |
| sf_cold | sf | fast, slow | 1.62 | -40 | high |
| sf_hot | sf | fast, slow | 1.98 | 105 | low |
| fs_cold | fs | slow, fast | 1.62 | -40 | low |
| fs_hot | fs | slow, fast | 1.62 | 105 | high |
| ss_cold_passlow | ss | slow, slow | 1.62 | -40 | low |
| ff_hot_passhigh | ff | fast, fast | 1.98 | 105 | high |

Note that in this kit's parameter files the section named sf has the faster NMOS and the slower PMOS, so the skewed crossings are named here by their shifts as well.

## Run

`make crossings CROSSING_CORES=5` ran on commit 43ff3af on 2026-12-25 and took 19 min on 5 cores, the build of the logic and the layout included, with the datasheet's sweeps on the other three. It runs `signoff sim crossings/bamchanmux.toml` with the benches scan, stability, psrr, startup, leak, settle, xtalk, follower and noise at the nine crossings, then cal alone with two fixed-seed mismatch draws at each (`--samples 2`). The array tarray is its Magic extraction (capacitance only) and the other blocks are their schematics, with kit device models and junction areas. signoff calls such a mix "the schematic" in its status, because four of the five blocks are schematics. The leak row sets 105 C and both supplies at every crossing, as in CI, so a cold crossing runs as its process and passives at 105 C. Both commands of the target ended with status 0.

## Figures

The tables were typed out by tools/crossings_table.py from signoff's spec/values.csv of that run, with the limit from the configuration and the row's status as signoff printed it over all nine crossings. Two figures in a cell are the two cal draws, or for leak_shift the runs at 1.62 and 1.98 V.

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| leak_shift | uV | at most 70 | 1.355 / 1.355 | 2.373 / 2.375 | 2.373 / 2.375 | 2.941 / 2.941 | 2.941 / 2.941 | 1.171 / 1.171 | 1.171 / 1.171 | 1.355 / 1.355 | 2.373 / 2.375 | met on the schematic |
| settle | us | at most 2 | 1.29 | 0.955 | 0.87 | 1.495 | 0.885 | 0.865 | 1.32 | 0.87 | 1.34 | met on the schematic |
| xtalk | dB | at most -80 | -152.7 | -148.6 | -152.6 | -159.1 | -149.6 | -146.4 | -153.2 | -146.7 | -158.8 | met on the schematic |
| psrr | dB | at least 36 | 44.63 | 45.4 | 46.77 | 45.04 | 46.15 | 45.61 | 45.25 | 45.07 | 46.52 | met on the schematic |
| phase_margin | deg | at least 55 | 65.15 | 60.2 | 63.55 | 68.19 | 60.3 | 63.64 | 64.94 | 64.15 | 65.21 | met on the schematic |
| bias_startup | us | at most 20 | 9.06 | 8.88 | 10 | 10 | 7.38 | 9.34 | 8.74 | 9.9 | 10.02 | met on the schematic |
| supply_current | uA | at most 360 | 182.2 | 243.5 | 214.9 | 134.1 | 264.1 | 200.9 | 187.5 | 196.9 | 195.1 | met on the schematic |
| function_typical | mV | at most 0.67 | 0.06059 | 0.1138 | 0.1302 | 0.0454 | 0.1214 | 0.002441 | 0.03679 | 0.06637 | 0.06064 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.06059 | 0.1138 | 0.1302 | 0.0454 | 0.1214 | 0.002441 | 0.03679 | 0.06637 | 0.06064 | met on the schematic |
| xtalk_stretch | dB | at most -90 (stretch) | -152.7 | -148.6 | -152.6 | -159.1 | -149.6 | -146.4 | -153.2 | -146.7 | -158.8 | met on the schematic (stretch) |
| follower_range | uV | at most 70 | 18.08 | 19.28 | 17.98 | 11.24 | 27.18 | 12.44 | 42.6 | 9.682 | 21.13 | met on the schematic |
| follower_static | uV | at most 50 (stretch) | 12.41 | 15.66 | 15.09 | 8.718 | 14.74 | 10.2 | 18.69 | 6.837 | 17.76 | met on the schematic (stretch) |
| trim_window | mV | at least 6 | 9.034 | 9.327 | 7.155 | 7.59 | 9.197 | 7.237 | 8.777 | 7.524 | 8.7 | met on the schematic |
| trim_tracking | uV | at most 160 | 74.17 | 71.62 | 99.46 | 136.8 | 61.15 | 119.1 | 69.39 | 141.4 | 61.67 | met on the schematic |
| noise | uV | at most 70 | 55.18 | 62.73 | 45.48 | 41.41 | 61.21 | 47.13 | 54.97 | 47.17 | 53.22 | met on the schematic |

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_cal | mV | at most 0.6 | 0.01628 / 0.03769 | 0.1265 / 0.005675 | 0.01305 / 0.07431 | 0.04563 / 0.03255 | 0.09247 / 0.04076 | 0.08448 / 0.03554 | 0.09396 / 0.1118 | 0.06814 / 0.003021 | 0.04068 / 0.03358 | met on the schematic |
| offset_untrimmed | mV | none (stretch) | 0.2374 / 0.9074 | 0.4086 / 1.141 | 0.2318 / 1.023 | 0.07749 / 0.9094 | 0.3657 / 1.156 | 0.15 / 0.8687 | 0.4333 / 1.06 | 0.07307 / 0.942 | 0.4124 / 1.045 | measured on the schematic (stretch) |
| cal_time | us | at most 100 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | met on the schematic |

The earlier run on commit 8c1c895, before the buffer was reworked for release, met the same rows of the specification. In this run the buffer's larger output node and its filtered bias lines lengthen settling (at most 1.495 us at sf_cold, against 0.975 us then), lower the supply rejection (at least 44.6 dB, against 49.2 dB) and the phase margin (at least 60.2 degrees, against 66.9), and raise the supply current (at most 264.1 uA, against 146.3 uA). Each stays within its limit.

## Misses

None. Every row of the specification and every row of the project's own is met at every crossing, and so are the stretch rows follower_static and xtalk_stretch. The rows nearest their limits are the phase margin at ff_hot_low and sf_hot (60.2 and 60.3 degrees against 55), trim_tracking at ss_cold_passlow and sf_cold (141.4 and 136.8 uV against 160), and the noise at ff_hot_low and sf_hot (62.7 and 61.2 uV against 70). The noise row leaves the source's noise out, as in CI.

No crossing was made a CI corner, because no row misses at any of them.

## Headroom

The headroom deck (crossings/headroom.sp) holds the core in normal operation as the psrr bench does, with channel 5 on a 10 kohm source, a 2 pF load and trim code 32. It reads vds - vdsat of the eleven first-stage devices of the buffer from operating points at 0.1, 0.4 and 0.7 V on the selected input. At 0.4 V an AC current into the buffer's bias pin gives the pole of each filtered bias line, from the ratio of the line to its diode-side node (pgate to ibias, vbnf to vbn, sgate to psd). The kit's models give a PMOS's vds and vdsat as positive magnitudes, and magnitudes are taken for both types. The output driver is left out, because its drain is the output itself. The deck reads devices, which signoff gives only on the schematic, so it has a configuration of its own (crossings/headroom.toml) that includes the crossings, and no row in CI.

`make headroom` ran on commit 34d4b36 with 4 cores and took 37 s of wall time and 134 s of CPU time, or 75 s and 182 s while other jobs loaded the machine. Every operating point passed its check. The target ended with status 2, because margins fall below the 30 mV limit at every corner:

| Corner | 0.1 V (mV) | 0.4 V (mV) | 0.7 V (mV) | pgate (kHz) | vbnf (kHz) | sgate (kHz) |
|---|---|---|---|---|---|---|
| tt | 10.5 (xsinkp) | 9.4 (xsinkp) | 8.3 (xsinkp) | 71.4 | 60.6 | 259.8 |
| ss_cold | 22.9 (xsinkp) | 21.6 (xsinkp) | 19.8 (xsinkp) | 79.1 | 56.2 | 270.5 |
| ff_hot | -49.5 (xpcasn) | -44.9 (xpcasn) | -40.2 (xpcasn) | 67.2 | 65.8 | 252.4 |
| ss_hot | 5.3 (xsinkp) | 4.2 (xsinkp) | 2.9 (xsinkp) | 60.5 | 53.6 | 206.5 |
| ff_hot_low | -41.4 (xpcasn) | -36.6 (xpcasn) | -31.4 (xpcasn) | 67.3 | 65.5 | 253.3 |
| ff_cold | 15.2 (xsinkp) | 14.2 (xsinkp) | 13.2 (xsinkp) | 83.9 | 68.6 | 313.2 |
| sf_cold | 16.4 (xsinkp) | 15.1 (xsinkp) | 13.0 (xsinkp) | 79.7 | 53.2 | 264.2 |
| sf_hot | -4.5 (xsinkp) | -5.5 (xsinkp) | -6.6 (xsinkp) | 74.6 | 68.3 | 252.9 |
| fs_cold | 22.3 (xsinkp) | 21.2 (xsinkp) | 20.1 (xsinkp) | 82.4 | 72.2 | 315.4 |
| fs_hot | -94.4 (xpcasn) | -89.6 (xpcasn) | -84.6 (xpcasn) | 54.5 | 51.8 | 198.2 |
| ss_cold_passlow | 22.2 (xsinkn) | 20.9 (xsinkn) | 18.9 (xsinkn) | 96.9 | 74.6 | 349.2 |
| ff_hot_passhigh | -20.9 (xpcasn) | -16.1 (xpcasn) | -11.2 (xpcasn) | 54.3 | 49.3 | 194.7 |

Each margin cell is the smallest of the eleven devices at that level. We read the run as follows:

- The fold sinks xsinkp and xsinkn sit at the edge of saturation at every corner, from -6.8 mV (xsinkp at ff_hot, 0.7 V) to 23.2 mV. At 0.4 V xsinkp reads -5.9, 9.4 and 21.6 mV at ff_hot, tt and ss_cold.
- The diode-side load cascode xpcasn is in triode at the four hot corners with a fast PMOS (ff_hot, ff_hot_low, fs_hot and ff_hot_passhigh), by up to 94.4 mV at fs_hot. At ff_hot and 0.4 V its vds is 158 mV against a vdsat of 203 mV, and its gds is 15.4 uS against 1.0 uS at tt, so the reading is not an artefact of vdsat.
- Every other device keeps at least 52.9 mV (xloadn at sf_cold and 0.7 V).
- The pgate pole reads 54 to 97 kHz, above the 40 kHz that the buffer's netlist gives for it. The vbnf ratio levels off near 0.37 above 1 MHz, where another path reaches the line, but its -3 dB point lies well below that.
