bamchanmux16 settling after a 0.6 V change onto a high and onto a standard channel, both directions

.include cells/bamchanmux16.spice

* TIMING
* Rising clock edges are at 0.5 us + k us. The channel register's outputs
* move tcq after the edges that start the four dwells, with 0.5 ns edges.
.param tfirst=1.5u dwell=5u tcq=3n tedge=0.5n
.param t1={tfirst} t2={tfirst+dwell} t3={tfirst+2*dwell} t4={tfirst+3*dwell} tstop={tfirst+4*dwell}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam tstop={tstop}

* SOURCES OF EACH CLASS
.param rstiff=1k rstandard=10k rhigh=100k chigh=1p

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Standard channels 4 (0.1 V) and 5 (0.7 V), high channels 12 (0.7 V) and
* 13 (0.1 V). The dwells run 4, 12, 13, 5, 4: a rise onto the high class,
* a fall onto it, a rise onto the standard class and a fall onto it.
vsource0 source0 0 0.4
vsource1 source1 0 0.4
vsource2 source2 0 0.4
vsource3 source3 0 0.4
vsource4 source4 0 0.1
vsource5 source5 0 0.7
vsource6 source6 0 0.4
vsource7 source7 0 0.4
vsource8 source8 0 0.4
vsource9 source9 0 0.4
vsource10 source10 0 0.4
vsource11 source11 0 0.4
vsource12 source12 0 0.7
vsource13 source13 0 0.1
vsource14 source14 0 0.4
vsource15 source15 0 0.4
rin0 source0 in0 {rstiff}
rin1 source1 in1 {rstiff}
rin2 source2 in2 {rstiff}
rin3 source3 in3 {rstiff}
rin4 source4 in4 {rstandard}
rin5 source5 in5 {rstandard}
rin6 source6 in6 {rstandard}
rin7 source7 in7 {rstandard}
rin8 source8 in8 {rstandard}
rin9 source9 in9 {rstandard}
rin10 source10 in10 {rstandard}
rin11 source11 in11 {rstandard}
rin12 source12 in12 {rhigh}
rin13 source13 in13 {rhigh}
rin14 source14 in14 {rhigh}
rin15 source15 in15 {rhigh}
cin12 in12 0 {chigh}
cin13 in13 0 {chigh}
cin14 in14 0 {chigh}
cin15 in15 0 {chigh}

* CHANNEL REGISTER
* Each on line rises and falls tcq after a dwell's edge.
von4 d_on4 0 pwl(0 {vdd} {t1+tcq} {vdd} {t1+tcq+tedge} 0
+ {t4+tcq} 0 {t4+tcq+tedge} {vdd})
von12 d_on12 0 pwl(0 0 {t1+tcq} 0 {t1+tcq+tedge} {vdd} {t2+tcq} {vdd} {t2+tcq+tedge} 0)
von13 d_on13 0 pwl(0 0 {t2+tcq} 0 {t2+tcq+tedge} {vdd} {t3+tcq} {vdd} {t3+tcq+tedge} 0)
von5 d_on5 0 pwl(0 0 {t3+tcq} 0 {t3+tcq+tedge} {vdd} {t4+tcq} {vdd} {t4+tcq+tedge} 0)

* DEVICE
* Normal operation: SP, cal, eq and bypass low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ vss vss vss vss d_on4 d_on5 vss vss vss vss vss vss d_on12 d_on13 vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux16_core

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
option reltol=1e-5
save v(out) v(check)
tran 5n {$&tstop} 0 5n
linearize v(out) v(check)
let valid = v(check)[0] gt 0.999

* EACH DWELL
* The final value is the mean of the last microsecond of the dwell. The
* settling time runs from the dwell's edge to the last sample more than
* 70 uV away from it.
let starts = vector(4)
let starts[0] = t1
let starts[1] = t2
let starts[2] = t3
let starts[3] = t4
let times = vector(4)
let dwell_index = 0
while dwell_index < 4
  let tstart = starts[dwell_index]
  let tend = tstart + (t2 - t1)
  let window = (time ge tend - 1e-6) * (time le tend)
  let final = mean(v(out) * window) / mean(window)
  let inside = (time gt tstart) * (time le tend)
  let outside = abs(v(out) - final) gt 70e-6
  let times[dwell_index] = (vecmax(time * inside * outside) - tstart) * 1e6
  let dwell_index = dwell_index + 1
end

if valid > 0.5
  let high_rise_us = times[0]
  let high_fall_us = times[1]
  let standard_rise_us = times[2]
  let standard_fall_us = times[3]
  let high_us = high_rise_us
  if high_fall_us > high_us
    let high_us = high_fall_us
  end
  let standard_us = standard_rise_us
  if standard_fall_us > standard_us
    let standard_us = standard_fall_us
  end
  let time_us = high_us
  if standard_us > time_us
    let time_us = standard_us
  end
  print high_rise_us high_fall_us standard_rise_us standard_fall_us high_us standard_us time_us
else
  echo "settle16: the operating point did not converge, no figure"
end
.endc
.end
