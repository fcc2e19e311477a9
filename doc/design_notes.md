# Design notes

These notes keep each design failure met while building bamchanmux, with its cause and the fix. Figures name the run that made them. Figures before the section on the switch array layout come from the schematic (kit device models, estimated wire loads). From that section on, a figure says whether tarray was its extraction or its schematic. None comes from the model. Scratch runs made while designing used an ideal 5 uA and 0.296 uA sink in place of the bias cell until it existed, and say so.

## Logic interface in ngspice

- **d_cosim vector order.** The first runs of the calibration deck selected the wrong channel. d_cosim maps each vector port of the Verilog module MSB first, so the top's port lists for on[7:0] and trim[5:0] run from bit 7 and bit 5 down.
- **Lost values after an operating point.** The drift command read empty vectors at first. Each `op` opens a new plot in ngspice, so a `let` made before it is gone afterwards. The command now prints each value right after its own operating point and reads the printed lines.
- **`<` in a `let`.** A comparison written with `<` was taken as input redirection. The decks use `lt`, `gt`, `ge` and `le`.

## Buffer amplifier

- **GBW of 1 MHz where 4 MHz was planned.** The first input pair (W=50, L=5, lvt) carried 5 uA in moderate inversion, not weak inversion, and gave gm1 of about 50 uS, so 7 pF of Miller capacitance put the loop crossing at 1 MHz (stability deck, tt). The pair is now W=200, L=1.25 (the same 250 um2 of gate) with gm1 of 83 uS at tt (operating point, ideal bias sink), and Cc is 4 pF. The loop crosses at 2.1 to 3.8 MHz over the three corners (stability deck in the CI run of 2026-12-24).
- **Input pair in triode at the bottom of the range.** With the cascode gate taken from a plain diode, the fold nodes sat at 0.35 V at ff_hot, above the 0.36 V tail at a 0.1 V input. The follower was 31 mV low there (operating point, ff_hot). The cascode gate now comes from a wide-swing bias (a diode at a fifth of the cascode's density on top of a device in triode at the sink's density), and the fold sinks are twice as wide. The fold nodes sit at 0.11 V (ss_cold), 0.13 V (tt) and 0.15 V (ff_hot), and the static error at 0.1 V relative to 0.4 V is 33 uV at tt and 0.10 mV at ff_hot (operating points of the buffer as a follower, ideal bias sink, with the final load mirror).
- **Bias pin near the rail at ss_cold.** A standard PMOS diode at the opamp's bias pin needs about 1.3 V of source-gate voltage at ss_cold and 1.62 V, which would leave the bias cell's output device at 0.3 V. The opamp's PMOS current sources are lvt, and the pin sits at 0.8 V at ss_cold (operating point of the bias cell with the opamp's diode as its load).
- **Mirror pole near the crossing.** An lvt load mirror of W=16, L=8 put about 2.3 pF on the mirror node and a pole-zero pair near 3.5 MHz. The phase margin was 57 degrees at ff_hot (stability deck, ideal bias sink). A standard PMOS mirror of W=16, L=4 matches twice as well for its area, and the margin is now at least 67.3 degrees at every corner (stability deck in the CI run of 2026-12-24).
- **Loop gain reading above unity near 1 GHz.** The voltage-injection reading rises again far above the crossing, where the input gate's capacitance loads SF and the injection assumption fails. The stability deck takes the margin at the first unity crossing.

## Trim DAC and calibration

- **Trim step four times too large.** The first reference diode was one W=16 device against W=1 unit devices of the same length, and the narrow units carried 39 nA instead of 18.5 nA. The step was 0.95 mV, and a calibrated draw at tt ended 0.48 mV off (cal deck, tt, seed 4). The reference is now 32 whole unit stacks, so each unit carries exactly its share, 9.25 nA at tt. The step is 0.22 mV at tt (operating points at codes 31 and 32, ideal bias sink), and four draws at tt ended within 0.11 mV (cal deck, tt, ideal bias sink).
- **Trim DAC still moving during calibration at ss_cold.** With the real bias, all 20 draws at ss_cold ended 1.5 to 5.0 mV off (cal deck, ss_cold, 20 samples). The 32-unit reference was diode-connected, and its 0.22 uA had to pull about 30 pF of unit gates down by 1.1 V from the supply. The gate node was still falling at the last bit. The unit gates are now driven by an lvt source follower from the reference drain, with a 40 kohm pull-down and 2 pF on the reference drain to keep that local loop stable. The gates settle within 10 us of the supply ramp at all three corners (transient of the bias, buffer and trim DAC from a 2 us supply ramp), and three draws at ss_cold ended within 0.09 mV (cal deck, ss_cold). In the CI run of 2026-12-24 the worst of 20 draws at ss_cold is 0.154 mV.

## Planted fault

- **SF of minimum width does not cost phase margin here.** SF drawn as standard-threshold devices of minimum width was tried as the planted circuit fault, and the phase margin did not move (72 to 77 degrees at the three corners, stability deck with the patched calsw, ideal bias sink). The pair runs in weak inversion with its well on the common source, so the inverting input carries little gate capacitance and SF's pole stays far above the crossing. The planted fault is a Miller capacitor of a quarter of its area, which drops the margin to 22 to 39 degrees (same runs). In the CI run of 2026-12-24 signoff's fault check confirmed that it fails phase_margin.

## Bias

- **Reference moving with the supply.** A plain beta multiplier moved 2.6 % from 1.62 to 1.98 V at tt, because the drains of its mirror and of the resistor-side NMOS follow vdd. Wide-swing cascodes on both mirrors bring the reference to 0.03 % over the supply range (dc sweep, tt).
- **PMOS cascode in triode at ff_hot.** An lvt mirror left too little room between its gate and vdd at 105 C. The mirror is standard-threshold (W=24, L=4), and only the cascodes are lvt.
- **Slow start at ss_cold.** The first start-up device pulled the PMOS gate into the NMOS gate and never reached the cascode biases, so the loop crawled up for about 5 us and the start-up bench gave 14.4 us at ss_cold. The start-up now pulls both PMOS gate lines low, and the bench gives 9.5 us at ss_cold.
- **Models that stop the simulator.** W=0.42, L=20 (nfet and pfet) at ss, and W=0.55 pfet and lvt pfet at ff, fail with a non-positive Pclm. Those sizes are not used.
- **False drift with trapezoidal integration.** After a fast edge, kit MOS currents read several per cent off for tens of microseconds with their terminal voltages held. With gear integration they match the operating point. The start-up deck uses gear.

## Benches

- **Failed operating points are silent.** When Newton, gmin and source stepping all fail, ngspice 45 takes the end of a short transient as the operating point and reports success. The leak, crosstalk and settling decks carry a check RC (1 V through 1 Mohm into 1 F) that reads 1 V only in a true DC solution, and they print no figure when it reads otherwise, so the row fails as not measured. The stability and supply decks had no such check at first, and now read it after the operating point that precedes each AC run. Their figures did not change (stability and psrr decks at the three corners).
- **Values across plots.** Each `op` and `ac` opens a new plot. Results are read back as `{$plotname}.vector`, which works in `let` but not in an `if` condition, so the decks copy the value into a vector first. An AC plot holds no DC values, so each AC run follows an `op` on the same circuit.
- **Reruns from a plain shell.** signoff runs its decks with ngspice's compatibility mode set to `hs a`. The same run.sp started by hand runs without it and gives slightly different figures (0.013 mV against 0.041 mV for one calibrated draw at tt). Figures are taken from signoff runs only.

## Run times

