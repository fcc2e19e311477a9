Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete case against the requirements, recomputed by hand from the kit's model cards, and fixed in the plan before design work began. The second table holds three cases from a later reading of the plan, each checked against the built circuit by the shortest simulation that shows it. The third holds the review of the buffer before it is drawn, R17 to R20, the fourth a reading of the reworked buffer at its weakest corners, B1 to B5, and the fifth the review of the sixteen-channel plan, R21 to R24.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.62 V a standard PMOS pair stops following near 0.5 V. An lvt pair on a plain NMOS mirror load loses the bottom of the range at its fast corner and 105 C.
     - Serious
     - lvt PMOS pair folded into NMOS cascodes whose sources sit near 0.2 V. Its well was first on the common source and is now on vdd (review of the buffer for release, R17).
     - The scan rows, whose dwells reach 0.1 and 0.7 V at every corner, the follower rows over 0.05 to 0.75 V, and the crossings run. The scan and follower_range are met at every CI corner and crossing: 16.07, 9.95 and 18.93 uV at tt, ss_cold and ff_hot against 70 uV (the CI run on commit f01b717), and at most 42.6 uV at the crossings (fs_hot).
   * - R2
     - A keep-or-clear search leaves up to a full step of residual, and the step grows to 0.31 mV at 105 C. With a 74 dB comparator the offset reaches 0.68 mV at ff_hot.
     - Serious
     - A half-unit DAC cell that is on only in calibration, more than 90 dB of open-loop gain, and DAC units matched to 1.5 %.
     - offset_cal over 20 draws at each corner, and offset_untrimmed for the trim range. No row gates the open-loop gain. The datasheet's buffer deck measures it at 0.4 V outside CI: 101.7, 103.2 and 97.9 dB at tt, ss_cold and ff_hot.
   * - R3
     - At the ends of the range the gain error and common-mode error add to the offset, giving 0.79 mV against 0.67 mV at ff_hot.
     - Serious
     - A budget per level, with a CMRR target of 76 dB and a static error target of 50 uV at 0.1 and 0.7 V.
     - function_typical and function_corners, whose scan visits eight levels. The static error target is the stretch row follower_static: 11.74, 7.59 and 15.91 uV at tt, ss_cold and ff_hot (the CI run on commit f01b717), and at most 18.7 uV at the crossings (fs_hot). No row gates the CMRR. The datasheet's buffer deck gives it from the offsets at 0.1 and 0.7 V outside CI: 88.5, 92.2 and 88.9 dB at tt, ss_cold and ff_hot.
   * - R4
     - 0.1 fF from an aggressor to mx gives -77 dB at 0.4 V, and the 0.7 V case was never run.
     - Serious
     - S1 and S2 sized for 10 kohm at 0.7 V and ss_cold, at most 0.03 fF from each input to mx (carried in the schematic's wire loads until the array was drawn), and in the drawn array mx on metal3 between grounded lines over a grounded metal2 plane.
     - The xtalk rows, run with the selected channel at 0.1, 0.4 and 0.7 V on the extracted array at the CI corners and at the nine crossings. No input couples to mx above the extraction's floor of 0.0012 fF (design notes, extracted coupling and wiring).
   * - R5
     - With the output at 0.1 V and 105 C the second stage gives about 24 dB, so 74 dB of overall gain is out of reach there.
     - Moderate
     - The gain target became a static-error target, and the folded-cascode first stage carries the gain.
     - The scan rows, and the stability row at 0.1, 0.4 and 0.7 V.
   * - R6
     - A weak-inversion pair slews at 4 pi n UT GBW, about 1 V/us at 3 MHz, so the settling margin was overstated.
     - Moderate
     - GBW of 4 MHz at ss_cold and a slew rate of at least 1.2 V/us.
     - The settle row: 1.06, 1.39 and 0.91 us at tt, ss_cold and ff_hot against 2 us (the CI run on commit f01b717), and at most 1.495 us at the crossings (sf_cold). Neither target is met at every corner by the built buffer, and neither is a row. The loop crosses at 2.37, 1.88 and 2.99 MHz at tt, ss_cold and ff_hot, and the slew rate is 1.12, 0.71 and 1.63 V/us, the slower edge at each (datasheet's buffer deck, outside CI). The settling time carries the consequence, and it is met.
   * - R7
     - At ss_cold, 1.62 V and 0.7 V a unit-size SF puts a pole near 21 MHz and costs 23 degrees.
     - Moderate
     - SF and the Cc switches are lvt transmission gates with their pole above ten times GBW.
     - The phase_margin row at 0.7 V output. In the built buffer a minimum standard-threshold SF was also tried and cost no margin, because the weak-inversion pair puts little capacitance on the inverting input (design notes).
   * - R8
     - After the last bit the output sits at a rail, and cal_done rose before the buffer had recovered and settled to the first channel.
     - Moderate
     - Cc held at its follower charge in calibration, SP held one cycle after cal falls, and cal_done raised three cycles after the first channel closes.
     - cal_time, and the first dwell after calibration, which counts in scan.error_mv.
   * - R9
     - A balanced comparator decision between the bridge thresholds became an unknown bit in the logic and voided the run.
     - Moderate
     - The comparator bridge has in_low equal to in_high.
     - The cal rows over 60 draws.
   * - R10
     - CI counted 60 calibration-length runs where about 100 are needed, at a run time that passes 30 minutes.
     - Moderate
     - Search transients at reltol 1e-4, microvolt figures from operating points or windows, drift by operating points with the code held, and a scan of 16 dwells.
     - The time of the CI run, recorded in the design notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The stability bench drove the buffer from an ideal source. In use mx sees the source and two gates, and the input pair couples the inverting input to mx, which adds a pole-zero pair near crossover and costs about 25 degrees.
     - Serious
     - The stability bench also runs with the selected channel and its 10 kohm source on mx, and prints the worse of both. The pair runs in weak inversion with its well on the common source, so its coupling is far below the 1 pF assumed, and the source costs about 3 degrees (stability deck in the CI run of 2026-12-24, schematic).
     - The phase_margin row at 0.1, 0.4 and 0.7 V with both sources.
   * - S2
     - A controller that takes sel and en only after cal_done closes its reset channel at the end of calibration, so the first conversion reads the wrong channel, and a channel closes even with en low.
     - Moderate
     - sel and en are taken on the edge that opens SP and on every edge after, and every channel stays off while en is low. The cal and scan benches select a nonzero channel from reset, with the other channels at other levels.
     - The cal rows and the scan's first dwell.
   * - S3
     - With only its output plate moved, Cc still loads the first stage in calibration, so a trial after one of the opposite sign cannot recover within a bit, and a draw far from mid-code ends well outside 0.6 mV.
     - Serious
     - Both plates of Cc are switched out in calibration and held at their follower voltages (vref and a replica of the second stage's gate bias), and the first-stage output is reset to that replica at the start of each trial by a one-cycle pulse (eq) from the logic.
     - offset_cal over 20 draws at each corner.

Review of the drawn array, model and logic steps
------------------------------------------------

Before the array was drawn and before the model, logic and flow were started, the specification, the plan, the first review and the array's netlist were read again, with short runs of the kit's devices (gmin, Verilator, Yosys) and a run of every bench at nine crossings on the landed netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At tt with a 0.25 mV step and +0.10 mV of systematic offset, a model that leaves out the half-unit cell ends one code low and 0.25 mV off the transistors. Run at the model's own code, the transistors give the same value, so a model bench that compares at one code reads about zero.
     - Serious
     - The model bench calibrates the transistors too (one run a corner), compares the two codes, and compares each side's settled output at its own code. The comparator offset of the model comes from a block run in the calibration configuration.
     - model_agreement at each corner. The model bench calibrates the transistors once a corner through the top and the model through the RTL, prints both codes and compares each side's settled output at its own code. Both sides ended at codes 31, 34 and 29 at tt, ss_cold and ff_hot, and model.error_mv read 0.0115, 0.0264 and 0.0204 mV (signoff sim of the model bench, commit 860881d).
   * - R12
     - ngspice's default gmin of 1e-12 S across each junction adds about +15 pA at tt, 25 C and 1.62 V, where the devices leak -0.64 pA, so the largest source resistance reads 4.9 Mohm instead of 113 Mohm.
     - Serious
     - The leak bench runs at gmin 1e-15, checked once at 1e-16.
     - leak_shift on the extracted array. At tt, ss_cold and ff_hot, 105 C and both supplies, the leak deck at gmin 1e-16 agreed with 1e-15 within 0.005 % (design notes, gmin check of the leak row).
   * - R13
     - A wire under the shielded mx or one crossing over it couples about 0.05 fF and leaves xtalk met, and two trim bits crossed do nothing near codes 31 and 32, so neither planted fault as first described is caught.
     - Serious
     - The layout fault runs an input wire of an unselected channel parallel to mx on mx's own layer, long enough to fail at every corner. The model fault is a slip that changes the transistors at any code (fp and fn crossed at the trim DAC).
     - The fault input_beside_mx takes the metal3 track above mx for the input of channel 0. It puts 9.0 fF between in0 and mx, and xtalk reads -54.6, -53.9 and -51.5 dB at tt, ss_cold and ff_hot (signoff sim on the patched copy). The model fault trim_outputs_crossed crosses fp and fn at the trim DAC's instance in the top. On a patched copy at tt the transistors' search ran to code 63 while the model, whose block runs wire the blocks themselves, ended at 31, and model.error_mv read 7.38 mV (signoff sim of the model bench on the patched copy).
   * - R14
     - Two more CI corners add about 44 calibration-length runs, and the extracted array, model bench, flow and Verilator builds add the rest, an estimated 29 to 34 minutes against the 30-minute aim.
     - Moderate
     - CI is timed once the array is drawn, and a crossing becomes a CI corner only against that timing.
     - The CI run on commit fc6040e with the extracted array took 16 min 22 s on 8 cores (design notes, run times). Every row of the specification is met at all nine crossings, so none became a CI corner. With the model bench, the logic bench, the flow and four faults, the CI run on commit b0b2c34 took 22 min 34 s, and five corners would pass the 30-minute aim by the plan's 5.5 minutes a corner.
   * - R15
     - Verilator with --timing stops on three width warnings in the control logic. cal_done rises on the 69th rising edge after reset release in Icarus, where the plan says 70 cycles. A reset test that starts rst_n low through a declaration initialiser gives Icarus no falling edge.
     - Moderate
     - bit_index sized in the RTL, the RTL's count used everywhere, and the reset test driving rst_n from an initial block.
     - bit_index now counts down from the trim MSB at the RTL's own width, and Verilator lints the RTL, the model and the logic bench clean with -Wall (one DECLFILENAME waiver in the bench). logic_bench checks cal_done on the 69th edge in Icarus and Verilator, with 0 failures in each, and reset_tb drives rst_n from an initial block and finds 0 unknown outputs (signoff sim of the logic bench, commit 03b4ba8).
   * - R16
     - At ff, 1.98 V and -40 C the scan prints 0.0116 mV against 0.67 mV, which signoff reads as a missing unit prefix and fails as not measured.
     - Moderate
     - The scan and cal benches declare their mV figures as printed.
     - function_corners and offset_cal in CI, and the scan at the crossings.

Review of the buffer for release
--------------------------------

Before the buffer is drawn, the follower mend, the noise, the trim and the drift were worked against the built circuit by .noise, operating points at the trim's end codes, and the calibration's reading of the nominal draw.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - At sf_cold the trim's effect at 0.7 V was 9.9 % larger than at 0.4 V, because the tail lost current near the top of the range. A 3-sigma pair offset (2.9 mV) calibrated at 0.4 V then errs by about 0.29 mV at 0.7 V, and no row saw it.
     - Serious
     - Long, low-density lvt current sources (the tail W=256, L=4) on one filtered gate line, so the tail keeps its current over the range.
     - The own row trim_tracking on the follower deck at codes 0, 32 and 63 and 0.1, 0.4 and 0.7 V, at most 0.16 mV: 73.7, 126.3 and 63.3 uV at tt, ss_cold and ff_hot (the CI run on commit f01b717), and at most 141.4 uV at the crossings (ss_cold_passlow). The scan on five fixed-seed mismatch draws at ss_cold and ff_hot outside CI: the worst of the ten draws is 0.1245 mV at ff_hot and 0.1234 mV at ss_cold, against 0.67 mV (`make scan-mismatch` on commit 43ff3af, 2026-12-25).
   * - R18
     - .noise of the top gave 171, 194 and 152 uV rms at tt, ff_hot and ss_cold against half an LSB (70 uV), and an ideal filter on every bias line left 132 uV at tt.
     - Serious
     - A kit RC filter on each bias line, degenerated fold sinks, a wider pair, wider Cc switches and SF, and 10.8 pF of the block's own at out. The IP's figure leaves out the source's noise, which the datasheet gives beside it.
     - The own row noise on the noise deck (.noise of the continuous-time follower, 10 Hz to 1 GHz), which lists its five largest contributors: 50.0, 41.5 and 61.2 uV rms at tt, ss_cold and ff_hot (the CI run on commit f01b717), and at most 62.7 uV at the crossings (ff_hot_low). Two recorded attempts (design notes, buffer for release).
   * - R19
     - At fs_cold codes 63 and 0 spanned -5.80 to +5.46 mV at 0.4 V, 3.64 sigma of a 1.5 mV offset.
     - Moderate
     - The unit current raised with gm1 (25.7 nA at tt) through a wider DAC output in the bias cell.
     - The own row trim_window, at least 6.0 mV on each side of code 32: 8.23, 7.37 and 9.06 mV at tt, ss_cold and ff_hot (the CI run on commit f01b717), and at least 7.16 mV at the crossings (ff_cold).
   * - R20
     - The nominal draw's correction is at most about 0.6 mV, so a CTAT share set on it would mostly cancel the systematic term, not the pair's random share.
     - Moderate
     - The systematic term first. The load mirror's low-voltage cascode brought the offset before trim at 0.4 V to -0.357 mV at tt.
     - offset_drift on 20 draws at tt: 3.90 uV/C worst of 20 draws against the stretch limit of 5 uV/C (the CI run on commit f01b717). With the stretch limit met, neither longer fold sinks nor a CTAT share was built, so the 3 mV series source that would set it was not run.

Reading of the reworked buffer
------------------------------

The reworked buffer was read again at its weakest corners with operating points and short transients, before it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss_cold the sink gate line (353 kohm on 9.9 pF) was 29 mV low 20 us after the start of a 10 us supply ramp, about a fifth of the sink current, and within 1 % only at 31 us. The start-up row read only the bias cell's output (9.86 us), and calibration started with the line still 7 mV low in the calibration deck's 2 us ramp.
     - Serious
     - A switch across each filter resistor, closed by ctrl's bypass output from reset until cal rises, so the lines start with the bias cell.
     - bias_startup now reads both bias cell outputs through the deck's sources and the three filtered lines and the trim DAC's gate line through their nets, each against its 1 % band, with bypass driven as ctrl drives it: 12.66, 14.18 and 12.26 us at tt, ss_cold and ff_hot (`signoff sim`, commit 8c617d5). The planted fault bypass_swapped holds the switches open during start-up and fails the row at every corner (23.24 to 27.44 us on a patched copy). The logic bench checks bypass at every falling edge.
   * - B2
     - The fold sinks were in triode at ff_hot (vds 127.1 mV against vdsat 133.0 mV at 0.4 V, gm/gds 6.2) and 9 mV above vdsat at tt. The same operating points showed the load mirror's diode-side cascode in triode at ff_hot.
     - Moderate
     - The sinks' degeneration from 6 to 4 kohm, and a fourth unit and a narrower diode in the cascode bias, so the sinks gained about 40 mV while the pair kept its room at 0.05 V. The load cascode widened to 128/1 with its bias diode at a 36th of its density and the loads at 12/2.
     - `make headroom` (outside CI, device operating points): at least 34.2 mV of vds - vdsat for every first-stage device at 0.1, 0.4 and 0.7 V, code 32, at the three corners and the nine crossings (commit 972699a). follower_range at the crossings (doc/crossings.md). Four recorded attempts (design notes, buffer mended).
   * - B3
     - The output source's filter capacitors were standard-threshold PMOS in depletion (|Vgs| 0.37 to 0.73 V against |Vth| 0.93 to 1.17 V), about 0.18 pF each, so that line's pole sat at 263 kHz, and the pgate pole was 72 kHz rather than the 40 kHz of its comment.
     - Moderate
     - Four 1.8 pF MIM units on the output source's line. The comments give each line's pole at tt and ss_cold from an AC run at the operating point.
     - `make headroom` prints the three poles at every corner: 82, 63 and 61 kHz at tt and 90, 59 and 52 kHz at ss_cold for pgate, vbnf and sgate (commit 972699a). The noise row in the CI run (README).
   * - B4
     - The noise deck printed its operating-point check and then the noise figure whatever the check read, so a failed operating point would still have given a figure.
     - Moderate
     - The figures are printed only when the check RC reads 1 V, as in the supply rejection deck.
     - The noise row, which reads not measured without a figure. A copy with the check forced to fail printed no figure.
   * - B5
     - Found while closing B2: eq set o1 to a fixed 5 uA replica, which left out 0.6 V above the read threshold at ff_hot, so a trial with 17 uV at the input could not cross the threshold within its eight cycles. The transistors kept a bit that the model and the static trip clear, and model_agreement read 0.311 mV at ff_hot.
     - Serious
     - The eq level from a sixteenth of the whole output stage, so o1 at vg2 balances source and driver.
     - model_agreement at every CI corner: codes 31, 31 and 30 on both sides, error 0.00898, 0.0108 and 0.01505 mV (design notes, buffer mended), and the CI run in the README.

Review of the sixteen-channel plan
----------------------------------

The plan for the sixteen-channel top was checked on the eight-channel deck with sixteen channels emulated, before tarray16 was built. What covers each finding was then run on the built top.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At 105 C with the selected channel at 0.7 V, the fifteen off S2 devices carry 94 % of the leakage onto a high source (583 pA at sf, 58 uV on 100 kohm), and a narrow shunt saves 4 pA. A fault planted on the shunt would have passed the leakage row.
     - Serious
     - The shunt is sized for isolation and for the charge its own channel draws. The leakage lever is the off S2 devices, and the planted fault types the standard class's S2 at L = 0.15 um.
     - The own row leak_shift of signoff/bamchanmux16.toml, one channel of each class at both ends of the range, 105 C and both supplies. On tarray16 at ff_hot the off S2 devices draw 433.4 of the 462.7 pA from the high source, and its shunt 7.0 pA (design notes, sixteen-channel configuration). In the CI run on commit ae1e548 the row reads 33.9, 25.7 and 46.4 uV at tt, ss_cold and ff_hot, and the planted fault standard_s2_short 133.95 uV at ff_hot against 70 uV.
   * - R22
     - At ss_cold on the eight-channel top, 100 kohm with 1 pF on the source settled in 2.27 us. mx holds about 0.9 pF and shares it with the pin.
     - Serious
     - The high class's row carries 1 pF on the pin, both directions. Of the three recorded attempts, narrower high-class switches and a precharge of mx did not reach the row. The cause was the buffer's fold node rising into the tail in a large step, so that the input device's gate channel kicked mx 33 mV past the source. A diode clamp on each fold node, on both tops, removed it.
     - The own row settle of signoff/bamchanmux16.toml on the extracted tarray16: 1.62, 1.75 and 1.535 us at tt, ss_cold and ff_hot (the CI run on commit ae1e548), and at most 1.795 us at the crossings (fs_hot). The eight-channel settle row fell to 1.095 us at ss_cold with the same clamp. Three recorded attempts (design notes, sixteen-channel configuration).
   * - R23
     - At ff_hot a 100 kohm victim lost only 4 to 6 dB at 10 MHz, not 20 dB, because the 0.9 pF on mx caps its impedance. 0.1 fF from an input to mx gave -92 dB at 10 MHz but -80 dB near 3 MHz.
     - Serious
     - The row takes the peak of a sweep from 1 kHz to 100 MHz, and the 0.03 fF budget from each input to mx stands.
     - The own rows xtalk and xtalk_stretch of signoff/bamchanmux16.toml, each stiff channel in turn off from 50 ohm into high channel 13 at 0.1, 0.4 and 0.7 V: -149.2, -150.2 and -148.0 dB at tt, ss_cold and ff_hot (the CI run on commit ae1e548), and at most -147.3 dB at the crossings, where three crossings peak near 6.3 MHz and the others at the top of the sweep. The extraction of tarray16 holds no coupling capacitor from any input to mx, against the 0.03 fF budget (design notes, switch array layout).
   * - R24
     - CI took 28 min 21 s on 8 cores with 1 min 39 s to spare, and the second configuration adds about 25 core-minutes.
     - Moderate
     - The two configurations are signed off side by side, the sixteen-channel run niced, so it uses the cores that the eight-channel run leaves idle, and time is taken from the decks.
     - The first CI run with the second configuration took 32 min 17 s and 204.6 core-minutes. Reading each deck's circuit in once and longer steps in the calibration and scan decks, with every check, draw and corner kept, brought `.ci/run` on commit ae1e548 to 26 min 12 s and 171.7 core-minutes on 8 cores (design notes, run times).

