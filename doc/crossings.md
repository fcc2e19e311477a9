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

`make crossings CROSSING_CORES=6` ran on commit 6b1398b on 2026-12-25, on the mended buffer (design notes, buffer mended), and took 16 min of wall time and 88 min of CPU time on 6 cores, the build of the logic and the layout included, while another job held two cores. It runs `signoff sim crossings/bamchanmux.toml` with the benches scan, stability, psrr, startup, leak, settle, xtalk, follower and noise at the nine crossings, then cal alone with two fixed-seed mismatch draws at each (`--samples 2`). The array tarray is its Magic extraction (capacitance only) and the other blocks are their schematics, with kit device models and junction areas. signoff calls such a mix "the schematic" in its status, because four of the five blocks are schematics. The leak row sets 105 C and both supplies at every crossing, as in CI, so a cold crossing runs as its process and passives at 105 C. Both commands of the target ended with status 0.

## Figures

The tables were typed out by tools/crossings_table.py from signoff's spec/values.csv of that run, with the limit from the configuration and the row's status as signoff printed it over all nine crossings. Two figures in a cell are the two cal draws, or for leak_shift the runs at 1.62 and 1.98 V.

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| leak_shift | uV | at most 70 | 1.355 / 1.355 | 2.373 / 2.375 | 2.373 / 2.375 | 2.941 / 2.941 | 2.941 / 2.941 | 1.171 / 1.171 | 1.171 / 1.171 | 1.355 / 1.355 | 2.373 / 2.375 | met on the schematic |
| settle | us | at most 2 | 1.23 | 0.89 | 0.805 | 1.38 | 0.785 | 0.81 | 1.31 | 0.81 | 1.31 | met on the schematic |
| xtalk | dB | at most -80 | -150.6 | -146.4 | -151 | -157.2 | -147.4 | -145 | -151.2 | -145.3 | -156.6 | met on the schematic |
| psrr | dB | at least 36 | 45.35 | 45.79 | 47.2 | 45.95 | 46.58 | 45.96 | 45.94 | 45.47 | 47.37 | met on the schematic |
| phase_margin | deg | at least 55 | 66.5 | 61.07 | 65.04 | 69.27 | 61.64 | 65.34 | 65.62 | 65.95 | 65.33 | met on the schematic |
| bias_startup | us | at most 20 | 11.68 | 12.42 | 12.58 | 14.92 | 12.32 | 12.88 | 12.56 | 14.06 | 12.34 | met on the schematic |
| supply_current | uA | at most 360 | 182.8 | 244.3 | 215.4 | 134.5 | 265 | 201.3 | 188.1 | 197.4 | 195.7 | met on the schematic |
| function_typical | mV | at most 0.67 | 0.03242 | 0.1028 | 0.09428 | 0.04139 | 0.1035 | 0.005518 | 0.146 | 0.05803 | 0.2022 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.03242 | 0.1028 | 0.09428 | 0.04139 | 0.1035 | 0.005518 | 0.146 | 0.05803 | 0.2022 | met on the schematic |
| xtalk_stretch | dB | at most -90 (stretch) | -150.6 | -146.4 | -151 | -157.2 | -147.4 | -145 | -151.2 | -145.3 | -156.6 | met on the schematic (stretch) |
| follower_range | uV | at most 70 | 12.87 | 14.56 | 15.28 | 12.61 | 16.91 | 12.7 | 61.35 | 9.935 | 13.58 | met on the schematic |
| follower_static | uV | at most 50 (stretch) | 10.24 | 11.62 | 12.88 | 9.586 | 10.82 | 10.57 | 28.44 | 7.985 | 11.3 | met on the schematic (stretch) |
| trim_window | mV | at least 6 | 9.068 | 9.433 | 7.189 | 7.588 | 9.278 | 7.233 | 8.93 | 7.513 | 8.855 | met on the schematic |
| trim_tracking | uV | at most 160 | 74.22 | 71.68 | 99.64 | 136.9 | 61.21 | 119.4 | 69.44 | 141.6 | 61.71 | met on the schematic |
| noise | uV | at most 70 | 56.5 | 65.48 | 46.85 | 41.39 | 63.98 | 48.36 | 56.49 | 48.1 | 54.83 | met on the schematic |

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_cal | mV | at most 0.6 | 0.0008236 / 0.04667 | 0.04576 / 0.05768 | 0.0925 / 0.03554 | 0.01384 / 0.1111 | 0.05701 / 0.005406 | 0.01326 / 0.09238 | 0.07301 / 0.01912 | 0.04418 / 0.06041 | 0.1614 / 0.1226 | met on the schematic |
| offset_untrimmed | mV | none (stretch) | 0.2917 / 1.426 | 0.3548 / 1.485 | 0.3328 / 1.39 | 0.2621 / 1.343 | 0.3611 / 1.526 | 0.2244 / 1.27 | 0.3659 / 1.484 | 0.2003 / 1.276 | 0.4553 / 1.589 | measured on the schematic (stretch) |
| cal_time | us | at most 100 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | met on the schematic |