- One calibration run (cal deck at tt, one draw) takes 35 s on one core.
- `.ci/run` on a clean clone with an empty HOME took 10 min 45 s to 13 min 35 s on 8 cores (82 to 104 min of CPU) in four runs on 2026-12-24. The last, on commit 0ae6438, took 12 min 51 s.
- With the array drawn, `.ci/run` on a clean clone of commit fc6040e with an empty HOME took 16 min 22 s on 8 cores on 2026-12-25. Of that, the whole circuit's spec check took 13 min 39 s, its two fault reruns 2 min 35 s, and the checks of the array's own configuration (DRC, LVS, extraction and the ron row) 13 s. The crossings need no CI corner, because every row of the specification is met at all nine. Each added corner would cost about 5.5 min by the plan's count, and the model bench, the flow and the Verilator builds are still to come, so the three corners stay. A second run on commit 235dedf took 14 min 4 s and printed the same figures.
- With the model bench, the logic bench, the flow and their two faults, `.ci/run` on a clean clone of commit b0b2c34 with an empty HOME took 22 min 34 s on 8 cores on 2026-12-25. The whole circuit's spec check took 15 min 8 s and its four fault reruns 7 min 19 s. The model bench took 296, 272 and 178 s at tt, ss_cold and ff_hot, the logic bench 36 s and the flow bench 92 s. The fault that crosses the trim outputs reruns the model bench at all three corners, and it is most of the faults' time.
- A second run the same way on commit c13f90c took 19 min 40 s (spec check 13 min 37 s, faults 5 min 56 s) and printed the same figures.
- A third run on commit 88adbb7, after the model bench checks every block operating point and drops its repeated 0.4 V point, took 18 min 56 s (spec check 12 min 49 s, faults 6 min) and printed the same figures.
- With the buffer for release (the noise bench, the follower deck at three trim codes and the larger buffer), `.ci/run` on a clean clone of commit f01b717 with an empty HOME took 28 min 21 s on 8 cores on 2026-12-25. The whole circuit's spec check took 20 min 54 s and its four fault reruns 7 min 19 s, of which the crossed trim outputs took 438 s. The run is within the 30 minutes with 1 min 39 s to spare, so a further CI bench or corner needs time taken from elsewhere first. On a clean clone of commit f5b7691 (the model bench sharing the drift bench's check RC) `.ci/run` took 27 min 56 s: the whole circuit's spec check 17 min 57 s and its fault reruns 9 min 53 s, with the same worst figures; the split differs from the run on commit f01b717 (spec 1254 s, faults 439 s), and the cause of that was not looked into; the total differs by 25 s.
- The model bench spent most of its time in the switching run, which stepped at 0.1 ns over 2.8 us to read edges that last a few nanoseconds. It now steps at up to 5 ns, and a grid source holds 0.1 ns only around the two edges. The transistors' calibration stops 1 us after cal_done, and the calibration and scan decks step at up to 25 ns while they still read on their 10 ns grid. In `signoff sim signoff/bamchanmux.toml model --corner X --samples 0 -j 1`, run side by side on commits b1bc8d7 and 00c8a76 on a loaded machine, the bench took 4:50, 6:56 and 5:24 before and 2:58, 4:15 and 2:43 after at tt, ss_cold and ff_hot (1004 s of CPU before, 579 s after), with the same codes, model.error_mv and parameters apart from the switching times and slew (less than 2 %). The calibration deck's 60 draws took 40 % fewer time points, and no draw moved by more than 0.13 uV. The blocks and settled operating points need about 2600 Newton iterations each at ss_cold, and neither skipping the first Newton attempt, more iterations, looser tolerances nor a sweep from point to point made them faster.
- The first CI run of the mended buffer, on a clean clone of commit 6735d51 with an empty HOME, took 30 min 29 s on 8 cores and 152.8 core-minutes of CPU (user 9045.7 s, system 121.1 s), while scratch runs of the model bench shared the machine. Its spec check took 1228 s and its five fault reruns 594 s. It failed model_agreement at ff_hot (buffer mended, above).
- `.ci/run` on a clean clone of commit a603eea with an empty HOME, beside the shared folder and with nothing else running, took 23 min 44 s on 8 cores and 136.2 core-minutes of CPU (user 8057.5 s, system 116.7 s, `/usr/bin/time -v`) on 2026-12-25, and ended in SIGNOFF PASS on tarray and bamchanmux. `make test` took 1424 s, of which the whole circuit's spec check took 964 s and its five fault reruns 452 s. On 2 cores the same CPU time would take about 68 minutes, within the 120 minutes of CI there.
- With the model characterised at three temperatures and compared at five levels, its corner files and the two new rows, `.ci/run` on a clean clone of commit 06d87ed with an empty HOME, beside the shared folder and with nothing else running, took 25 min 29 s on 8 cores and 137.2 core-minutes of CPU (user 8118.4 s, system 111.1 s, `/usr/bin/time -v`) on 2026-12-25, and ended in SIGNOFF PASS on tarray and bamchanmux. `make test` took 1529 s, of which the whole circuit's spec check took 918 s and its five fault reruns 507 s. On 2 cores the same CPU time would take about 69 minutes, within the 120 minutes of CI there. The first run of these changes (commit f678a60) took 30 min 28 s and failed the rebuilt check (model at every temperature and level, below).
- A second run the same way on commit 7252c17 (documents, a comment in the model and one own row in signoff/pending since 06d87ed) took 22 min 20 s on 8 cores and 125.0 core-minutes of CPU (user 7395.1 s, system 107.3 s), with `make test` 1341 s, spec check 872 s and fault reruns 372 s. It ended in SIGNOFF PASS on both configurations and printed the same figures. The two runs differ by 3 min 9 s, most of it in the fault reruns, and the cause was not looked into.
- A third run the same way on commit 1ae937f (two clean-ups of the model bench's and the datasheet's scripts since 7252c17) took 28 min 18 s on 8 cores and 150.6 core-minutes of CPU (user 8915.0 s, system 120.9 s), with `make test` 1698 s, spec check 1074 s and fault reruns 489 s, and ended in SIGNOFF PASS on both configurations with the same figures. The same work took 22 min 20 s and 125.0 core-minutes on commit 7252c17, so the CPU time itself moved by a fifth between runs on this machine, and the margin to the 30 minutes is under 2 minutes in the slowest run. On 2 cores that CPU time would take about 75 minutes.
- The model bench in that run, at tt, ss_cold and ff_hot: `make model-corners` took 62, 91 and 54 s for the blocks and switching runs (38.4 + 23.7, 72.4 + 18.4 and 26.9 + 26.6 s), and the sign-off's model bench 208, 235 and 129 s (model run, calibration, settled points: 8.3 + 79.4 + 119.9, 7.8 + 76.2 + 150.5 and 7.9 + 76.5 + 44.1 s). The leakage at four temperatures lengthened the blocks run by 14, 13 and 9 s at tt, ss_cold and ff_hot on a quiet machine (35.3 against 21.0 s, 54.0 against 41.1 s, 23.5 against 15.0 s, `signoff sim` of the model bench on commit 919b226 and on the working tree that became commit 36589bb), against the 112 to 161 s that the last shortening took off each corner. The settled points at 0.25 and 0.55 V add four operating points a corner. In the fault check the model bench's corners run one after another, so the crossed trim outputs are its longest chain.
- With the sixteen-channel configuration signed off beside the eight-channel one, `.ci/run` on a clean clone of commit ae1e548 with an empty HOME, beside the shared folder and with nothing else running, took 26 min 12 s on 8 cores and 171.7 core-minutes of CPU (user 10169.2 s, system 132.9 s) on 2026-12-26, and ended in SIGNOFF PASS on all four configurations. The first run of that configuration, on commit 0ff34f9, took 32 min 17 s and 204.6 core-minutes, and the time taken from the decks in between is in the sixteen-channel section below.
- Three runs the same way on 2026-12-26, with documents alone changed since ae1e548, ended in SIGNOFF PASS on all four configurations with the same figures, but over both the 30 minutes and the 200 core-minutes. On commit b0349b9 `.ci/run` took 35 min 36 s and 234.6 core-minutes (user 13912.9 s, system 163.3 s), with `make test` 2136 s (eight-channel spec check 1160 s and fault reruns 643 s, sixteen-channel spec check 1720 s and fault 268 s). On commit 1db1740 it took 34 min 4 s and 223.0 core-minutes (user 13232.1 s, system 146.4 s, 654 % of one core), with `make test` 2044 s (1118 and 515 s, 1670 and 208 s). The same work took 30 % to 37 % more CPU time than on commit ae1e548 in these two runs and 18 % more in the third below, so the machine ran slower per unit of work; the system's steal counter read 12 s after the first. On 2 cores that CPU time is 101 to 117 minutes, at the edge of the 120 minutes there. By the run folder's file times on commit 1db1740, the 60 calibration draws ran for 4565 s of the eight-channel spec check's 6669 s of deck time, a third of the whole CPU time, and the sixteen-channel fault ran alone for the last 208 s. A third run, on commit 39f4027 (the ci_time row of signoff/pending and documents), took 30 min 19 s and 202.7 core-minutes (user 12024.3 s, system 139.7 s, 668 % of one core), with `make test` 1820 s (1014 and 508 s, 1468 and 228 s), still over both, and ended in SIGNOFF PASS on all four configurations with the same figures. The overrun stands in signoff/pending (ci_time).
- `make crossings CROSSING_CORES=5` on commit 00eb5cf, with the sixteen-channel benches, took 36 min 27 s and 164.7 min of CPU on 5 cores.
- `make crossings CROSSING_CORES=7` took 16 min on 7 cores on commit 8c1c895. `make crossings CROSSING_CORES=5` took 19 min on 5 cores on commit 43ff3af, with the noise bench. The first crossings run took 58 min on 4 cores, 32 min of which were mismatch draws of benches that have no mismatch rows.

## Switch array layout

layout/tarray.tcl draws one slice of tarray (a T channel with its drivers, 31 transistors) from the kit's Magic device generators, with explicit wires, and places it eight times at a 17.4 um pitch in one orientation. `make layout` writes build/layout/tarray.gds, and the sixteen-channel array beside it (Sixteen channels, below). The slice is wired as follows:

- Each input enters at the bottom edge on metal2 between grounded metal2 lines.
- mx runs across the slices on metal3 between grounded metal3 lines, over a grounded metal2 plane, and drops to each slice's S2 through a hole in the plane. No other wire uses metal3.
- The drivers sit above the mx band, and on0 to on7 enter at the top edge.
- Each slice has its own substrate tie ring, joined to vss in metal1, as are the shunts' sources. The PMOS wells are tied to vdd in metal.

