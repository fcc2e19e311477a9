* Two-stage Miller buffer amplifier, folded lvt PMOS input, trim at the fold

.subckt opamp vdd vss inp inn out fp fn ibias cal eq vref bypass

* BIAS DISTRIBUTION
* The bias cell sinks 5 uA from ibias. The mirrors are long, low-density lvt
* devices, so the tail keeps its current near the top of the input range at
* ss_cold and 1.62 V. The gate line is filtered, because the bias cell's
* noise would otherwise reach the output through the tail and the sinks.
* Each filtered line has a switch across its resistor, closed by bypass
* from reset to the start of calibration, so the lines start with the bias
* cell instead of 300 kohm later (20 to 30 us at ss_cold).
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 5 uA reference
xrfp ibias pgate vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 300 kohm, pole 82 kHz at tt, 90 kHz at ss_cold
xbpn ibias bypass pgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its opening kick stays inside the 1 % band
xbpp ibias bypassb pgate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, the line sits 0.8 V below vdd at ss_cold
xpsink vbn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 5 uA to the sink bias
xpcas vcasn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 5 uA to the cascode bias
xpsref nsref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 5 uA to the output source bias

* sink bias, a third of a sink with three degeneration units
xnbias vbn vbn nb0 vss sky130_fd_pr__nfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrnb0 nb0 nb1 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrnb1 nb1 nb2 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrnb2 nb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrfn vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 300 kohm, pole 63 kHz at tt, 59 kHz at ss_cold
xbnn vbn bypass vbnf vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfn0 vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inverted at every corner, about 0.7 pF each
xcfn1 vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcfn2 vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcfn3 vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
* A diode at about a sixth of the cascode's density over four degeneration
* units carries 5 uA. Four units at 5 uA drop 20 mV more than a sink's unit
* at 15 uA, and the density adds the rest, so the sinks keep at least 34 mV
* above their saturation voltage at every corner. A higher fold would cost
* the pair its room at 0.05 V at fs_hot.
xncas vcasn vcasn cs0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xrcs0 cs0 cs1 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrcs1 cs1 cs2 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrcs2 cs2 cs3 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
xrcs3 cs3 vss vss sky130_fd_pr__res_high_po w=1.41 l=16.7

* load cascode bias
* A diode at a 36th of the cascode's density over a replica of the load
* degeneration. The diode side's cascode must fit between the load's gate
* and drain, and the lvt loads have only 0.19 V of threshold at fs_hot, so
* the cascodes are wide for a low saturation voltage. The split leaves at
* least 34 mV to the cascode at fs_hot and 46 mV to the loads at fs_cold.
xncasp vcasp nsref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xpcbias vcasp vcasp pcr vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xrpcb vdd pcr vss sky130_fd_pr__res_high_po w=1.41 l=80

* output replica
* A sixteenth of the output stage sets the level of eq. With o1 at vg2 the
* driver then sinks what the source gives, so each trial starts near the
* output's balance and a small input still decides within its eight cycles.
* A fixed 5 uA here left out 0.6 V above the read threshold at ff_hot.
xprep vg2 sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a sixteenth of the output source
xnrep vg2 vg2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ a sixteenth of the driver

* output source bias
* The output source is short and dense, so it has a gate line of its own
* with its own filter.
xnsref nsref nsref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsmir psd nsref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsdiode psd psd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a sixteenth of the output source
xrfs psd sgate vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 300 kohm, pole 61 kHz at tt, 52 kHz at ss_cold
xbsn psd bypass sgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsp psd bypassb sgate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfs0 sgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ MIM, since a PMOS here sits in depletion
xcfs1 sgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfs2 sgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfs3 sgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT PAIR
* The n-well sits on vdd. The body effect then lifts the common source most
* at the bottom of the range, where the pair needs room above the folds.
xtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 20 uA
xinp fp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1.25 ad=116 as=116 pd=800.58 ps=800.58 $ 500 um2, weak inversion
xinn fn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1.25 ad=116 as=116 pd=800.58 ps=800.58 $ 500 um2, weak inversion

* FOLD
* Degenerated sinks: each unit drops about 0.06 V at 15 uA, and the
* resistor rather than the device sets most of the sinks' noise and
* matching. A larger drop would lift the fold into the pair's room.
xsinkp fp vbnf sp vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 15 uA
xsinkn fn vbnf sn vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 15 uA
xrsp sp vss vss sky130_fd_pr__res_high_po w=1.41 l=16.7 $ 4 kohm
xrsn sn vss vss sky130_fd_pr__res_high_po w=1.41 l=16.7 $ 4 kohm
xcasp o1 vcasn fp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xcasn mir vcasn fn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA

* slew clamp
* The sinks carry less than the tail, so in a large step the side that takes
* the whole tail cuts its cascode off, and its fold node rises until that
* input device sits in triode. Its gate channel then couples the tail's fall
* onto mx, which a 100 kohm source with 1 pF takes over 1 us to restore. Each
* clamp carries the excess to ground once its fold node is a threshold up,
* and draws a few nA at the 0.18 to 0.25 V where the node sits in follower
* operation. A pair across fp and fn did the same, but left ngspice without
* a DC solution at ss_cold.
xclampp fp fp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard threshold, 7 nA at ff_hot
xclampn fn fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard threshold, 7 nA at ff_hot

* load mirror
* A low-voltage cascode holds both mirror devices at the same drain voltage,
* so the 0.4 to 0.8 V between o1 and mir at tt and ff_hot leaves little
* systematic offset.
xloadn lnc mir ln vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt leaves the fold cascodes room at ss_cold
xloadp lpc mir lp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrln vdd ln vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 19 kohm, about 0.1 V
xrlp vdd lp vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 19 kohm, about 0.1 V
xpcasn mir vcasp lnc vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xpcasp o1 vcasp lpc vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58

* OUTPUT STAGE
* The output noise of the stage is about gamma kT over its load, so the
* block adds 10.8 pF of its own to the sampler's 2 pF.
xdrive out o1 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ weak inversion, about 100 uA at tt
xsource out sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ about 100 uA at tt
xcout0 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF units
xcout1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout2 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout5 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* COMPENSATION
* In calibration both plates leave the loop and are held at their follower
* voltages at 0.4 V, so the stage decides as a bare comparator and Cc
* returns with the right charge. Cc is six 1.8 pF units, and the loop
* crosses at 1.9 to 3.0 MHz over the corners.
xcc0 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc1 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 ccout ccin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccon_n ccout calb out vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64, its thermal noise reaches out
xccon_p ccout cal out vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcion_n ccin calb o1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64
xcion_p ccin cal o1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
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
xibpn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibpp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends opamp
