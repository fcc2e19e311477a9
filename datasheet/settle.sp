bamchanmux settling waveform after a 0.6 V channel change and back

.include cells/bamchanmux.spice

* TIMING
* Rising clock edges are at 0.5 us + k us. The channel register's outputs
* move tcq after the edges at tfirst and tsecond, with 0.5 ns edges.
.param tfirst=1.5u dwell=8u tsecond={tfirst+dwell} tstop={tsecond+dwell}
.param tcq=3n tedge=0.5n
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}
.csparam tstop={tstop}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 2 (A) sits at 0.1 V and channel 5 (B) at 0.7 V.
vsource0 source0 0 0.4
vsource1 source1 0 0.4
vsource2 source2 0 0.1
vsource3 source3 0 0.4
vsource4 source4 0 0.4
vsource5 source5 0 0.7
vsource6 source6 0 0.4
vsource7 source7 0 0.4
rin0 source0 in0 10k
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 10k
rin4 source4 in4 10k
rin5 source5 in5 10k
rin6 source6 in6 10k
rin7 source7 in7 10k

* CLOCK AND CHANNEL REGISTER
* The clock only marks the edges. A on from the start, B from tfirst, A again
* from tsecond.
vclk clk 0 pulse(0 {vdd} 0.5u {tedge} {tedge} {0.5u-tedge} 1u)
von2 d_on2 0 pwl(0 {vdd} {tfirst+tcq} {vdd} {tfirst+tcq+tedge} 0
+ {tsecond+tcq} 0 {tsecond+tcq+tedge} {vdd})
von5 d_on5 0 pwl(0 0 {tfirst+tcq} 0 {tfirst+tcq+tedge} {vdd}
+ {tsecond+tcq} {vdd} {tsecond+tcq+tedge} 0)

* DEVICE
* Normal operation: SP, cal, eq and bypass low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss d_on2 vss vss d_on5 vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_core

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V at the start.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
set wr_singlescale
option reltol=1e-5
save v(out) v(xdut.mx) i(vsupply) v(check)
tran 5n {$&tstop} 0 5n

* TURN-ON
* From the clock edge to mx a tenth of the way to the new level, read on the
* simulator's own steps before they are put on the grid.
meas tran turnon_b trig at={$&tfirst} targ v(xdut.mx) val=0.16 td={$&tfirst} rise=1
meas tran turnon_a trig at={$&tsecond} targ v(xdut.mx) val=0.64 td={$&tsecond} fall=1
set tranplot = $curplot

linearize v(out) i(vsupply) v(check)
wrdata settle.txt v(out)
echo "settlewave settle.txt $&tfirst $&tsecond"
let valid = v(check)[0] gt 0.999

* DWELL ON B, THEN ON A
* The final value is the mean of the last microsecond of each dwell. The
* settling time runs from the clock edge to the last sample more than
* 70 uV away from it.
let window = (time ge tsecond - 1e-6) * (time le tsecond)
let final_b = mean(v(out) * window) / mean(window)
let dwell_b = (time gt tfirst) * (time le tsecond)
let outside = abs(v(out) - final_b) gt 70e-6
let settle_b = vecmax(time * dwell_b * outside) - tfirst

let idd_b = -mean(i(vsupply) * window) / mean(window)

let window = (time ge tstop - 1e-6) * (time le tstop)
let final_a = mean(v(out) * window) / mean(window)
let idd_a = -mean(i(vsupply) * window) / mean(window)
let dwell_a = (time gt tsecond) * (time le tstop)
let outside = abs(v(out) - final_a) gt 70e-6
let settle_a = vecmax(time * dwell_a * outside) - tsecond

if valid > 0.5
  let rise_us = settle_b * 1e6
  let fall_us = settle_a * 1e6
  let time_us = rise_us
  if fall_us > rise_us
    let time_us = fall_us
  end
  let final_b_v = final_b
  let final_a_v = final_a
  let turnon_rise_ns = {$tranplot}.turnon_b * 1e9
  let turnon_fall_ns = {$tranplot}.turnon_a * 1e9
  let idd_high_ua = idd_b * 1e6
  let idd_low_ua = idd_a * 1e6
  print rise_us fall_us time_us final_b_v final_a_v
  print turnon_rise_ns turnon_fall_ns idd_high_ua idd_low_ua
else
  echo "settle: the operating point did not converge, no figure"
end
.endc
.end