The whole circuit's benches simulate the array's extraction (capacitance only, Magic) in place of its schematic. cells/tarray.spice, typed out by tools/tarray.py, keeps the devices with their junction areas and perimeters and is the LVS reference.

`signoff run signoff/tarray.toml -j 2` on the array alone ends in SIGNOFF PASS (Magic's full rules and the kit's KLayout deck, netgen LVS, the ron row at three corners). These were met on the way:

- **Integer division in Tcl.** `expr {7 / 2}` is 3 in Tcl, so the first output lines of the delay columns sat 0.5 um inside the long gate contact and shorted gate to drain (LVS in `signoff extract`). The script divides by 2.0.
- **Old cells painted over.** Magic's `load` reads a .mag file already in its folder, so a rerun drew on top of the previous run's slice and kept its errors. `make layout` removes build/layout before it runs Magic.
- **vdd on the substrate.** The ring's contacts to metal1 ran on under the vdd rails where they cross the slice edge, which joined vdd to the ring (`signoff extract`: ports vdd and vss shorted). The ring's mcon and metal1 now stop 0.6 um short of each vdd rail, and its diffusion and li run on underneath.
- **Floating well of the delay rows.** The vdd rail of the delay rows had no path to the rail of the first row (LVS: a well net with 32 PMOS bodies and sources). A metal2 strap joins the two rails in every slice.
- **Tap strips.** Magic's full rules want 0.12 um of tap diffusion and 0.08 um of li beyond the last contact of a strip (licon.7, li.5). The tap helper extends both along the strip.
- **Between the switch columns.** The generators' wells of the two PMOS switches left a notch next to the drawn well (nwell.2a), and the PMOS gate contacts came within 0.21 um of the NMOS ones (poly.2). The PMOS column moved 0.2 um right, and the drawn well covers both generator wells.

### Extracted coupling and wiring

The budget of the plan is at most 0.03 fF from each aggressor input to mx, the selected input and the selected middle node together. In the extraction of layout/tarray.tcl at commit f5d46d1 (`signoff extract signoff/tarray.toml`, then `python3 tools/coupling.py`, capacitance only), no coupling capacitor appears between any input and mx, any other channel's input or any other channel's middle node. This extraction prints capacitors down to 0.0012 fF, so every such coupling is below that, about 25 times inside the budget.

| Aggressor | to mx (fF) | to neighbour inputs (fF) | to neighbour middle nodes (fF) |
|---|---|---|---|
| in0 to in7 | below 0.0012 | below 0.0012 | below 0.0012 |

- mx carries 48.2 fF in all (41.3 fF to vss, mostly the shield lines and the plane below), where the schematic's wire estimate was 27.2 fF.
- Each input carries 0.41 fF to its own middle node and 0.77 fF to vss.
- With the extraction in place of the schematic and its 0.03 fF allowances, crosstalk moved from -104.1 dB to -146.1 dB at worst (ff_hot), settling from 0.86 us to 0.865 us (ss_cold), and the leakage shift stayed at 2.35 uV (ff_hot, 1.62 V), in `signoff sim signoff/bamchanmux.toml xtalk settle leak --corner tt,ss_cold,ff_hot` on the tree of commit 880db2c. That leak figure predates the fix of the leak deck's tolerances below, and the CI run on commit fc6040e gives 2.38 uV on the extraction.
- The planted layout fault (the input of channel 0 in the metal3 track above mx along the array) puts 9.0 fF between in0 and mx, and crosstalk reads -54.6, -53.9 and -51.5 dB at tt, ss_cold and ff_hot in the same bench on the patched copy.

### Sixteen channels

![tarray16](tarray16.png)

The picture is drawn by `make layout-png` from the layout of commit 2459c1d.

layout/tarray.tcl reads cells/tarray_sizes.txt, the table that tools/tarray.py types the schematics from, and draws tarray and tarray16 in one Magic run. A size changed in the table changes the drawing at the next `make layout`. The ring, the rails and the drivers are one cell, the same in both arrays. Each class of an array has its own slice cell with its own switch devices, so tarray16 places the stiff slice at channels 0 to 3, the standard slice at 4 to 11 and the high slice at 12 to 15.

- The switch columns are placed for the widest devices of the array. The NMOS column starts 0.85 um right of the drain of the longest shunt, and the PMOS column 1.3 um right of the widest NMOS. The gate contacts face outwards, the NMOS's to the left and the PMOS's to the right. Each device sits against the gate side of its column, so the gate and vdd risers are in the same place in every slice of an array, and only the devices and the bars to them differ between classes.
- The shunt stands upright with its source side fixed, so its width runs along y. The stiff class's 4 um shunt grows up and down beside the NMOS column without moving it. The high class's 1 um length moves both columns of tarray16 0.5 um to the right of tarray's.
- S2 moves up from S1 when the two lengths need more than the rows' 1.6 um spacing, that is for a series L above 0.5 um.
- mx's metal3 run with its shields, the grounded plane with a hole at each drop, and each input entering between grounded metal2 lines are as in tarray.
- The drivers set the pitch of both arrays at 17.4 um. The switches of tarray16 end 9.9 um into the slice (the edge of the PMOS well), so tarray16 is sixteen slices at 17.4 um, 278.4 by 26.7 um (7433.3 um2). The pitch would follow the switches only once their risers reached the drivers' own routes, and the plan stops short of that (last rule below).

The plan holds the sizes below. Any other size stops `make layout` with an error that names the array, the class, the column and the size.

| Rule | Reason |
|---|---|
| W at least 0.42 um and L at least 0.15 um | the kit's minimum |
| S1 and S2 of one type have the same W | they share one column and its gate line |
| NMOS and PMOS of one row have the same L | they share the input bar or the mx bar |
| series L at most 1 um | the rows and the PMOS well were checked up to it |
| shunt W at most 4.5 um | the shunt stands between the ring and the mx band |
| longest shunt L, widest NMOS W and widest PMOS W add up to at most 8.2 um | the gate and vdd risers stay left of the drivers' routes |

We checked the limits on two scratch tables, each in a copy of commit de9e521 with its schematics typed out again by tools/tarray.py, with `signoff run signoff/tarray.toml --only drc,lvs -j 3` and the same on signoff/tarray16.toml (2026-12-26). Both arrays passed Magic and KLayout DRC and netgen LVS in both. The first table had every device of tarray at 0.42/0.15, and in tarray16 a stiff class at 5/1 and 2.2/1 with a 4.5/1 shunt (8.2 um in all), the standard class with the planted S2 sizes, and a high class with S1 at 0.42/1 and S2 and shunt at 0.42/0.15. The second had a 4.5/0.15 shunt in tarray and a stiff class of tarray16 at 0.42/0.15 with a 0.42/1 shunt.

The planted fault's sizes (S2 of the standard class at 3/0.15 and 1/0.15) draw. In a copy of commit de9e521 with them in the table and the schematics typed out again, DRC and LVS passed on both arrays in the same runs, and `signoff extract signoff/tarray16.toml` gave eight NMOS at w=3 l=0.15 and eight PMOS at w=1 l=0.15 between mid4 to mid11 and mx.

tarray comes out as before. `$PYTHON_EXE tools/gds_xor.py` (commit 8fa41da) on build/layout/tarray.gds of commit 69e2dfd and of commit 2cf8c03 found no difference on any layer and the same labels (2026-12-26). The planted fault input_beside_mx was rewritten for the new script, and the same comparison of the faulted tarray.gds (old script with the old patch, new script with the new one) found no difference either. These were met on working copies before commit 2cf8c03:

- **Vias cut cell by cell.** The first version kept the vdd strap in the shared drivers cell, and the comparison with the old array showed one more via1 cut in every slice. Magic cuts a contact within its own cell, so the vdd riser's via and the strap's via, 0.2 um apart, became two cuts 0.05 um apart, where the old slice had one merged contact with one cut (via1 cuts need 0.17 um). The strap is now drawn in each slice, and two vias closer than 0.6 um are drawn as one contact. In tarray16 the riser stands 0.3 um right of the strap and is joined the same way.
- **Gate contacts at L = 0.15 um.** With the planted sizes, the unused gate contacts of S2 (the NMOS's right one and the PMOS's left one) were below the metal1 area rule of 0.083 um2, with 48 Magic and 16 KLayout errors on tarray16 (met1.6, m1.6, in `signoff run signoff/tarray16.toml --only drc,lvs` on a scratch copy with the planted sizes). Each unused gate contact of the series devices gets a metal1 patch of 0.23 by 0.37 um, which lies inside the contact at L = 0.5 um. The shunt's lower contact met the same rule with the 0.15 um shunt of the second scratch table and is patched the same way.

Figures on the extracted arrays, commit de9e521, 2026-12-26:

