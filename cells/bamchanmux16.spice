* bamchanmux16 top: the sixteen-channel array with the eight-channel analog
* blocks, logic interface cells and the control logic at CHANNELS = 16

* ANALOG CORE WITH INTERFACE CELLS
* Logic inputs arrive as rail-to-rail nodes and pass through kit buffers,
* as the logic's own output cells would.
.subckt bamchanmux16_core vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15
+ d_sp d_cal d_eq d_bypass d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cmp

* interface buffers
xbon0 d_on0 vss vss vdd vdd on0 sky130_fd_sc_hd__buf_1
xbon1 d_on1 vss vss vdd vdd on1 sky130_fd_sc_hd__buf_1
xbon2 d_on2 vss vss vdd vdd on2 sky130_fd_sc_hd__buf_1
xbon3 d_on3 vss vss vdd vdd on3 sky130_fd_sc_hd__buf_1
xbon4 d_on4 vss vss vdd vdd on4 sky130_fd_sc_hd__buf_1
xbon5 d_on5 vss vss vdd vdd on5 sky130_fd_sc_hd__buf_1
xbon6 d_on6 vss vss vdd vdd on6 sky130_fd_sc_hd__buf_1
xbon7 d_on7 vss vss vdd vdd on7 sky130_fd_sc_hd__buf_1
xbon8 d_on8 vss vss vdd vdd on8 sky130_fd_sc_hd__buf_1
xbon9 d_on9 vss vss vdd vdd on9 sky130_fd_sc_hd__buf_1
xbon10 d_on10 vss vss vdd vdd on10 sky130_fd_sc_hd__buf_1
xbon11 d_on11 vss vss vdd vdd on11 sky130_fd_sc_hd__buf_1
xbon12 d_on12 vss vss vdd vdd on12 sky130_fd_sc_hd__buf_1
xbon13 d_on13 vss vss vdd vdd on13 sky130_fd_sc_hd__buf_1
xbon14 d_on14 vss vss vdd vdd on14 sky130_fd_sc_hd__buf_1
xbon15 d_on15 vss vss vdd vdd on15 sky130_fd_sc_hd__buf_1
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
xarray vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 tarray16
xbias vdd vss ibop ibdac bias
xbuffer vdd vss mx inn out fp fn ibop cal eq vref bypass opamp
xtrim vdd vss ibdac fp fn t0 t1 t2 t3 t4 t5 cal trimdac
xswitch vdd vss mx inn out vref sp cal calsw

* comparator read-out
xcmp out cal vss vss vdd vdd cmp sky130_fd_sc_hd__nand2_1

* wire loads
cwout out vss 20f
cwinn inn vss 10f
.ends bamchanmux16_core

* WHOLE MUX WITH CONTROL LOGIC
* The deck defines the d_cosim model bamchanmux_ctrl, which points at the
* Icarus image of the control logic built with CHANNELS = 16.
.subckt bamchanmux16 vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ clk rst_n sel0 sel1 sel2 sel3 en cal_done

* logic inputs
ainputs [clk rst_n sel0 sel1 sel2 sel3 en] [dclk drst_n dsel0 dsel1 dsel2 dsel3 den] ctrl_in
acmp [cmp] [dcmp] ctrl_cmp

* control logic
* d_cosim maps each vector port MSB first.
actrl [dclk drst_n dsel3 dsel2 dsel1 dsel0 den dcmp]
+ [don15 don14 don13 don12 don11 don10 don9 don8 don7 don6 don5 don4 don3 don2 don1 don0
+ dcal dsp deq dbypass dt5 dt4 dt3 dt2 dt1 dt0 ddone]
+ bamchanmux_ctrl

* logic outputs
aoutputs [don0 don1 don2 don3 don4 don5 don6 don7 don8 don9 don10 don11 don12 don13 don14 don15
+ dcal dsp deq dbypass dt0 dt1 dt2 dt3 dt4 dt5 ddone]
+ [d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15
+ d_cal d_sp d_eq d_bypass d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cal_done]
+ ctrl_out

xcore vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15
+ d_sp d_cal d_eq d_bypass d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 cmp bamchanmux16_core

* BRIDGES
* Thresholds sit at half the supply. The comparator bridge has
* in_low equal to in_high, so a balanced decision still reads as 0 or 1.
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model ctrl_cmp adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.5n t_fall=0.5n)
.ends bamchanmux16
