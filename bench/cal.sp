bamchanmux calibration from reset, offset before and after trim

.include cells/bamchanmux.spice
.model bamchanmux_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bamchanmux_ctrl.vvp"]

.param trelease=3.2u
.csparam trelease={trelease}
.param vin=0.4 vother=0.2 rsource=10k

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 5 is selected from reset and the others sit 0.2 V away, so a wrong
* channel after calibration shows as a 200 mV error.
vsel sel_source 0 {vin}
voth other_source 0 {vother}
rin0 other_source in0 {rsource}
rin1 other_source in1 {rsource}
rin2 other_source in2 {rsource}
rin3 other_source in3 {rsource}
rin4 other_source in4 {rsource}
rin5 sel_source in5 {rsource}
rin6 other_source in6 {rsource}
rin7 other_source in7 {rsource}

* CONTROL
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
ven en 0 {vdd}

xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out clk rst_n sel0 sel1 sel2 en done
+ bamchanmux

* sampler
cload out 0 2p

.control
set num_threads=1
save v(out) v(xdut.xcore.mx) v(done)
* Steps of up to 100 ns, read on the 10 ns grid of linearize. The run ends
* 0.5 us after the window that reads the offset after calibration.
tran 10n 77u 0 100n
linearize v(out) v(xdut.xcore.mx) v(done)

* windows are time averages on the uniform grid
let error = v(out) - v(xdut.xcore.mx)
let tdone = vecmin(time + (v(done) lt 0.8))
let window = (time ge tdone + 3e-6) * (time le tdone + 5e-6)
let offset_after = mean(error * window) / mean(window)
let window = (time ge 16.5e-6) * (time le 18.3e-6)
let offset_untrimmed = mean(error * window) / mean(window)

let done_us = (tdone - trelease) * 1e6
let offset_mv = abs(offset_after) * 1e3
let offset_before_mv = abs(offset_untrimmed) * 1e3
print done_us offset_mv offset_before_mv
.endc
.end
