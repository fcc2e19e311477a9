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

`make crossings CROSSING_CORES=7` ran on commit 8c1c895 on 2026-12-25 and took 16 min on 7 cores. It runs `signoff sim crossings/bamchanmux.toml` with the benches scan, stability, psrr, startup, leak, settle, xtalk and follower at the nine crossings, then cal alone with two fixed-seed mismatch draws at each (`--samples 2`). The array tarray is its Magic extraction (capacitance only) and the other blocks are their schematics, with kit device models and junction areas. signoff calls such a mix "the schematic" in its status, because four of the five blocks are schematics. The leak row sets 105 C and both supplies at every crossing, as in CI, so a cold crossing runs as its process and passives at 105 C.

## Figures

The tables were typed out by tools/crossings_table.py from signoff's spec/values.csv of that run, with the limit from the configuration and the row's status as signoff printed it over all nine crossings. Two figures in a cell are the two cal draws, or for leak_shift the runs at 1.62 and 1.98 V.

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| leak_shift | uV | at most 70 | 1.355 / 1.355 | 2.373 / 2.375 | 2.373 / 2.375 | 2.941 / 2.94 | 2.941 / 2.94 | 1.171 / 1.171 | 1.171 / 1.171 | 1.355 / 1.355 | 2.373 / 2.375 | met on the schematic |
| settle | us | at most 2 | 0.755 | 0.425 | 0.445 | 0.975 | 0.42 | 0.44 | 0.815 | 0.455 | 0.71 | met on the schematic |
| xtalk | dB | at most -80 | -145.1 | -142.9 | -150 | -154.5 | -146 | -141.1 | -145.3 | -142.1 | -153.3 | met on the schematic |
| psrr | dB | at least 36 | 51.58 | 52.78 | 57.42 | 49.16 | 56.35 | 54.43 | 52.39 | 51.76 | 54.49 | met on the schematic |
| phase_margin | deg | at least 55 | 76.13 | 70.4 | 66.9 | 75.74 | 67.98 | 71.83 | 75.65 | 72.29 | 73.02 | met on the schematic |
| bias_startup | us | at most 20 | 8.86 | 8.76 | 10 | 9.62 | 7.18 | 9.24 | 8.6 | 9.74 | 10.02 | met on the schematic |
| supply_current | uA | at most 360 | 99.56 | 134.1 | 119.2 | 73.26 | 146.3 | 111.4 | 102.4 | 109.9 | 107.2 | met on the schematic |
| function_typical | mV | at most 0.67 | 0.1689 | 0.1905 | 0.01156 | 0.06561 | 0.08813 | 0.08473 | 0.1492 | 0.05053 | 0.1101 | met on the schematic |
| function_corners | mV | at most 0.67 | 0.1689 | 0.1905 | 0.01156 | 0.06561 | 0.08813 | 0.08473 | 0.1492 | 0.05053 | 0.1101 | met on the schematic |
| xtalk_stretch | dB | at most -90 (stretch) | -145.1 | -142.9 | -150 | -154.5 | -146 | -141.1 | -145.3 | -142.1 | -153.3 | met on the schematic (stretch) |
| follower_range | uV | at most 70 | 36.13 | 127.5 | 23.41 | 91.88 | 64.9 | 32.71 | 230.9 | 80.8 | 274.9 | missed on the schematic |
| follower_static | uV | at most 50 (stretch) | 11.66 | 34.59 | 15.57 | 66.47 | 35.85 | 26.86 | 51.99 | 58 | 69.86 | missed on the schematic (stretch) |

| Row | Unit | Limit | ss_hot | ff_hot_low | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_passlow | ff_hot_passhigh | Signoff's status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_cal | mV | at most 0.6 | 0.07881 / 0.1258 | 0.08369 / 0.1692 | 0.111 / 0.02588 | 0.07523 / 0.136 | 0.1144 / 0.02085 | 0.0423 / 0.1095 | 0.06579 / 0.01736 | 0.0285 / 0.01147 | 0.03878 / 0.0967 | met on the schematic |
| offset_untrimmed | mV | none (stretch) | 1.585 / 1.965 | 1.423 / 1.75 | 1.518 / 2.087 | 2.333 / 2.074 | 0.9264 / 2.217 | 2.02 / 1.654 | 1.498 / 1.946 | 2.179 / 1.701 | 0.8044 / 2.534 | measured on the schematic (stretch) |
| cal_time | us | at most 100 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | 68.31 / 68.31 | met on the schematic |

An earlier run on commit 3032c17 had tarray as its schematic with estimated wire loads and a 0.03 fF allowance from each input to mx. It met the same rows, with crosstalk of -95.5 to -108.2 dB and settling 5 ns shorter at every crossing (one step of the deck's time grid). Every other figure was within 0.1 % of the tables above.

## Misses

Every row of the specification is met at every crossing. The misses are our own row follower_range, on the buffer's static error at 0.05 and 0.75 V against 0.4 V, at five crossings, and the stretch row follower_static (0.1 and 0.7 V) at four. Both also miss at the CI corner ff_hot. The causes are in the design notes (section Crossings, follower sweep and gmin) and come from the buffer's first stage.

- At 105 C and 0.05 V the input pair leaves saturation (ff_hot_low, fs_hot and ff_hot_passhigh). At fs_hot the fast lvt pair has only 0.05 V across it, and the error is largest at ff_hot_passhigh (274.9 uV).
- At -40 C, 1.62 V and 0.75 V the tail source is squeezed (sf_cold and ss_cold_passlow).

No mend is local and clear, because each would move the stability, the trim step and the calibration, so the misses stand in the pending list with their figures. The scan, which calibrates and then reads eight levels from 0.1 to 0.7 V, stays at or below 0.19 mV at every crossing, against the specification's 0.67 mV.

No crossing was made a CI corner, because no row of the specification misses at any of them.

## Other observations

- With `--samples 2`, signoff also runs every other bench of the same command with two mismatch draws and prints them without judging them. In the run on commit 3032c17 those draws took 32 of its 58 minutes on 4 cores, so cal now runs in a command of its own. In them the follower's error at the range ends reached 124 to 224 uV at the cold crossings and 130 to 1015 uV at the hot ones (worst at fs_hot). The follower deck holds trim code 32 and does not calibrate.
- Those extra leak runs were made at the crossing's own temperature, not at the row's 105 C, and at sf_cold and ss_cold_passlow (-40 C) they lost the operating point at gmin 1e-15, which the deck's check caught. The leak row itself runs at 105 C only.
- The scan at ff_cold printed 0.0116 mV and one cal draw at ss_cold_passlow 0.0115 mV. Both sit in the band that signoff reads as a missing unit prefix, and both were judged as printed because the scan and cal benches declare their mV figures in as_printed.