- `signoff run signoff/tarray16.toml -j 3` ended in SIGNOFF PASS (Magic and KLayout DRC, netgen LVS, extraction and the ron row) in 15.0 s and 34.3 s of CPU. ron, the worst of 0.1, 0.4 and 0.7 V, is 4.08, 11.20 and 3.29 kohm at tt, ss_cold and ff_hot (at most 20), and channels 0, 4 and 12 agree within 0.01 %, because S1 and S2 are alike in every class.
- `signoff run signoff/tarray.toml -j 3` ended in SIGNOFF PASS in 5.6 s and 13.7 s of CPU, with ron at 4.08, 11.20 and 3.29 kohm.
- In `signoff extract signoff/tarray16.toml` and `python3 tools/coupling.py build/extracted/tarray16.spice` (capacitance only), no coupling capacitor appears between any input and mx, any other channel's input or any other channel's middle node. The extraction prints capacitors down to 0.0012 fF, so each of the three capacitors of the budget (to mx, to the selected input and to the selected middle node) is below that, and their sum is below 0.004 fF against the budget of 0.03 fF, as in tarray.

| Aggressor | to mx (fF) | to neighbour inputs (fF) | to neighbour middle nodes (fF) |
|---|---|---|---|
| in0 to in15 | below 0.0012 | below 0.0012 | below 0.0012 |

- mx carries 96.4 fF in tarray16 (82.6 fF to vss, 6.5 fF to the sixteen middle nodes, 6.0 fF to the series gates and 1.4 fF to vdd), twice the 48.2 fF of tarray in the same run of `signoff extract signoff/tarray.toml`, because every slice adds the same 6 fF of mx's wiring.
- Each input carries 0.40 to 0.43 fF to its own middle node and 0.75 to 0.77 fF to vss in every class. The stiff class's middle node carries 0.81 fF to vss against 0.40 fF in the standard class and 0.27 fF in the high class, from the size of its shunt.

## Crossings, follower sweep and gmin

- **Options dropped at every reset.** The leak deck set reltol 1e-6 and its tolerances with `option` in the control block, then changed the sources with `alterparam` and `reset`. A reset re-reads the deck and drops every option set in the control block, so each leak run had been made at signoff's reltol of 1e-4 and the default gmin. A first run with gmin 1e-15 gave the same figures as one with 1e-16 to eleven digits, which showed it (and a diode behind 1 Gohm in a bare deck gave 1 uV of drop before the reset and 1 mV after it). The leak and follower decks now set their options after each reset. The other decks that reset (stability, crosstalk) set no options of their own. With the options in force the leak figures moved by 1 to 2 % (leak deck at the three CI corners, `signoff sim` on commit 3032c17).
- **gmin check of the leak row.** The leak deck now runs at gmin 1e-15 S. A temporary copy at 1e-16 S agrees within 0.005 % at every point (leak deck and its copy in build/, `signoff sim` at tt, ss_cold and ff_hot on commit 3032c17, both at 105 C as the row asks). Below 105 C the cold crossings at gmin 1e-15 can lose the operating point (see the crossings note).

| Corner, 105 C | vdd (V) | shift at gmin 1e-15 (uV) | shift at gmin 1e-16 (uV) |
|---|---|---|---|
| tt | 1.62 | 1.7585 | 1.7585 |
| tt | 1.98 | 1.7581 | 1.7582 |
| ss_cold | 1.62 | 1.3553 | 1.3553 |
| ss_cold | 1.98 | 1.3547 | 1.3548 |
| ff_hot | 1.62 | 2.3734 | 2.3735 |
| ff_hot | 1.98 | 2.3751 | 2.3752 |

- **Follower error at the ends of the range.** The follower deck (channel 3 on 10 kohm, trim code 32, operating points at 0.05, 0.1, 0.4, 0.7 and 0.75 V) misses follower_range at ff_hot. The static error against 0.4 V is 23.7 uV at tt (0.05 V), 62.3 uV at ss_cold (0.75 V) and -237 uV at ff_hot (0.05 V), and the error at 0.1 and 0.7 V is 11.5, 47.4 and 68.7 uV (`signoff sim` of the follower deck at the three CI corners, commit 3032c17, schematic). A run at reltol 1e-7 gave the same figures at tt and ff_hot and lost the operating point at ss_cold. The device operating points, read with `--schematic` at 0.05 to 0.75 V, show two causes.
  - At 105 C and the bottom of the range the input pair leaves saturation. Its source sits at the input plus an lvt source-gate voltage of 0.14 to 0.20 V, and the fold nodes sit at 0.14 to 0.15 V to keep the sinks saturated. At 0.05 V the pair has 0.10 V across it at ff_hot (gm/gds of 5, against 60 at 0.4 V) and 0.05 V at fs_hot (gm/gds of 1.2). The fold nodes differ by 1.6 mV at ff_hot, because the cascodes' drains sit at o1 (0.57 V) and at the mirror node (0.84 V), and a pair in triode turns that difference into offset (1.6 mV times gds/gm gives about 0.3 mV). The output driver is in triode at 0.05 V at every corner (gm/gds of 1.2 to 2.2), which alone costs only the 24 uV seen at tt.
  - At -40 C, 1.62 V and the top of the range the tail source is squeezed. At sf_cold and 0.75 V it has 0.23 V across it, its gm/gds falls from 66 at 0.4 V to 20, and the tail current drops by 9 %. With o1 0.30 V from the mirror node, the change of fold currents shows as +92 uV.
  - Both causes come from the 0.3 V between o1 and the mirror node at the hot and cold corners, which sets a systematic first-stage imbalance, together with the pair or the tail leaving saturation. A mend needs the mirror node to track o1 over process and temperature, or more room for the pair at the fold, and each touches stability, the trim step and the calibration, so none is chosen yet. The row is listed as pending with its figure, and no limit was changed.

## Buffer for release

The buffer was reworked for its follower range, its trim, its noise and its drift before it is drawn. Unless a line says otherwise, the figures come from `signoff sim` of the named deck at tt, ff_hot and ss_cold on 2026-12-25, with the blocks as schematics and the extracted array, on the tree of the commit that brought the noise row.

