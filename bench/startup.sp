bamchanmux bias start-up on a 10 us supply ramp

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vss vss 0 0

* BIAS CELL
xbias vdd vss ibop ibdac bias

* LOADS
* The next stage is the buffer, as a follower of vref, and the trim DAC at
* code 32.
vsense ibop_load ibop 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p
xbuffer vdd vss vref out out fp fn ibop_load vss vss vref vss opamp
xtrim vdd vss ibdac fp fn vss vss vss vss vss vdd vss trimdac
cload out 0 2p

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