The eq level of the calibration changed after this run (commit 972699a, design notes, buffer mended), which moves only the calibration and the scan that starts from it. Both were run again at the nine crossings on the circuit of commit 972699a (`signoff sim crossings/bamchanmux.toml scan` with `--samples 0 -j 3`, then `cal` with `--samples 2 -j 5`), and these figures replace those of the tables above for the rows they hold:

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| supply_current | uA | at most 360 | 183.4 | 245.4 | 216.7 | 134.8 | 266.3 | 202 | 189.1 | 197.8 | 197.1 | met on the schematic |
| function_typical | mV | at most 0.67 | 0.03099 | 0.1023 | 0.094 | 0.04163 | 0.1032 | 0.005323 | 0.1451 | 0.05816 | 0.1059 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.03099 | 0.1023 | 0.094 | 0.04163 | 0.1032 | 0.005323 | 0.1451 | 0.05816 | 0.1059 | met on the schematic |

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_cal | mV | at most 0.6 | 0.003603 / 0.05447 | 0.04335 / 0.07099 | 0.08636 / 0.05126 | 0.01401 / 0.111 | 0.05368 / 0.01054 | 0.01578 / 0.08929 | 0.07128 / 0.00803 | 0.04241 / 0.06361 | 0.1323 / 0.09596 | met on the schematic |
| offset_untrimmed | mV | none (stretch) | 0.2894 / 1.418 | 0.3525 / 1.471 | 0.3268 / 1.374 | 0.2624 / 1.343 | 0.3581 / 1.51 | 0.2219 / 1.267 | 0.3645 / 1.473 | 0.2021 / 1.279 | 0.453 / 1.563 | measured on the schematic (stretch) |
| cal_time | us | at most 100 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | met on the schematic |

The run on commit 43ff3af, before the mend, met the same rows. The mend moved follower_range at fs_hot from 42.6 to 61.35 uV, because the pair has less room above the fold at 0.05 V there than it had with the sinks at the edge of saturation, and the start-up row from at most 10.02 to at most 14.92 us (sf_cold), because it now reads every bias line and the trim DAC's gate line as well as the bias cell. A first run on commit 14f1866, with the fold 40 mV higher, gave follower_range 224 uV at fs_hot, and its follower deck printed no figure at ss_hot until the deck's tolerances were changed (design notes, buffer mended).

## Misses

None. Every row of the specification and every row of the project's own is met at every crossing, and so are the stretch rows follower_static and xtalk_stretch. The rows nearest their limits are follower_range at fs_hot (61.35 uV against 70), trim_tracking at ss_cold_passlow and sf_cold (141.6 and 136.9 uV against 160), the noise at ff_hot_low and sf_hot (65.48 and 63.98 uV against 70) and the phase margin at ff_hot_low (61.07 degrees against 55). The noise row leaves the source's noise out, as in CI.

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