- **Follower range, first attempt.** On a copy, the pair's n-well went from the common source to vdd and the cascode bias diode to a tenth of the cascode's density (W=0.8). follower_range read 15.8, 26.2 and 20.4 uV at tt, ff_hot and ss_cold and at most 38.7 uV at the crossings, with phase margins of 72.8 and 79.8 degrees at ff_hot and ss_cold. The body effect lifts the common source most at the bottom of the range, which gives the pair the room above the folds that it lacked at 105 C. The final buffer keeps the well on vdd, and the cascode bias diode is at a fifth of the density over the sinks' degeneration (below).
- **Tail current lost at the top of the range (R17).** The trim's effect at 0.7 V was up to 9.9 % larger than at 0.4 V at sf_cold, because the tail source ran out of headroom near the top of the range and lost current. The PMOS current sources are now long, low-density lvt devices (W=64, L=4 for each 5 uA, the tail W=256, L=4) on one filtered gate line, so the tail keeps its overdrive small at ss_cold and 1.62 V. The follower deck now also runs codes 0 and 63 at 0.1, 0.4 and 0.7 V. The error left at the range ends by a 2.9 mV pair offset trimmed at 0.4 V (trim_tracking) is 73.7, 63.3 and 126.3 uV, against 0.16 mV.
- **Trim window (R19).** The unit current rose from 9.25 to 25.7 nA at tt, because gm1 grew with the noise work (below), and the bias cell's DAC output (xod) went from W=1.88 to W=4.5 at L=16, 0.82 uA at tt. Codes 0 and 63 then span +8.23 to -8.67 mV at tt, +9.06 to -9.98 mV at ff_hot and +7.37 to -7.51 mV at ss_cold, so trim_window reads 8.23, 9.06 and 7.37 mV against 6.0 mV. With a narrower xod the window at ff_cold was 6.12 mV (`make crossings` on a scratch tree), too close to the limit, and xod was widened to its present size.
- **Noise, first attempt: the bias lines (R18).** The buffer with the follower mend gave 168 uV rms at tt on the noise deck (source noiseless), and the bias lines were the largest share. Each bias line now has a kit filter: 300 kohm of res_high_po into the mirror gates for the PMOS line, 300 kohm and four 0.8 pF NMOS capacitors for the sinks, and an own filtered line for the output source. That brought tt to 130 uV, where the fold sinks, xdrive and the Cc switches led.
- **Noise, second attempt: gm of the sinks, the pair and the output node.** The fold sinks carry 6 kohm of res_high_po degeneration (about 0.09 V at 15 uA), so the resistor and not the device sets their noise and matching. The pair went to W=400, L=1.25 (500 um2, weak inversion) for more gm1. The Cc switches went to W/L 64, SF's NMOS to W/L 16, and Cc to six 1.8 pF MIM units. The block adds 10.8 pF at out (six units), because the output stage's noise is about gamma kT over its load, and xdrive is the largest single contributor. The row reads 50.0, 61.2 and 41.5 uV rms at tt, ff_hot and ss_cold against 70 uV. The five largest contributors at tt are xdrive (24.2 uV), the two halves of the pair (14.5 uV each), the output source (12.6 uV) and one sink's degeneration resistor (12.5 uV) (post.log of the noise run). The loop crosses at 1.9 to 3.0 MHz over the corners with 60.7 to 69.0 degrees of margin, settling takes 1.06, 0.91 and 1.39 us, and the supply current while scanning is 193.9 uA at tt. The third attempt that the plan allows was not needed for noise.
- **Model and transistors one code apart.** With the noise work done and the plain load mirror, model_agreement missed at tt: the model ended at code 29 and the transistors at 30, and model.error_mv read 0.284 mV. The comparator's offset in calibration at the nominal draw fell 1.6 uV from a code boundary (CAL_OFFSET_V of -0.538 mV against a step of -0.268 mV), so the two searches could decide the last bit either way. The cause was a systematic offset of the first stage from the drain voltages of the load mirror (o1 and the mirror node 0.4 to 0.8 V apart). A low-voltage PMOS cascode on the load mirror (W=8, L=1, its gate from a diode at a tenth of the density over a replica of the load degeneration) holds both drains alike. The offset before trim at 0.4 V fell to -0.357 mV at tt, CAL_OFFSET_V to -0.227 mV, and both sides end at code 31 at tt with model.error_mv at 0.009 mV. The ff_hot run had agreed before (28 on both sides).
- **Comments that no longer held.** Three comments of the old opamp file were wrong after the mend: the folds "just above the sinks' saturation" (3 mV of margin), "0.1 V of headroom", and the well "on the common source". The file was rewritten with the new sizes, and its comments give the reasons that now hold.
- **Slew rate and GBW against R6.** R6 planned 4 MHz of GBW at ss_cold and 1.2 V/us of slew. The datasheet's buffer deck gives GBW (loop crossing into 2 pF) of 2.37 MHz at tt and a slew rate of 1.12 V/us at tt. Neither is a row, and the settle row is met with 0.6 us of margin at ss_cold.
- **Scan on mismatch draws.** `make scan-mismatch` runs the scan on five fixed-seed mismatch draws at ss_cold and at ff_hot. On commit 43ff3af (2026-12-25, 14 min on 4 cores) the worst of the ten is 0.1245 mV at ff_hot and 0.1234 mV at ss_cold, against 0.67 mV, and the nominal draws read 0.0179 and 0.0497 mV. The supply current while scanning reads 140.0 to 146.8 uA at ss_cold and 263.6 to 271.2 uA at ff_hot over the draws.
- **Planted fault after the new Cc.** Cc is now six MIM units, so the planted fault (tests/faults/miller_quarter.patch) draws each of the six at a quarter of its area (15 by 15 um). On a patched copy the stability deck gave 22.8 degrees at tt (`signoff sim`, 2026-12-25), against 55 degrees, and in the CI run on commit f01b717 signoff's fault check read 14.7 to 29.1 degrees over the three corners.
- **Model bench switching window at ss_cold.** With the larger output node the buffer slews more slowly, and the model bench's switching run at ss_cold failed: out passed its low mark 553 ns after channel 1 closed and had not reached its high mark when the 700 ns window ended (it does at 1055 ns). The window is now 2500 ns, and the run reads a slew of 0.60, 0.76 and 1.03 V/us at ss_cold, tt and ff_hot (`signoff sim` of the model bench at the three corners, 2026-12-25).
- **Drift (R20).** The plan's order starts with the systematic term. With the load cascode that term is smaller at every corner, and the drift row reads 3.90 uV/C worst of 20 draws at tt (the CI run on commit f01b717, 0.40 uV/C at best), within the stretch limit of 5 uV/C, so neither longer fold sinks nor a CTAT share in the unit current was built. tools/drift.py now drives vref through 1 kohm and 10 pF as the other decks do, and it carries the check RC and stops with a named point when an operating point fails.

## Buffer mended

A reading of the buffer for release at its weakest corners found four faults that no row saw: late bias lines at power-up, fold sinks at the edge of saturation, filter capacitors in depletion and an ungated noise figure. The figures here come from `signoff sim` of the named deck on the tree of the commit named, blocks as schematics with the extracted array, unless a line says otherwise.

- **Bias lines late at power-up.** Each filtered bias line (pgate, vbnf, sgate) charges through 300 kohm, so at ss_cold the sink line reached its 1 % band only about 30 us after the start of a 10 us supply ramp, while the start-up row read only the bias cell's output. Each filter resistor now has a small switch across it, closed by a new ctrl output, bypass, which is high from reset until the edge that raises cal. The start-up deck drives bypass as ctrl does (rst_n released at the end of the ramp, bypass falling at 26 us), reads both bias cell outputs through its sources and the three lines and the trim DAC's unit gate line through their nets, and takes each line's band as the shift that 1 % more reference current gives it in a second operating point. The row reads 12.66, 14.18 and 12.26 us at tt, ss_cold and ff_hot (commit 8c617d5), where the trim DAC's gate line is the last to settle. A copy of the deck with bypass tied low read 27.7, 33.98 and 23.24 us, and the planted swap of the switch gates (tests/faults/bypass_swapped.patch) 26.08, 27.44 and 23.24 us on a patched copy, so the row fails at every corner without the switches. The switches open inside the 1 % band, because the row runs on past 26 us.
- **Fold sinks at the edge of saturation, first attempt.** The sinks had 9 mV above their saturation voltage at tt and -6 mV at ff_hot (operating points at 0.4 V, code 32, `--schematic`). A fourth degeneration unit under the cascode bias diode and the diode at W=0.8 raised the fold by about 100 mV, and loads at W/L 0.5 were tried at the same time for the diode-side load cascode (below). The sinks then had 99 to 105 mV, but loads of that density sat in strong inversion and lost saturation by 176 to 353 mV, and the fold cascode on the mirror side kept only 18 mV at ss_cold and 0.7 V (scratch operating-point deck at the three CI corners).
- **Diode-side load cascode in triode, second attempt.** The same operating points showed xpcasn, the load mirror's diode-side cascode, 26 to 36 mV into triode at ff_hot. In a low-voltage cascode mirror it must fit between the load's gate and drain, and the lvt load's threshold is only 0.26 V there. Loads at W=16, L=1 made it worse (-66 mV, lvt at L=1 has no higher threshold), and standard-threshold loads gave it 687 mV but left the mirror-side fold cascode at -4 to 9 mV at ss_cold. Cascodes of 64/1, loads of 16/2, the bias diode at a twentieth of the cascode's density and the cascode bias diode at W=1.2 over four units gave every device at least 48 mV at the three CI corners. `make headroom` then found xpcasn at 18.6 mV at fs_hot (fast PMOS, 105 C).
- **Third attempt.** The load's margin and the diode-side cascode's margin add up to about the load's threshold less the cascode's saturation voltage (0.19 V and 0.09 V at fs_hot), whatever the load's size, and the bias diode's density sets the split. A grid of load width, cascode width, bias diode width and degeneration length on copies of the headroom deck at the six tightest corners chose loads of 12/2, cascodes of 128/1 and the bias diode at 3.6/1, with the load degeneration unchanged. `make headroom` on commit 8c617d5 gave at least 37.7 mV to every first-stage device at the three corners and the nine crossings (xpcasn at fs_hot), with the fold sinks at 50.5 to 74.8 mV.
- **Pair's room at fs_hot, fourth attempt.** `make crossings` on commit 14f1866 then found follower_range at 224 uV at fs_hot (slow NMOS, fast PMOS, 105 C, 1.62 V), against 42.6 uV before the mend. At 0.05 V the raised fold left the input pair 54 mV above its saturation voltage with gm/gds of 11, and the error at 0.1 V was 92 uV. On scratch copies at fs_hot, a longer pair helped but cost elsewhere: L=2 gave 94 uV, L=2.5 gave 74 uV, and L=2.5 with the cascode bias diode at W=1.4 gave 48.7 uV with the supply rejection down to 39.4 dB, the phase margin to 57.7 degrees and trim_tracking at 159.75 uV against 160 uV at ss_cold. The pair keeps L=1.25. The sinks' degeneration went from 6 to 4 kohm (0.06 V at 15 uA), with the sink bias and cascode bias units scaled alike, which lowers the fold by about 40 mV for 10 mV of sink margin, and the cascode bias diode went to W=1.3. follower_range reads 61.3 uV at fs_hot, trim_tracking 141.6 uV at ss_cold_passlow, and `make headroom` on commit 819cb2b gives at least 34.2 mV to every first-stage device at every corner and crossing (xpcasn at fs_hot, the sinks at least 34.4 mV at ff_hot_passhigh). The lower degeneration lets more of the sinks' own noise through, and the noise row reads 64.0 uV at ff_hot in the CI run on commit a603eea, against 62.4 uV on commit 8c617d5.
- **Model and transistors one code apart at ff_hot.** The first CI run of the mended buffer (clean clone of commit 6735d51) failed model_agreement at ff_hot with 0.311 mV: the model ended at code 30 and the transistors at 31. The comparator's static trip at code 31 was -17.2 uV in an operating point of the model bench's block deck, so both the model and the static reading clear the last bit. A trace of the transistors' calibration showed why they kept it: eq set o1 to the replica level, which left out at 1.52 V against the read threshold of 0.92 V, and with 17 uV of input out fell only to 1.02 V before the bit was read. The replica was a fixed 5 uA into a sixteenth of the driver, so the output source, not the input, decided where each trial started. Running the same calibration with the old time step gave the same codes, so the model bench's step was not the cause. The replica is now a sixteenth of the whole output stage (a sixteenth of the source on sgate into a sixteenth of the driver), so o1 at vg2 balances the two and a trial starts near the output's balance. The model bench then reads codes 31, 31 and 30 on both sides at tt, ss_cold and ff_hot, with model.error_mv at 0.00898, 0.0108 and 0.01505 mV (`signoff sim` on a copy of commit 6735d51 with the new replica). The old pgate mirror of the replica is gone, which moves that line's pole to 82 kHz at tt and 90 kHz at ss_cold.
- **Filter capacitors in depletion.** The output source's line was filtered by six standard-threshold PMOS capacitors with 0.37 to 0.73 V across them, below their threshold, so each gave about 0.18 pF. They are now four 1.8 pF MIM units. The poles of the three lines, from the ratio of each line to its diode node in an AC run at 0.4 V, are 82, 63 and 61 kHz at tt and 90, 59 and 52 kHz at ss_cold for pgate, vbnf and sgate (`make headroom`, commit 972699a). The NMOS capacitors of vbnf are inverted at every corner (0.70 to 0.72 pF each, operating point on commit 8c617d5). With the MIM units the noise row read 49.8, 40.2 and 62.4 uV rms at tt, ss_cold and ff_hot on commit 8c617d5, against 50.9, 41.8 and 63.0 uV with the PMOS capacitors on the same fold.
- **Noise figure on a failed operating point.** The noise deck printed its check and then the figure whatever the check read. It now prints out_uv and in_nv only when the check RC reads 1 V. A copy with the check made to fail printed no figure, and signoff reported the row as not measured.
- **Leak operating point at ss, 105 C and 1.62 V.** With the mended buffer the first operating point of the leak deck fell through gmin and source stepping to a transient operating point under signoff, and the row was not measured. The same deck converged in a plain ngspice. Newton now gets 500 iterations (itl1), and the deck converges at every CI corner and supply with the same figures (1.3553 uV at ss_cold and 1.62 V).
- **Follower operating points at ss_hot.** In `make crossings` on commit 14f1866 the follower deck at ss_hot (ss, 105 C, 1.62 V) fell back to a transient operating point at 0.05, 0.1 and 0.75 V, and printed no figure. The mended first stage has more gain at the hot corners, now that the load cascode is saturated there. 500 iterations alone, more gmin or source steps, or 2000 iterations did not help (scratch copies of the deck at ss_hot). Tolerances of 10 nV and 0.1 pA in place of 1 nV and 1 fA, with 500 iterations, converge, and at tt, ss_cold and ff_hot they print the same figures to the last digit as the tighter ones.
- **Calibration after a slow ramp.** A copy of the calibration deck with a 10 us supply ramp and rst_n released at its end, against the CI deck (2 us ramp, release at 3.2 us), on the same two mismatch draws at ss_cold (`signoff sim --samples 2`, commit bb2ff8d): the offset after calibration is 0.057431 and 0.056343 mV with the slow ramp against 0.057431 and 0.056341 mV, and the offset before trim 0.18239 and 1.25003 mV on both. The lines are settled when cal rises in both decks.

