# Crossings

bamchanmux is closed at three CI corners (tt, ss_cold and ff_hot). Before those corners count as closed, every block's shortest bench was run once at the nine crossings below, which pair process, supply, temperature and passives in the ways the specification's ranges allow. The crossings are kept outside CI in their own configurations, one for each top, which include the sign-off configuration and add only the corners of crossings/corners.toml.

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

`make crossings CROSSING_CORES=5` ran on commit 00eb5cf on 2026-12-26, with the slew clamp on the buffer's fold nodes and the sixteen-channel top (design notes, sixteen-channel configuration), and took 36 min 27 s of wall time and 164.7 min of CPU time (user 9768.5 s, system 114.2 s) on 5 cores, the build of the logic and the layout included. It runs `signoff sim crossings/bamchanmux.toml` with the benches scan, stability, psrr, startup, leak, settle, xtalk, follower and noise at the nine crossings, then cal alone with two fixed-seed mismatch draws at each (`--samples 2`), then `signoff sim crossings/bamchanmux16.toml` with the sixteen-channel benches scan, leak, settle and xtalk. Both crossing configurations add crossings/corners.toml to their sign-off configuration. The arrays are their Magic extractions (capacitance only) and the other blocks are their schematics, with kit device models and junction areas. signoff calls such a mix "the schematic" in its status, because four of the five blocks are schematics. The leak rows set 105 C and both supplies at every crossing, as in CI, so a cold crossing runs as its process and passives at 105 C. All three commands of the target ended with status 0.

## Figures

The tables were typed out by tools/crossings_table.py from signoff's spec/values.csv of that run, with the limit from the configuration and the row's status as signoff printed it over all nine crossings. Two figures in a cell are the two cal draws, or for leak_shift the runs at 1.62 and 1.98 V.

Eight channels, short benches:

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| leak_shift | uV | at most 70 | 1.355 / 1.355 | 2.373 / 2.375 | 2.373 / 2.375 | 2.941 / 2.941 | 2.941 / 2.941 | 1.171 / 1.171 | 1.171 / 1.171 | 1.355 / 1.355 | 2.373 / 2.375 | met on the schematic |
| settle | us | at most 2 | 1.01 | 0.735 | 0.675 | 1.16 | 0.62 | 0.68 | 1.075 | 0.695 | 1.075 | met on the schematic |
| xtalk | dB | at most -80 | -150.6 | -146.5 | -151 | -157.2 | -147.5 | -145 | -151.2 | -145.3 | -156.6 | met on the schematic |
| psrr | dB | at least 36 | 45.34 | 45.78 | 47.19 | 45.95 | 46.58 | 45.96 | 45.93 | 45.46 | 47.36 | met on the schematic |
| phase_margin | deg | at least 55 | 66.43 | 61.01 | 64.97 | 69.21 | 61.58 | 65.25 | 65.55 | 65.87 | 65.27 | met on the schematic |
| bias_startup | us | at most 20 | 12.6 | 12.34 | 12.56 | 14.78 | 12.3 | 12.96 | 12.52 | 13.26 | 12.34 | met on the schematic |
| supply_current | uA | at most 360 | 183.8 | 245.7 | 216.9 | 135 | 266.6 | 202.3 | 189.4 | 198 | 197.4 | met on the schematic |
| function_typical | mV | at most 0.67 | 0.03266 | 0.1044 | 0.09617 | 0.04063 | 0.1086 | 0.005583 | 0.1461 | 0.05796 | 0.09697 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.03266 | 0.1044 | 0.09617 | 0.04063 | 0.1086 | 0.005583 | 0.1461 | 0.05796 | 0.09697 | met on the schematic |
| xtalk_stretch | dB | at most -90 (stretch) | -150.6 | -146.5 | -151 | -157.2 | -147.5 | -145 | -151.2 | -145.3 | -156.6 | met on the schematic (stretch) |
| follower_range | uV | at most 70 | 12.88 | 14.6 | 15.28 | 12.61 | 17.14 | 12.7 | 61.25 | 9.935 | 13.61 | met on the schematic |
| follower_static | uV | at most 50 (stretch) | 10.25 | 11.66 | 12.88 | 9.586 | 10.86 | 10.57 | 28.4 | 7.985 | 11.33 | met on the schematic (stretch) |
| trim_window | mV | at least 6 | 9.067 | 9.431 | 7.189 | 7.588 | 9.275 | 7.233 | 8.93 | 7.513 | 8.852 | met on the schematic |
| trim_tracking | uV | at most 160 | 74.22 | 71.68 | 99.64 | 136.9 | 61.21 | 119.4 | 69.44 | 141.6 | 61.71 | met on the schematic |
| noise | uV | at most 70 | 56.52 | 65.49 | 46.87 | 41.4 | 63.98 | 48.39 | 56.51 | 48.12 | 54.84 | met on the schematic |

