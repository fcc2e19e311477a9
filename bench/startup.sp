bamchanmux bias start-up on a 10 us supply ramp

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vss vss 0 0

* BIAS CELL
xbias vdd vss ibop ibdac bias

* LOADS
* The trim DAC's diode is W=8 L=30, written as two L=15 halves because the
* kit's models stop at L=20.
vsense ibop_load ibop 0
xopamp_diode ibop_load ibop_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_diode_a trim_mid ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_diode_b ibdac ibdac trim_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
* Trapezoidal integration leaves a false drift of several per cent in the
* kit's MOS currents for tens of microseconds after a fast edge, so use gear.
option method=gear
save i(vsense)
tran 20n 60u
linearize i(vsense)

* final current over the last 5 us
let current = i(vsense)
let tail = time ge 55e-6
let final = mean(current * tail) / mean(tail)

* last time outside 1 %
let outside = abs(current - final) gt 0.01 * abs(final)
let bias_us = vecmax(time * outside) * 1e6

* A current that never came up, or is still moving in the last 5 us, gets
* 1000 us so the row fails instead of passing on a flat zero.
if abs(final) lt 1e-6
  let bias_us = 1000
end
if vecmax(outside * tail) gt 0
  let bias_us = 1000
end
print bias_us
.endc
.end
