* Two-stage Miller buffer amplifier, folded lvt PMOS input, trim at the fold

.subckt opamp vdd vss inp inn out fp fn ibias cal eq vref

* BIAS DISTRIBUTION
* The bias cell sinks 5 uA from ibias. Low-threshold PMOS keep the pin and
* the tail's drain clear of the rails at ss_cold and 1.62 V.
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference
xpsink vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA to the fold bias
xpcas vcasn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA to the cascode bias
xprep vg2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA to the output replica
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a fold sink
xncas vcasn vcasn casx vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode density over 5, folds sit just above the sinks' saturation
xncasb casx vcasn vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ sink density, in triode
xnrep vg2 vg2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ second stage at 1/8, its gate bias

* INPUT PAIR
* The n-well sits on the common source, so the pair sees no body effect and
* its well capacitance is bootstrapped.
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
xinp fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1.25 ad=58 as=58 pd=400.6 ps=400.6 $ 250 um2 for 1.5 mV, wide for weak inversion
xinn fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1.25 ad=58 as=58 pd=400.6 ps=400.6 $ 250 um2 for 1.5 mV, wide for weak inversion

* FOLD
xsinkp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 10 uA, wide for 0.1 V of headroom, large for matching
xsinkn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 10 uA, wide for 0.1 V of headroom, large for matching
xcasp o1 vcasn fp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, 5 uA
xcasn mir vcasn fn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, 5 uA
xloadn mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ standard Vt matches twice as well, keeps its pole near 9 MHz
xloadp o1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 mV of offset

* OUTPUT STAGE
xdrive out o1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ weak inversion, gain at 0.1 V and 105 C
xsource out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA

* COMPENSATION
* In calibration both plates leave the loop and are held at their follower
* voltages at 0.4 V, so the stage decides as a bare comparator and Cc
* returns with the right charge.
xcc ccout ccin sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, loop crosses near 2.7 MHz
xccon_n ccout calb out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, sets the zero with Cc
xccon_p ccout cal out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8
xcion_n ccin calb o1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8
xcion_p ccin cal o1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8
xcoref_n ccout cal vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate only
xcoref_p ccout calb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate only
xciref_n ccin cal vg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate only
xciref_p ccin calb vg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate only

* EQUALISATION
* Before each trial the first-stage output is set to the replica bias, so a
* decision never starts from the last one's overdrive.
xeq_n o1 eq vg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge on o1
xeq_p o1 eqb vg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge on o1

* CONTROL INVERTERS
xicaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xieqn eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xieqp eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends opamp