## OpenROAD flow on the control logic

The figures here come from `make flow` on commit 6e637c4 (routed logic, the flow's own extraction).

- **No slack by corner in the flow's metrics.** The final metrics (finish__timing__setup__ws and finish__timing__hold__ws) hold the worst slack over both corners only, and the final report prints no corner apart. A hook after the final report (flow/corner_report.tcl) writes the worst setup and hold slack of each corner, in the same session and on the same parasitics, to 6_corner_slack.rpt. tools/flow.py reads that file and fails unless the worse corner equals the flow's own metric within 1 ps.
- **Hold at the channel address after the tree.** sel and en may change right at the rising edge (input delay -min 0), so the D inputs of all eight on registers missed hold once the clock tree was built, the worst by 0.088 ns at on[7] at the fast corner (the flow's snapshot before the post-CTS repair, with CTS_SNAPSHOTS=1 in a scratch copy). The repair in the post-CTS hook, with a hold margin of 0.1 ns, inserted 9 buffers, and after routing the least hold slack is 0.1595 ns, at the fast corner on the comparator synchroniser.
- **One dangling net.** The router's repair warns (RSZ-0104) of a net with one pin. It is the sum output of a half adder in the count logic that synthesis leaves unused, and it needs no fix.

## Datasheet sweeps

`make datasheet` runs the datasheet's decks in datasheet/ through `signoff sim datasheet/bamchanmux.toml`, with the extracted array. These were met on the way:

- **String tests in a control block.** The first source resistance deck chose the end of the range with `if $side eq low`. ngspice reads the words of an `if` as vector names, so the test failed and both ends ran with the selected channel at 0.7 V (`signoff sim` of that deck at tt, 25 and 85 C). The deck now loops over the selected level itself and tests it with `lt`.
- **Six digits from echo.** `echo $&vout` prints six significant digits, 1 uV on a 0.7 V output, which is coarser than the shifts at low source resistance. The deck now forms the shift against the stiff source's plot and echoes that.
- **Operating point lost at 10 Gohm.** At ss, 105 C and 1.62 V, with the selected channel at 0.1 V, the leakage pulls the input 1.2 V away through 10 Gohm, and that operating point failed (check RC at 0). The figure needs only the first crossing of 73 uV, so each end now stops after the first step whose shift passes 10 mV. The crossing is found before that, because near 73 uV the shift is linear in the source resistance and a decade step raises it about ten times. The same run then ends at 100 Mohm with every point valid.
- **Extracted array below -30 C.** The DC temperature sweep of the switch comparison loses the operating point of the extracted array at -35 and -40 C at gmin 1e-15 S, while the single-switch array alone converges down to -40 C (hand runs of a copy of the tt run deck). itl1 and itl2 of 1000 or 5000 reach -35 C at best and never -40 C, and rshunt fails from -30 C at 1e15 ohm and from -35 C at 1e16 ohm. The sweep now runs from 125 C down, each point starting from the last, and stops at -30 C. The datasheet's source resistance runs start at 25 C and are not affected.
- **A row judging the datasheet's noise sweep.** The datasheet runs the noise deck with and without the source's noise. Run as the bench that the noise row reads, the run with the source's noise at ff_hot (70.27 uV) failed that row, and `signoff sim` ended with status 1, which stopped `make datasheet` (first run on commit 0325b38 with the Makefile of 43ff3af, 2026-12-25). The row leaves the source's noise out by design, so the datasheet now runs the same deck under a bench name that no row reads (noise_curve).
- **Run folders named with a float.** signoff names a run folder after its --at setting as a float (tt_sourcenoise_1.0), and the noise reader expected tt_sourcenoise_1, so the second `make datasheet` (commit 43ff3af) stopped after all its runs. The reader takes both forms and has tests, and the tables and plots were then drawn from the same runs with `tools/datasheet.py --draw` (commit f01b717).
- **Noise reader after the gated figure.** The noise deck prints out_uv and in_nv only on a true operating point and no longer prints valid, so the noise reader of tools/datasheet.py stopped after all the runs of `make datasheet` on commit ec19501. The reader now takes the two figures alone, and a missing figure still stops it. The tables and plots were drawn from the same runs with `tools/datasheet.py --draw` on commit 6bed6fa.
- **Substrate resistance in the crosstalk deck.** The crosstalk deck holds the array's vss on its own node through rsubstrate. At 1 mohm it gives the CI run's 10 MHz figures to 0.1 dB at all three corners (`make datasheet` on commit ec19501), so the extra node changes nothing with an ideal ground.

## Model bench

The figures here come from `signoff sim signoff/bamchanmux.toml model` at tt, ss_cold and ff_hot on the way to commit 860881d (blocks as schematics with the extracted array).

- **DC sweeps ten times slower under signoff.** The first bench found the comparator's trip point with DC sweeps of a trial source in series with the non-inverting input (2000 points, then finer sweeps). The block deck took 59 s when ngspice ran it by hand and 8 to 9 minutes under signoff. signoff starts ngspice with `set ngbehavior=hsa`, and in that mode a DC sweep of the calibration configuration took about 1.6 s a point against 0.13 s without it (the same 41-point sweep, 1 min 28 s against 8.5 s). The bench keeps signoff's start-up file and finds the trip in one operating point instead. A behavioural source in the bench moves the trial voltage by -0.01 V for each volt of cmp above half the supply, so the NAND2 read-out settles at its threshold. At tt the servo gave -39.98 uV where the sweeps gave -40.00 uV, and the block deck now takes about 50 s.
- **No operating point at -40 C and gmin 1e-15.** At ss_cold every follower operating point at gmin 1e-15 S fell back to a transient operating point (the check RC read 0), and in the calibration configuration gmin and source stepping failed too, which the bench reported as a failed measure. The leakage points now run at 1e-15 S only above 0 C, where the leakage matters, and every other point, and the cold corner, at the kit's default of 1e-12 S. The settled output of the transistors runs at 1e-12 S as well, where the leakage at 105 C reads about 10 % low, a few tenths of a microvolt on 10 kohm.
- **Turn-off time from charge on mx.** The first switching run let channel 0 open while its source stepped by 0.1 V and took the turn-off time from the charge that reached mx. At ss_cold mx kept 114 % of the step, because the switch that opens injects 28 to 36 mV (`switching.log` at the three corners) and mx then droops with no channel on (this note first said 0.3 mV/ns at tt, but the datasheet's charge deck reads about 0.01 mV/us at tt and 0.3 mV/us at ff_hot, on commit ec19501). A second try with a ramp, against a reference opening on a still source, read a negative charge at tt and ss_cold for the same reason. The bench now takes the turn-off time where the injection into mx is half done: 0.59, 0.91 and 0.44 ns at tt, ss_cold and ff_hot, with turn-on at 19.1, 28.7 and 14.8 ns.
- **Unpacked array parameters in Icarus.** The first model bench held its three input levels in a `localparam real` array, which Icarus 13 refuses (sorry: unpacked array parameters are not supported yet). The levels are a real array variable.
- **Relative image path.** When the datasheet script first shared the model bench's build-and-run, it passed a work folder relative to the project, and vvp, started in that folder, could not open the image (`tools/datasheet.py --draw` stopped with vvp's code 255). The shared function resolves the folder first.
- **The transistors and the model agree on the code.** At tt the search ends at code 31 on both sides. The comparator's offset in calibration at code 32 is -40 uV, so the last decisions have 40 uV to resolve, and the transistors' dynamic search (eq pulse, six cycles of settling) came out the same. The codes are 31, 34 and 29 at tt, ss_cold and ff_hot, and model.error_mv is 0.0115, 0.0264 and 0.0204 mV.

## Model at every temperature and level

The figures here come from `signoff sim signoff/bamchanmux.toml model` at tt, ss_cold and ff_hot on the way to commit 36589bb, and from hand runs of copies of its block deck (blocks as schematics with the extracted array).

- **Leakage against temperature.** The model scaled its 27 C leakage by 2^(dT/12), but at the low end of the range the selected channel's leakage changes sign between 27 and 50 C (tt at 0.1 V: -0.91 pA at 27 C, +3.8 pA at 50 C, +148 pA at 105 C). The bench now reads the current of a stiff source at 27, 85 and 105 C in one deck (`option temp` before each operating point, which at ff_hot and 105 C gives the same 195 pA as the corner's own temperature), and the model interpolates. At 95 C a straight line between 85 and 105 C reads 16 % high at tt and 0.1 V (97.5 pA against 83.7 pA), while interpolation in asinh(I / 1 pA) reads 0.75 % low, so the model uses that. Between 27 and 85 C, at 50 and 65 C, it reads up to 11 pA low at 0.1 V (ff_hot at 65 C, 5.2 pA against 16.1 pA) and up to 4.7 pA low at 0.4 and 0.7 V (tt and ff_hot only).
- **Comparator started from the eq level.** With out set to the eq level (0.593 V at tt against a read threshold of 0.798 V) and the one-pole comparator, whose target was clipped to the rails, out rose by about 4 mV in a trial and the model ended at code 0 at every corner (model.error_mv 8.3 mV at tt). A transient of the blocks in the calibration configuration at tt, trial voltage 20 uV above the trip point, crossed the threshold 3.9 us after eq fell, 100 uV after 0.8 us, and 5 uV stayed below it (0.70 V after 7 us). An AC run at the trip point splits the gain into 3434 at o1 with a pole at 1.94 kHz and 60 at out with a pole at 399 kHz. A two-stage model with those figures, o1 started where eq leaves out, gives 4.4 us, 1.2 us and 0.69 V for the same three trials, and the model bench now measures both stages.
- **Event-driven step in Verilator.** The first offset time step triggered the model's step from a named event. Verilator then took the model's `closed` as flopped by that process, and the logic bench, which reads `closed` in `always @(dut.closed)`, stopped the build with SYNCASYNCNET warnings under -Wall. The step is now a task called from a delay loop.
- **Settled points at 0.25 and 0.55 V.** Each settled operating point of the top takes 2 to 4 s, so the bench compares every channel at the three fitted levels and channels 0 and 7 at the two others (28 points against 24 before). The differences at 0.25 and 0.55 V are 6.0 to 7.5 uV and 0.7 to 2.3 uV, below those at 0.1 V.
- **Corner files built inside the sign-off.** The model bench first typed out each corner's parameter file in the sign-off run. The first CI run of that (clean clone of commit f678a60) ended in SIGNOFF FAIL, because signoff's rebuilt check runs before the benches and found no built file, and it took 30 min 28 s (9051 s user and 127 s system), over the 30 minutes. Its fault check took 742 s, of which the crossed trim outputs took 740 s: that fault reruns the model bench at the three corners one after another (225, 354 and 158 s). `make model-corners` now types the files out before the sign-off, from the block and switching runs alone (82 s on 3 cores, 190 s of CPU), and the bench in the sign-off reads them, so those runs are made once and the fault's chain loses them (213 s in that run).

## Logic bench

bench/logic_tb.sv and bench/reset_tb.sv check the control logic inside the real-number model, through tools/logic_bench.py. The figures here come from that command, or from Icarus runs of the same files, on the model and the RTL on the way to commit bc778a0, and the slips below were rerun on that commit's bench.

- **Force inside a generate block.** The stuck comparator cases first forced cmp from an `if` generate block on the case's parameter. Icarus 13 then rejected the model's continuous assignment to cmp ("Variable 'cmp' cannot be driven by a continuous assignment"), although the same force from a plain initial block elaborates. The force now sits in an initial block behind an `if` on the parameter.
- **String parameters in Icarus.** The case script was first chosen by comparing a string parameter with string literals. Icarus stopped with a failed assertion in its constant evaluation (eval_tree.cc, unequal lengths). The script is now an enum parameter.
- **Verilator lint.** With -Wall, Verilator reported SYNCASYNCNET for every signal that a continuous check waits on (on, closed, out) and that the falling-edge comparison also reads, and for rst_n. The comparison now runs as a forever loop in an initial block rather than an always block on the clock edge, and the bench lints clean apart from the DECLFILENAME waiver around logic_case, which shares the bench's file.
- **A falling edge at time zero.** With the clock set to 0 in an initial block, Icarus sees an edge from x to 0 at time zero, and the first comparison ran before reset with every output unknown (6 failures in each of the 8 cases). The comparison now starts once rst_n is low.
- **Counts printed too early.** Each case first printed its count when its stimulus ended, while its continuous checks ran on until the last case ended. On the planted fault the case lines added up to 499 against a total of 962 in Icarus, and the command stopped on the mismatch. Each case now prints its count from a final block.
- **A check on a rise of bypass.** The check that bypass never rises out of reset was first an always block on bypass that also read rst_n. Verilator then reported SYNCASYNCNET for rst_n in every case, as it had for the falling-edge comparison. The check is now a forever loop that waits for a rising edge of bypass and fails it unless rst_n is low.
- **Reset by a declaration initialiser.** A scratch copy of reset_tb with `logic rst_n = 1'b0` in place of the initial block found 7 outputs unknown (every output of ctrl and the model's cal_done, out being a real), which is the case of the design review's R15. Driving rst_n to 0 at time zero from an initial block happened to work in Icarus, but the order of processes at time zero is not defined, so the bench drives it 1 ns in.

Scratch copies of the RTL and the model, each with one slip, all failed logic_tb in Icarus (failed checks in brackets): the decision inverted (962), the LSB trial skipped (700), cal_done one edge late (15), en ignored (24), a second channel on with channel 3 (52), trim left out of the reset (1117), the channel set on the last trial edge instead of the next (24), TURN_OFF_NS of 40 ns so that channels overlap (76), no count of range entries (5), and a wait of 15 cycles (212). With cal_done left out of the reset, the reset test found 2 unknown outputs (cal_done of ctrl and of the model) and logic_tb 621 failed checks.

Scratch copies of the RTL of commit 122884d with a slip in bypass failed logic_tb in Icarus as well: bypass never falling (1036), low in reset (166), falling one edge late (9), and set again on the edge after cal rises (1036, the rise check failing once in each of the 8 cases). With bypass left out of the reset, the reset test found 1 unknown output (bypass of ctrl) and logic_tb 166 failed checks.

## Sixteen-channel configuration

bamchanmux16 is a second top of the same IP: cells/bamchanmux16.spice places tarray16 with the eight-channel buffer, trim DAC, bias and calibration switches, and ctrl runs with CHANNELS = 16 (build/rtl/bamchanmux_ctrl16.vvp, built by `make rtl` with `-P bamchanmux_ctrl.CHANNELS=16`). Its rows are the project's own in signoff/bamchanmux16.toml, at the specification's limits. The benches are bench/scan16.sp (calibration, then one 4 us dwell on each channel in sel order, each on its class's source, the high class with 1 pF on its pin, every change into and out of the high class 0.6 V), bench/leak16.sp, bench/settle16.sp and bench/xtalk16.sp.

### Shunt sizes and the leakage split

The table cells/tarray_sizes.txt gives each class its shunt. The stiff class has the widest one (4/0.5), because a 1 kohm source is the likeliest aggressor and its off middle node should sit hardest on ground. Its junction loads only a stiff source. The high class has the smallest (0.42/1), which leaks least onto a 100 kohm source and adds the least junction to charge. The standard class keeps the eight-channel 1/0.5. S1 and S2 are the eight-channel sizes in every class. Within our benches the stiff class's width buys no isolation: the crosstalk deck on the schematic at ff_hot read -150.68 dB from a stiff aggressor into the high channel both with the stiff shunt at 4/0.5 and with it at 1/0.5 (`signoff sim --schematic` on commit 65300b7 and on a copy with the one size changed), because with either size the T holds the crosstalk some 70 dB inside the row. The wide shunt is kept as margin against coupling that the benches leave out (substrate and package), since its junction loads only a 1 kohm source and its leakage is not what sets the row.

The leak deck with the currents read at each S2's mx terminal and at the shunt's source (a copy of the leak16 run folder with zero-volt sources added to the schematic of tarray16, ff_hot, 105 C, 1.98 V, high channel 13 selected at 0.7 V on 100 kohm, the other fifteen at 0.1 V, on commit f0d3151's tree) gives 462.7 pA drawn from the selected source. The fifteen off S2 devices draw 433.4 pA of it from mx (93.7 %), the channel's own shunt 7.0 pA (1.5 %), and the rest (22 pA) goes to the channel's own junctions and the other loads on mx. The shunt therefore sets neither the leakage nor its fault, and the leak row's lever is the off S2 devices. The same run put 46.4 uV on 100 kohm, as the review estimated from the eight-channel deck.

### Settling of the high class

On the schematic of tarray16 at ss_cold (settle16 deck, `signoff sim --schematic` on the tree that became commit 0a66530), the high class missed the 2 us row: 1.61 us rising onto it and 2.165 us falling onto it, against 1.215 and 1.30 us on the standard class. We recorded three attempts, each on a copy of that run's deck.

1. **Array.** The high class's S1 and S2 at half width (1.5/0.5 NMOS, 0.5/0.5 PMOS) gave 1.64 and 2.16 us. Their junctions are a few fF against the 0.9 pF on mx and the 1 pF on the pin, so the array is not the lever.
2. **Precharge of mx.** An ideal 2 kohm switch from mx to 0.4 V, closed for 10.5 ns in each dead time, stands for the most that a precharge through SP could give. It took the rise to 1.305 us and left the fall at 2.175 us, so it was not built.
3. **Buffer.** The waveforms of the falling step showed the cause. mx and the pin shared their charge within 30 ns as expected, but while out slewed down, mx fell on to 0.067 V, 33 mV under the source, and then recovered through 100 kohm on 1.9 pF for another 1.2 us. The fold sinks carry 15 uA and the tail 20 uA, so the input device that takes the whole tail cuts its fold cascode off, and fp rose from 0.18 to 1.25 V, up to the tail node. That device then sits in triode, and its gate channel couples the tail's fall back onto mx. A clamp on each fold node now carries the excess to ground.

A pair of lvt NMOS diodes across fp and fn gave 1.84 us (5/0.5), 1.865 us (1/0.5) and 1.83 us (20/0.5), but with it the follower, noise, supply rejection, crosstalk and stability decks found no DC solution at ss_cold (ngspice fell through gmin and source stepping to a transient operating point, which the check RC rejects). More Newton iterations, more gmin and source steps, rshunt and a 20 kohm resistor in series with each diode did not help. A standard-threshold NMOS diode (5/0.5) from each fold node to ground converges in every deck. It gave 1.62 us rising and 1.365 us falling on the schematic at ss_cold, and on the extracted tarray16 1.62, 1.75 and 1.535 us at tt, ss_cold and ff_hot (settle16 deck on the tree of commit f0d3151). The rising step onto the high class is now the slowest, set by the charge shared between mx and the pin and the slew up.

At ff_hot, 105 C and 1.98 V each clamp draws 6.4 and 7.0 nA with fp and fn at 0.242 and 0.247 V (the split run above), against 15 uA in each sink. A tenth of that as mismatch would move the offset by a few uV at 105 C.

The clamp changes the buffer of both tops, so the eight-channel configuration was run again. Every short bench of signoff/bamchanmux.toml at the three CI corners (`signoff sim` with no mismatch on the tree of commit f0d3151) met its row. Against the CI run on commit 06d87ed, settling fell from 1.00, 1.30 and 0.85 us to 0.825, 1.095 and 0.65 us at tt, ss_cold and ff_hot, the scan error moved from 0.056, 0.044 and 0.143 mV to 0.0572, 0.0430 and 0.1376 mV, the bias start-up at ss_cold from 14.2 to 13.98 us, and the other figures by less than 1 %. The model's corner files were typed out again by `make model-corners`, and its slew rate rose from 0.811, 0.638 and 1.077 V/us to 1.221, 0.879 and 1.747 V/us at tt, ss_cold and ff_hot. The clamps draw a few nA at the first stage's operating point, so `make headroom` was not run again.

### Leakage operating points at ss, 105 C and 1.62 V

With sixteen channels one operating point or another of the leak16 deck fell through to a transient at ss, 105 C and 1.62 V, a different one in different runs (one point of twelve in each of two runs). The deck now solves a rejected point again at gmin 1e-14 S with 1000 Newton iterations. Both failing runs then gave every figure (25.8 uV for the high class unpatched, 30.2 uV with the planted fault). The gmin of 1e-14 S adds about 7 fA at each node of the selected path, some nanovolts on 100 kohm.

### Planted fault

tests/faults/standard_s2_short.patch types the standard class's S2 at 3/0.15 and 1/0.15 in the table, and its build types out the schematics and draws the layout again. In signoff's fault check of the CI run on commit ae1e548 the high class reads 58.01 and 58.01 uV at tt, 29.98 and 29.97 uV at ss_cold, and 133.81 and 133.95 uV at ff_hot (1.62 and 1.98 V each, 105 C), against 70 uV, so the row fails at ff_hot, where the eight short S2 devices leak most. The unpatched array reads 33.93, 25.73 and 46.44 uV at the same corners. A first look on a patched copy of commit f0d3151 gave the same figures, except that its point at ss_cold and 1.62 V was lost before the retry above.

### CI time

The first CI run with the second configuration (`.ci/run` on a clean clone of commit 0ff34f9 with an empty HOME, beside the shared folder and with nothing else running, 2026-12-26) ended in SIGNOFF PASS on all four configurations, but took 32 min 17 s on 8 cores and 204.6 core-minutes of CPU (user 12114.1 s, system 164.0 s), over both limits. `make test` took 1937 s. The eight-channel spec check took 1254 s and its five fault reruns 436 s, the sixteen-channel spec check 1639 s and its fault rerun 214 s, the two side by side. Time was then taken from the decks, with every check, draw and corner kept:

- **Circuit read in once.** Each `reset` reads the whole deck and the kit's models in again, about 5 s a time. The leak16 deck took 95 s for twelve operating points of 2 to 4 s each. The leak16, xtalk16, xtalk, follower and stability decks now set their sources, resistors and trim code with `alter` and read the circuit in once. leak16 took 54 s on the same run folder. At the three CI corners every figure of these decks is the one of the CI run on commit 0ff34f9 to the digits signoff prints (`signoff sim` of each deck on the tree of commit 1fa4dc7).
- **Longer steps in the calibration and scan decks.** The calibration deck now steps at up to 100 ns instead of 25 ns, and ends at 77 us, 0.5 us after its last window. On all 60 draws of the three corners (`signoff sim signoff/bamchanmux.toml cal --samples 20 -j 8`) the offset after calibration moved by at most 8.2 nV and the offset before trim by at most 3 pV against the CI run on commit 0ff34f9, and the 60 draws took 3187 s of CPU, 53 s a draw, where one draw of the previous deck took 60 to 79 s of CPU on this machine. Both scan decks step at up to 100 ns as well, and their errors moved by at most 30 nV at the three corners.

A second run the same way on commit ae1e548, with these changes, took 26 min 12 s on 8 cores and 171.7 core-minutes of CPU (user 10169.2 s, system 132.9 s, `/usr/bin/time -v`) and ended in SIGNOFF PASS on tarray, tarray16, bamchanmux and bamchanmux16. `make test` took 1572 s. The eight-channel spec check took 851 s and its fault reruns 383 s, and the sixteen-channel spec check 1267 s and its fault rerun 214 s, niced beside the other. The decks changed since the first run give its figures as compared above, and its scan errors moved from 0.0572452 to 0.0572393 mV at tt and from 0.137621 to 0.13765 mV at ff_hot. On 2 cores the same CPU time would take about 86 minutes, within the 120 minutes of CI there.

