* bamchanmux top: analog blocks, logic interface cells and the control logic

* ANALOG CORE WITH INTERFACE CELLS
* Logic inputs arrive as rail-to-rail nodes (bridge outputs or bench sources)
* and pass through kit buffers, as the logic's own output cells would.
.subckt bamchanmux_core vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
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
xarray vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7 on0 on1 on2 on3 on4 on5 on6 on7 tarray
xbias vdd vss ibop ibdac bias
xbuffer vdd vss mx inn out fp fn ibop cal eq vref bypass opamp
xtrim vdd vss ibdac fp fn t0 t1 t2 t3 t4 t5 cal trimdac
xswitch vdd vss mx inn out vref sp cal calsw

* comparator read-out
* The NAND2 sees cal low in normal operation, so its output sits at vdd and it
* draws no current while the buffer follows.
xcmp out cal vss vss vdd vdd cmp sky130_fd_sc_hd__nand2_1

* wire loads
cwout out vss 20f
cwinn inn vss 10f
.ends bamchanmux_core

* WHOLE MUX WITH CONTROL LOGIC
* The deck defines the d_cosim model bamchanmux_ctrl, which points at the
* Icarus image built by the Makefile.
.subckt bamchanmux vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ clk rst_n sel0 sel1 sel2 en cal_done

* logic inputs
ainputs [clk rst_n sel0 sel1 sel2 en] [dclk drst_n dsel0 dsel1 dsel2 den] ctrl_in
acmp [cmp] [dcmp] ctrl_cmp

* control logic
* d_cosim maps each vector port MSB first.
actrl [dclk drst_n dsel2 dsel1 dsel0 den dcmp]
+ [don7 don6 don5 don4 don3 don2 don1 don0 dcal dsp deq dbypass dt5 dt4 dt3 dt2 dt1 dt0 ddone]
+ bamchanmux_ctrl

* logic outputs
aoutputs [don0 don1 don2 don3 don4 don5 don6 don7 dcal dsp deq dbypass dt0 dt1 dt2 dt3 dt4 dt5 ddone]
+ [d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_cal d_sp d_eq d_bypass d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cal_done]
+ ctrl_out

xcore vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_sp d_cal d_eq d_bypass
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cmp bamchanmux_core

* BRIDGES
* Thresholds sit at half the supply. The comparator bridge has
* in_low equal to in_high, so a balanced decision still reads as 0 or 1.
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model ctrl_cmp adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.5n t_fall=0.5n)
.ends bamchanmux
