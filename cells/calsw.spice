* Calibration switches of the buffer

.subckt calsw vdd vss mx inn out vref sp cal

* CONTROL PHASES
* SF follows cal through two extra inverters, so SN has closed before SF
* opens and the inverting input never floats.
xisp spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xisp_p spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xical calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xical_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xid1 cald calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the SN-to-SF delay
xid1_p cald calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the SN-to-SF delay
xid2 sf_on cald vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xid2_p sf_on cald vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xid3 sf_off sf_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives SF's PMOS gate
xid3_p sf_off sf_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives SF's PMOS gate

* SP, MX TO VREF
* Standard threshold and long channel, because it leaks onto mx at 105 C.
xspn mx sp vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mx is held only during calibration
xspp mx spb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps at high supply only

* SN, INVERTING INPUT TO VREF
xsnn inn cal vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the input gate only
xsnp inn calb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the input gate only

* SF, OUTPUT TO INVERTING INPUT
* Inside the loop. Its pole with the input gate lies above ten times GBW at
* 0.7 V, ss_cold and 1.62 V. The NMOS is wider, because its thermal noise
* adds at the input.
xsfn out sf_on inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16, carries the signal
xsfp out sf_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, near 0.7 V at high supply
.ends calsw
