bamchanmux bias start-up on a 10 us supply ramp

* SUPPLY
* The operating points take the final supply and the transient the ramp.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
vss vss 0 0

* BIAS CELL
xbias vdd vss ibop ibdac bias

* LOADS
* The next stages are the buffer, as a follower of vref, and the trim DAC
* at code 32. iextra and iextradac stay at zero in the transient.
vsense ibop_load ibop 0
vsensedac ibdac_load ibdac 0
iextra ibop_load 0 dc 0
iextradac ibdac_load 0 dc 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p
xbuffer vdd vss vref out out fp fn ibop_load vss vss vref bypass opamp
xtrim vdd vss ibdac_load fp fn vss vss vss vss vss vdd vss trimdac
cload out 0 2p

* BYPASS
* ctrl holds bypass high from reset until the edge that raises cal. With
* rst_n released at the end of the ramp and clk rising on every whole
* microsecond, that is the 16th edge, at 26 us. The logic's level rides on
* the supply, and a kit buffer drives the pin as in the core.
vbypass bypass_logic 0 pwl(0 0 10u {vdd} 26u {vdd} 26.0005u 0)
xbbypass bypass_logic vss vss vdd vdd bypass sky130_fd_sc_hd__buf_1

* OPERATING POINT CHECK
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
* Trapezoidal integration leaves a false drift of several per cent in the
* kit's MOS currents for tens of microseconds after a fast edge, so use gear.
option method=gear
save i(vsense) i(vsensedac) v(check)
save xbuffer.pgate xbuffer.vbnf xbuffer.sgate xtrim.gate

* LINE TOLERANCES
* A line's 1 % band is the shift that 1 % more reference current gives it,
* since every device on it mirrors that reference.
op
let invalid = v(check) lt 0.999
let reference = abs(i(vsense))
let reference_dac = abs(i(vsensedac))
set nominal = $curplot
let extra = 0.01 * reference
let extra_dac = 0.01 * reference_dac
alter iextra dc = $&extra
alter iextradac dc = $&extra_dac
op
let invalid = {$nominal}.invalid + (v(check) lt 0.999)
let pgate_band = abs(xbuffer.pgate - {$nominal}.xbuffer.pgate)
let vbnf_band = abs(xbuffer.vbnf - {$nominal}.xbuffer.vbnf)
let sgate_band = abs(xbuffer.sgate - {$nominal}.xbuffer.sgate)
let dacgate_band = abs(xtrim.gate - {$nominal}.xtrim.gate)
let pgate_op = {$nominal}.xbuffer.pgate
let vbnf_op = {$nominal}.xbuffer.vbnf
let sgate_op = {$nominal}.xbuffer.sgate
let dacgate_op = {$nominal}.xtrim.gate
set bands = $curplot
alter iextra dc = 0
alter iextradac dc = 0

* START-UP
tran 20n 50u
linearize
let tail = time ge 45e-6
let width = mean(tail)

* bias cell outputs against 1 % of their final currents
let current = i(vsense)
let final = mean(current * tail) / width
let outside = abs(current - final) gt 0.01 * abs(final)
let ibop_us = vecmax(time * outside) * 1e6
let late = vecmax(outside * tail) + (abs(final) lt 1e-6)

let current = i(vsensedac)
let final = mean(current * tail) / width
let outside = abs(current - final) gt 0.01 * abs(final)
let ibdac_us = vecmax(time * outside) * 1e6
let late = late + vecmax(outside * tail) + (abs(final) lt 1e-7)

* filtered lines against their bands, and their final values against the
* operating point
let line = xbuffer.pgate
let final = mean(line * tail) / width
let outside = abs(line - final) gt {$bands}.pgate_band
let pgate_us = vecmax(time * outside) * 1e6
let late = late + vecmax(outside * tail) + (abs(final - {$bands}.pgate_op) gt {$bands}.pgate_band)

let line = xbuffer.vbnf
let final = mean(line * tail) / width
let outside = abs(line - final) gt {$bands}.vbnf_band
let vbnf_us = vecmax(time * outside) * 1e6
let late = late + vecmax(outside * tail) + (abs(final - {$bands}.vbnf_op) gt {$bands}.vbnf_band)

let line = xbuffer.sgate
let final = mean(line * tail) / width
let outside = abs(line - final) gt {$bands}.sgate_band
let sgate_us = vecmax(time * outside) * 1e6
let late = late + vecmax(outside * tail) + (abs(final - {$bands}.sgate_op) gt {$bands}.sgate_band)

let line = xtrim.gate
let final = mean(line * tail) / width
let outside = abs(line - final) gt {$bands}.dacgate_band
let dacgate_us = vecmax(time * outside) * 1e6
let late = late + vecmax(outside * tail) + (abs(final - {$bands}.dacgate_op) gt {$bands}.dacgate_band)

let pgate_band_mv = {$bands}.pgate_band * 1e3
let vbnf_band_mv = {$bands}.vbnf_band * 1e3
let sgate_band_mv = {$bands}.sgate_band * 1e3
let dacgate_band_mv = {$bands}.dacgate_band * 1e3
print pgate_band_mv vbnf_band_mv sgate_band_mv dacgate_band_mv
print ibop_us ibdac_us pgate_us vbnf_us sgate_us dacgate_us

* A current that never came up, a line still moving in the last 5 us or
* settled away from its operating point gets 1000 us, so the row fails
* instead of passing on a flat value. A failed operating point prints no
* figure.
let times = vector(6)
let times[0] = ibop_us
let times[1] = ibdac_us
let times[2] = pgate_us
let times[3] = vbnf_us
let times[4] = sgate_us
let times[5] = dacgate_us
let bias_us = vecmax(times)
if late gt 0
  let bias_us = 1000
end
let invalid_op = {$bands}.invalid
if invalid_op lt 0.5
  print bias_us
else
  echo "startup: an operating point did not converge, no figure"
end
.endc
.end