Eight channels, calibration on two mismatch draws:

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_cal | mV | at most 0.6 | 0.1358 / 0.1429 | 0.001252 / 0.07562 | 0.06164 / 0.002102 | 0.057 / 0.02345 | 0.03464 / 0.05972 | 0.001155 / 0.05918 | 0.01376 / 0.03772 | 0.1014 / 0.08704 | 0.03949 / 0.02156 | met on the schematic |
| offset_untrimmed | mV | none (stretch) | 0.4251 / 0.7371 | 0.3018 / 0.8475 | 0.3945 / 0.7116 | 0.6497 / 0.5123 | 0.3314 / 0.8501 | 0.4545 / 0.645 | 0.2988 / 0.8387 | 0.5694 / 0.5699 | 0.2454 / 0.8993 | measured on the schematic (stretch) |
| cal_time | us | at most 100 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | met on the schematic |

Sixteen channels:

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | mV | at most 0.67 | 0.05411 | 0.1404 | 0.09697 | 0.04084 | 0.1636 | 0.005699 | 0.1612 | 0.05845 | 0.0978 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.05411 | 0.1404 | 0.09697 | 0.04084 | 0.1636 | 0.005699 | 0.1612 | 0.05845 | 0.0978 | met on the schematic |
| supply_current | uA | at most 360 | 183.6 | 246.1 | 216.6 | 134.8 | 266.3 | 202 | 189.7 | 197.7 | 198.5 | met on the schematic |
| leak_shift | uV | at most 70 | 25.73 / 25.73 | 46.39 / 46.44 | 46.39 / 46.44 | 58.29 / 58.29 | 58.29 / 58.29 | 21.83 / 21.83 | 21.83 / 21.83 | 25.73 / 25.73 | 46.39 / 46.44 | met on the schematic |
| settle | us | at most 2 | 1.58 | 1.61 | 1.595 | 1.725 | 1.575 | 1.7 | 1.795 | 1.76 | 1.29 | met on the schematic |
| xtalk | dB | at most -80 | -148.3 | -147.3 | -150.1 | -149.9 | -147.5 | -147.8 | -148.7 | -148 | -149.8 | met on the schematic |
| xtalk_stretch | dB | at most -90 (stretch) | -148.3 | -147.3 | -150.1 | -149.9 | -147.5 | -147.8 | -148.7 | -148 | -149.8 | met on the schematic (stretch) |

Against the run on commit 6b1398b (before the clamp, with calibration and scan rerun on commit 972699a), the clamp took the eight-channel settling down by 0.16 to 0.27 us at every crossing (at most 1.16 us, at sf_cold, against 1.38 us), the bias start-up moved by up to 8 % (12.6 against 11.68 us at ss_hot, at most 14.78 us against 20 us), the scan errors by tens of microvolts against 0.67 mV, and every other figure of the short benches by less than 2 %. The calibration draws differ from that run's, because the clamp is part of each draw's circuit, and their worst is 0.1429 mV at ss_hot against 0.6 mV.

In the sixteen-channel table, leak_shift is the high class's figure at every crossing, and its worst is 58.29 uV at sf (fast NMOS, 105 C), where the off S2 devices leak most, as the review found. Settling is the high class's at every crossing, at most 1.795 us at fs_hot. The crossings of one process and passives share their leak figure, because the leak deck runs at 105 C at each.

## Misses

None. Every row of the specification and every row of the project's own is met at every crossing on both tops, and so are the stretch rows follower_static and xtalk_stretch. The rows nearest their limits are follower_range at fs_hot (61.25 uV against 70), trim_tracking at ss_cold_passlow and sf_cold (141.6 and 136.9 uV against 160), the noise at ff_hot_low and sf_hot (65.49 and 63.98 uV against 70) and the phase margin at ff_hot_low (61.01 degrees against 55), and on the sixteen-channel top the settling at fs_hot (1.795 us against 2) and the leakage at sf (58.29 uV against 70). The noise row leaves the source's noise out, as in CI.

