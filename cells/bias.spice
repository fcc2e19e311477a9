.subckt bias vdd vss ibop ibdac

* BETA MULTIPLIER
* Both mirrors carry wide-swing cascodes so that neither reference branch
* sees the supply. The current is set by xr and the 1:8 density ratio.
xp1 x1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ long for matching, wide to leave gp room at ss_cold
xp1c ng pc x1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps xp1 in saturation
xp2 x2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xp1
xp2c gp pc x2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xp1c
xn1c ng nc y1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds xn1 at 0.22 to 0.35 V
xn1 y1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, moderate inversion at 2.4 uA
xn2c gp nc y2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn1c
xn2_0 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units against xn1
xn2_1 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_2 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_3 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_4 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_5 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_6 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_7 y2 ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr nr vss vss sky130_fd_pr__res_high_po w=0.69 l=84 $ about 40 kohm, 2.4 uA at tt

* CASCODE BIAS
xp3 nc gp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the reference
xn3 nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, sets nc a cascode Vgs plus 0.25 V
xn4 pc ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the reference
xp4 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold puts pc below the lvt cascodes' need

* START-UP
* With no current ng sits at vss, the pull-up lifts su, and xst and xstc pull
* gp and pc low, which turns on every mirror and both cascode biases at once.
* Once ng is up, xsu_n holds su near vss and both kick devices see zero Vgs.
xsu_pa su_mid ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 0.1 uA at ff_hot
xsu_pb su ng su_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half, L=30 is past the model range
xsu_n su ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up as soon as ng passes threshold
xst gp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leaks pA when off
xstc pc su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leaks pA when off

* OUTPUTS
* No cascode here: at ss_cold the opamp's diode leaves ibop at only 0.36 V.
xop ibop ng vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=8 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ 5.0 uA at tt, saturated down to 0.25 V
xod ibdac ng vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ long channel, 0.82 uA at tt
.ends bias
