* bamchanmux core with mx and the array's ground brought out

* The same blocks and interface cells as bamchanmux_core. mx is a pin, so a
* deck can drive or hold the shared node, and the array's vss and substrate
* reach the deck's ground through their own pin vsub.
.subckt bamchanmux_split vdd vss vsub in0 in1 in2 in3 in4 in5 in6 in7 vref out mx
+ d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_sp d_cal d_eq d_bypass
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cmp

* interface buffers
xbon0 d_on0 vss vss vdd vdd on0 sky130_fd_sc_hd__buf_1
xbon1 d_on1 vss vss vdd vdd on1 sky130_fd_sc_hd__buf_1
xbon2 d_on2 vss vss vdd vdd on2 sky130_fd_sc_hd__buf_1
xbon3 d_on3 vss vss vdd vdd on3 sky130_fd_sc_hd__buf_1
xbon4 d_on4 vss vss vdd vdd on4 sky130_fd_sc_hd__buf_1
xbon5 d_on5 vss vss vdd vdd on5 sky130_fd_sc_hd__buf_1
xbon6 d_on6 vss vss vdd vdd on6 sky130_fd_sc_hd__buf_1
xbon7 d_on7 vss vss vdd vdd on7 sky130_fd_sc_hd__buf_1
xbsp d_sp vss vss vdd vdd sp sky130_fd_sc_hd__buf_1
xbcal d_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbeq d_eq vss vss vdd vdd eq sky130_fd_sc_hd__buf_1
xbbypass d_bypass vss vss vdd vdd bypass sky130_fd_sc_hd__buf_1
xbt0 d_t0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1 d_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2 d_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3 d_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4 d_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xbt5 d_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_1

* analog blocks
xarray vdd vsub mx in0 in1 in2 in3 in4 in5 in6 in7 on0 on1 on2 on3 on4 on5 on6 on7 tarray
xbias vdd vss ibop ibdac bias
xbuffer vdd vss mx inn out fp fn ibop cal eq vref bypass opamp
xtrim vdd vss ibdac fp fn t0 t1 t2 t3 t4 t5 cal trimdac
xswitch vdd vss mx inn out vref sp cal calsw

* comparator read-out
xcmp out cal vss vss vdd vdd cmp sky130_fd_sc_hd__nand2_1

* wire loads
cwout out vss 20f
cwinn inn vss 10f
.ends bamchanmux_split