No crossing was made a CI corner, because no row misses at any of them.

## Headroom

The headroom deck (crossings/headroom.sp) holds the core in normal operation as the psrr bench does, with channel 5 on a 10 kohm source, a 2 pF load and trim code 32. It reads vds - vdsat of the eleven first-stage devices of the buffer from operating points at 0.1, 0.4 and 0.7 V on the selected input. At 0.4 V an AC current into the buffer's bias pin gives the pole of each filtered bias line, from the ratio of the line to its diode-side node (pgate to ibias, vbnf to vbn, sgate to psd). The kit's models give a PMOS's vds and vdsat as positive magnitudes, and magnitudes are taken for both types. The output driver is left out, because its drain is the output itself. The deck reads devices, which signoff gives only on the schematic, so it has a configuration of its own (crossings/headroom.toml) that includes the crossings, and no row in CI.

`make headroom HEADROOM_CORES=3` ran on the circuit of commit 972699a and took 63 s of wall time and 163 s of CPU time, while other jobs shared the machine. Every operating point passed its check, every margin is at least 30 mV, and the target ended with status 0.

| Corner | 0.1 V, mV | 0.4 V, mV | 0.7 V, mV | pgate, kHz | vbnf, kHz | sgate, kHz |
|---|---|---|---|---|---|---|
| tt | 48.0 (xsinkp) | 46.9 (xsinkp) | 45.8 (xsinkp) | 81.6 | 63.0 | 61.2 |
| ss_cold | 56.7 (xsinkp) | 55.4 (xsinkp) | 53.6 (xsinkp) | 90.3 | 58.5 | 52.4 |
| ff_hot | 37.8 (xsinkp) | 36.7 (xsinkp) | 35.7 (xsinkp) | 76.8 | 68.3 | 72.5 |
| ss_hot | 47.9 (xsinkp) | 46.7 (xsinkp) | 45.4 (xsinkp) | 69.1 | 56.0 | 47.7 |
| ff_hot_low | 37.5 (xsinkp) | 36.5 (xsinkp) | 35.4 (xsinkp) | 77.0 | 68.0 | 72.6 |
| ff_cold | 48.2 (xsinkp) | 47.1 (xsinkp) | 46.0 (xsinkp) | 95.8 | 71.0 | 79.8 |
| sf_cold | 46.2 (xsinkp) | 44.8 (xsinkp) | 42.6 (xsinkp) | 91.1 | 54.9 | 50.8 |
| sf_hot | 39.1 (xsinkp) | 37.9 (xsinkp) | 36.8 (xsinkp) | 85.2 | 71.0 | 75.7 |
| fs_cold | 57.5 (xloadn) | 52.5 (xloadn) | 46.7 (xloadn) | 94.1 | 75.2 | 82.2 |
| fs_hot | 34.2 (xpcasn) | 39.2 (xpcasn) | 44.6 (xpcasn) | 62.2 | 54.1 | 45.8 |
| ss_cold_passlow | 58.9 (xsinkp) | 57.7 (xsinkp) | 50.9 (xloadn) | 110.7 | 77.8 | 86.1 |
| ff_hot_passhigh | 36.5 (xsinkp) | 35.4 (xsinkp) | 34.4 (xsinkp) | 62.1 | 51.1 | 44.4 |

Each margin cell is the smallest of the eleven devices at that level. We read the run as follows:

- The smallest margin is 34.2 mV, the diode-side load cascode xpcasn at fs_hot and 0.1 V. The loads and that cascode share the load's threshold less the cascode's saturation voltage, about 80 mV at fs_hot, and the cascode bias sets the split (design notes, buffer mended).
- The fold sinks keep 34.4 mV (xsinkp at ff_hot_passhigh, 0.7 V) to 59.8 mV.
- The loads keep at least 46.7 mV (xloadn at fs_cold, 0.7 V).
- The poles of the three filtered lines read 44.4 to 110.7 kHz over the corners, 82, 63 and 61 kHz at tt for pgate, vbnf and sgate.
- The first run of this target, on commit 34d4b36 before the mend, found the sinks at -6.8 to 23.2 mV and xpcasn in triode at the four hot corners with a fast PMOS, by up to 94.4 mV at fs_hot.
